Wiring next to the held gate of the drawn core
==============================================

What failed
    The first drawn core held its current 1.16% FS off on the high range at
    tt (A at 1.25 FS), against 0.048% for the schematic in the same bench,
    and 0.52% on the low range (core bench, ``signoff sim
    signoff/zebsi_core.toml core --corner tt``, extracted core). The error
    moved with the signal, from +0.5% at -0.25 FS to -1.2% at 1.25 FS.

Cause
    Capacitance between each held gate and its own drain node (3.8 fF) and
    between the held gate and its two switch phases (0.36 fF to sg against
    0.53 fF to sgb). The drain moves by a few hundred mV between sampling
    and delivering, so the first term grows with the signal, and the second
    puts an unbalanced share of each switch edge on the gate. Runs of the
    bench on copies of the extracted netlist showed it: without the coupling
    capacitors to the held gates the error was 0.07%, without those to the
    phases alone 0.21%. The held-gate trunk ran next to the drain trunk, the
    two tracks were neighbours in the middle channel, and the switch
    contacts carried first metal over the diffusion on both sides of the
    held-gate strip.

Fix
    The held-gate and drain trunks sit at the two ends of the trunk group.
    The gate switches reach the drain in the channel below the band and the
    held gate in the one above, with li alone over the diffusion, and the
    drain is the lowest track of its channel, under three bias tracks. The
    cascode drains join the drain on the right of the cell, where the
    held-gate track does not reach. The PMOS switch and dummy mirror the
    NMOS pair about the well edge, pads included, so the two phases see the
    same wiring. The extracted capacitances of A are then 0.16 fF to the
    drain and 0.42 fF to each phase, and the core bench gives 0.088% FS at
    tt on the high range.
