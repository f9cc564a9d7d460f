Cascode gate line tail at ff, 125 C and 1.62 V
==============================================

What failed
    memcell_settling runs at every corner of the locked limits, so at
    ff_hot_low_supply as well. There the extracted core gave 0.0123% FS at
    fde19e0 and 0.0113% with the low-threshold steering switches of
    steering-switch-low-supply.rst, against 0.01%. Once the subtractor's
    range legs were steered at their drains (64dffb7) it read 0.009975%,
    within the row by 25 ppm of FS. tt, ss_cold and ff_hot read 0.0030%,
    0.0009% and 0.0023% at 64dffb7 (``signoff sim signoff/zebsi.toml
    settling --corner tt,ss_cold,ff_hot,ff_hot_low_supply``).

Cause
    The change is in A, in the frame at -0.25 FS, where A leaves the dump
    carrying 1 FS and samples H at 0.75 FS, its smallest current and its
    slowest loop. A scratch copy with that input moved to the second frame
    gave the same change in that frame, so the first frame after the
    operating point is not the cause.

    Waveforms of the scratch copy show the same bias-line mechanism as
    bias-line-kicks.rst. When a_h closes, A's cascode sources fall about
    72 mV with its current, and H's cascode drains rise 0.19 V. The shared
    cascode gate line vbpc dips by 18 mV and recovers with a time constant
    near 8.4 ns. It is still 84 uV low at the end of the clock, and A's held
    gate is 9 uV above its eight-clock level, which is 0.01% FS at A's gm.
    A's own output conductance is not enough to explain it (gm/gds of the
    memory device is about 160 there). The loop most likely takes in the
    current that the cascode sources draw while the line recovers.

    Each scratch copy replaced one line by an ideal copy of its own level.
    The figures are the settling change at ff_hot_low_supply in % FS.

    ==========================================  ========
    ideal line                                  change
    ==========================================  ========
    none                                        0.0100
    vbpc                                        0.0037
    vbpc for H and A, real line for B           0.0049
    vbpc for B, real line for H and A           0.0150
    vbnc                                        0.0122
    vbpc, vbnc and vbn                          0.0010
    ==========================================  ========

    H's and A's own kicks set the tail, and B, which samples the dump
    while A samples H, adds a slower tail of the other sign that follows
    the dump holder's recovery.

Attempts
    Scratch copies of the ff_hot_low_supply run, extracted core, in % FS.

    ==================================================  ========
    change                                              settling
    ==================================================  ========
    vbpc diode and its sink at twice the current        0.0076
    vbpc capacitor removed                              0.0072
    vbpc diode and its sink at three times              0.0106
    twice the current, capacitor removed (adopted)      0.0061
    A's gate switch twice as wide, dummy as built       0.0145
    adopted line, A's switch and dummy 1.5 times wide   0.0129
    adopted line, A's switch and dummy twice as wide    0.0161
    A's hold capacitor 18 by 18 um                      0.0064
    twice the current, no vbpc or vbnc capacitor        0.0050
    twice the current, no vbpc or vbn capacitor         0.0047
    twice the current, no vbpc, vbnc or vbn capacitor   0.0062
    ==================================================  ========

    The wider gate switches damp the ringing of the loop, but leave the
    held gate following the line's tail, and every frame moved. The
    smaller hold capacitor raised A's error at 1.25 FS from 0.131% to
    0.144%. The contributions of the lines have opposite signs, so the
    results do not add. Without the vbn capacitor the four corners read
    0.0043% (tt), 0.0034% (ss_cold), 0.0071% (ff_hot) and 0.0047%
    (ff_hot_low_supply), worse at ff_hot, and it was not kept.

Fix
    The vbpc diode and its sink carry four unit currents instead of two
    (xpcb w=6 nf=4, xnpcc and xnpc w=64 nf=8), at the same current density
    and level, and the line's 0.2 pF capacitor is removed. The supply
    current rises by 20 uA (about 36 uW at tt). The figures below are from
    the extracted core in every bench that holds it, the other blocks from
    their schematics (``signoff sim signoff/zebsi.toml settling memcell
    doubling memloop headroom currents dump --corner
    tt,ss_cold,ff_hot,ff_hot_low_supply``, 10 mismatch samples for
    doubling).

    =========================  =======  ===========  ===========  ===========  =================
    row                        limit    tt           ss_cold      ff_hot       ff_hot_low_supply
    =========================  =======  ===========  ===========  ===========  =================
    memcell_settling (high)    0.01     0.0024       0.0042       0.0035       0.0061
    memcell_transmission       0.15     0.031/0.064  0.032/0.054  0.044/0.080  0.050/0.101
    doubling_error             0.25     0.049/0.078  0.055/0.094  0.058/0.091  0.051/0.107
    memcell_loop_stability     45       84.2/47.7    84.3/50.3    85.1/50.6    84.3/50.6
    memcell_switch_overdrive   150      293/293      325/325      489/489      279/279
    bias_currents              1        0.006/0.011  0.366/0.365  0.717/0.712  0.583/0.576
    dump_step                  50       18.8/19.2    34.3/25.6    27.1/29.2    44.6/43.6
    =========================  =======  ===========  ===========  ===========  =================

    Pairs are low/high range. Errors are in % FS, the margin in degrees,
    overdrive and excursion in mV. core_transmission of the drawn core
    reads 0.079% at worst (ff_hot, high range) and DRC and LVS pass
    (``signoff run signoff/zebsi_core.toml``).

    The settling change at ss_cold and ff_hot grew from 0.0009% and
    0.0023% to 0.0042% and 0.0035%, and the one at ff_hot_low_supply is
    above the 0.005% that the error budget gives to one clock of settling.
    The loop's margin at tt on the high range, with H carrying 2.25 FS,
    fell from 50.1 to 47.7 degrees, because the line is part of that loop.
    A buffer that holds vbpc at a low impedance is the step left if the
    budget is to be met.
