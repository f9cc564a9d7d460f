Steering switch drop at ff, 125 C and 1.62 V
============================================

What failed
    At ff_hot_low_supply (ff, 1.62 V, 125 C, high resistance and
    capacitance) memcell_transmission gave 0.224% FS on the high range
    against 0.15% (``signoff sim signoff/zebsi.toml memcell --corner
    ff_hot_low_supply``, extracted core, commit fde19e0), and
    doubling_error gave 0.223% in two mismatch samples against 0.25%. The
    worst point was A's held current at 1.25 FS, with A's memory device
    carrying 2.25 FS. The low range gave 0.052%, and the same cell gives
    0.135% at ff_hot, where the supply is 1.98 V.

Cause
    A copy of the schematic run (0.228%) was probed at the end of A's
    sampling and of its delivery into the meter on ncmp, which sits at
    vmid (0.763 V). A's node was at 0.732 V while it sampled and at
    1.022 V while it delivered 50 uA, so the steering switch a_c dropped
    0.26 V. Its NMOS has its gate at 1.62 V and its drain end near 1.0 V,
    at about its body-affected threshold, and its PMOS has about 1.0 V of
    Vsg against a threshold raised by 0.6 V of back bias. The 0.29 V step
    moved A's memory drains by 1.5 mV and its J sources by 1.4 mV, which
    took 0.20% FS from the memory legs and 0.04% from the J legs. The
    headroom of the stacks was not the cause: the memory device kept
    0.21 V of Vsd and the cascode 0.39 V while A delivered, and the range
    legs' cascode gates moved by microvolts.

Attempts
    Each was a scratch copy of the schematic run at ff_hot_low_supply on
    the high range, in which the base read 0.238%.

    ==================================================  ===========
    change                                              error
    ==================================================  ===========
    vbpc lower (xpcb w=2), memory Vsd 0.21 to 0.29 V     0.190%
    a_h, a_c, b_h and b_c pairs twice as wide           0.342%
    NMOS of all nine steering switches low-threshold    0.091%
    NMOS of a_h, a_c, b_h and b_c low-threshold         0.090%
    ==================================================  ===========

    The wider pairs, drawn as two 1.68 um fingers, left A's node at
    1.105 V while it delivered, higher than the narrow ones. That was not
    traced further. With all nine
    NMOS low-threshold, the low range moved from 0.052% to 0.045%, so the
    leakage of the off switches at 125 C does not show.

Fix
    The NMOS of a_h, a_c, b_h and b_c, the four switches that carry A's
    and B's held currents, are nfet_01v8_lvt at the same size. The
    gate-switch NMOS already is. The layout draws one lvtn implant over
    each neighbouring pair, 0.25 um beyond the diffusion. The meter
    switch of the memcell, doubling, settling and core benches stands for
    a_h, so its NMOS is low-threshold as well.

    A's node then rose 0.14 V instead of 0.29 V. The figures below are
    extracted, in % of FS, low and high range, from ``signoff sim
    signoff/zebsi.toml memcell doubling --corner
    tt,ss_cold,ff_hot,ff_hot_low_supply`` with 10 mismatch samples for
    doubling, commit 2aa34e3.

    ====================  ======  ===========  ===========  ===========  =================
    row                   limit   tt           ss_cold      ff_hot       ff_hot_low_supply
    ====================  ======  ===========  ===========  ===========  =================
    memcell_transmission  0.15    0.031/0.070  0.032/0.067  0.044/0.088  0.050/0.117
    doubling_error        0.25    0.057/0.098  0.069/0.110  0.054/0.103  0.060/0.120
    ====================  ======  ===========  ===========  ===========  =================
