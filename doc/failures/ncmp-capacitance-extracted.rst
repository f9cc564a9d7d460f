ncmp capacitance on the drawn core
==================================

What failed
    The plan holds ncmp to at most 0.5 pF in all (second review, case 5).
    In the whole .ci/run of commit 6dbdef5 the comparator bench, on the
    extracted core, read 0.35 to 0.62 pF from a known charge at ss_cold on
    the high range, 8 of 10 samples above 0.5 pF. At tt it read 0.27 to
    0.38 pF and at ff_hot 0.25 to 0.34 pF, on both ranges.

Cause
    Not found yet. The same bench at ss_cold on the high range read 0.55
    and 0.56 pF on the extracted core against 0.36 and 0.37 pF with
    ``--schematic``, samples 1 and 2 (``signoff sim signoff/zebsi.toml
    comparator --corner ss_cold --at hirange=1 --samples 2``, with and
    without ``--schematic``). The extraction puts only 8.7 fF of wiring on
    ncmp, 2.7 fF of it to the gates of A and B, so the difference lies in
    the drawn devices on ncmp, their diffusion or their output conductance,
    and not in the wires. The figure is the trimmed 0.5 LSB charge over the
    ncmp - nref ramp, so a stack whose output conductance rises near the
    edge of saturation (ss_cold on the high range, review R15) reads as
    added capacitance.

Fix
    None yet; the decisions and the decision times are met at every corner
    with the larger figure (pending review_c5_ncmp_cap). The next step is
    the drawn steering switches' diffusion on ncmp against the schematic's
    ad and pd, and the stacks' Vds - Vdsat on the extracted core.
