Steering drivers in the cost of a conversion
============================================

What failed
    The sign-off did not land on a slower machine (design review R25). One
    high-range mid-scale conversion at tt took 56 to 114 CPU-seconds on the
    design machine, depending on the load of other jobs, with the circuits
    and deck of commit ad18fdd (copies of the deck of ``signoff sim
    signoff/zebsi.toml convert --corner tt --at hirange=1 --at inputs=2``
    with ``rusage all``), and device evaluation was 68% of it.

Cause
    Each of the twelve steering drivers made its turn-off delay with two
    long-channel inverters and took the NOR of the input and the delayed
    copy, followed by an output inverter. That is ten devices and five
    nodes a driver, one of them the small node between the series PMOS of
    the NOR. The seventeen drivers held 150 of the converter's devices.

Fix
    The delay is now the slow rise of one node, x, which a PMOS of w 0.42 um
    and l 6 um charges after the input falls. An NMOS pulls x down as soon
    as the input rises, and two inverters follow, so on and onb stay one
    stage apart. A driver has six devices and three nodes, and the bank
    102 devices against 150. The phase drivers keep their three inverters
    (phase-driver-two-stages.rst).

    The timing below comes from a testbench of one driver (schematic, not
    kept) whose load is a steering pair as drawn in the core, between two
    sources 10 mV apart at the cell node's level of each corner (0.76 V at
    tt, 0.55 V at ss_cold, 1.2 V at ff_hot). The input has 1 ns edges, and
    times run from its crossing of half the supply to the switch's crossing
    of half its on-conductance. The overlap is the turn-off time less the
    turn-on time, which is the make-before-break interval of two drivers
    switched on the same edge.

    ========  ================  ================  ================
    corner    turn-on (ps)      turn-off (ns)     overlap (ns)
              old / new         old / new         old / new
    ========  ================  ================  ================
    tt        250 / 263         3.11 / 3.01       2.86 / 2.74
    ss_cold   383 / 432         4.48 / 4.43       4.10 / 4.00
    ff_hot    194 / 153         2.39 / 2.46       2.20 / 2.31
    ========  ================  ================  ================

    The on output now falls in 0.48 ns (10 to 90%, tt) against 36 ps,
    because the inverter after x is driven by a ramp. The turn-off of the
    switch is therefore softer, and the crowbar current of that inverter
    does not show in the converter's power (0.839 mW at tt on the high
    range, 0.840 mW in the README's table).

    With the new driver, at tt, the eight test inputs convert to the codes
    of the README's table on both ranges, memcell_transmission is 0.032 /
    0.141% FS (0.032 / 0.139% with the old driver) and memcell_settling
    0.0029% (0.0016%, a copy of the same run with the old driver). The
    dump node moves 18.3 / 22.3 mV. With 10 mismatch samples at tt,
    ss_cold and ff_hot the doubling error is at most 0.154% FS and the
    comparator resolves within 36.7 ns (high range) and 130.4 ns (low
    range), but three of its 60 runs at ss_cold and ff_hot make a wrong
    decision (comparator-decision-draws.rst). The extracted core was used
    in each of these runs. At ss_cold and ff_hot the test inputs convert
    to the codes of the README's table on both ranges as well.

    Note that the mismatch draws of a Monte Carlo run follow the order of
    the devices in the deck, and the drivers come before the core, so a
    sample number now gives every later device other values. At equal
    draws (the new driver with four unloaded devices ahead of it) the
    doubling figures of two samples on each range at tt moved by less than
    0.002% FS, while with the new draws the second high-range sample read
    0.061% FS against 0.128%.

Cost
    The CPU times below are of copies of the mid-scale deck, run two at a
    time side by side so that both runs of a pair saw the same load. The
    later pairs ran with signoff's own start-up file and the earlier ones
    without it, which changed the time points by under 0.1%. The ratio is
    new over old.

    ==================================  ===========  ====================
    decks                               pairs        CPU-time ratio
    ==================================  ===========  ====================
    new and old drivers, 160-clock      5            0.78 to 0.88
    wait in both
    new and old drivers, no wait in     5            0.77 to 0.83
    both
    new drivers without the wait,       3            0.52 to 0.57
    old deck with it
    ==================================  ===========  ====================

    The new drivers cut the Newton iterations of the conversion without
    the wait from 66,624 to 63,391 and the accepted points from 17,606 to
    16,998, and device evaluation took 13 to 19% less time an iteration.
    Every driver edge is still there, so most of the points stay.

    Half of the frame's points lie in the first 6.25 ns after a rising
    clock edge, and 23% between 0.6 and 1.1 ns, where the sequencer's
    outputs cross half the supply and the drivers and switches move. That
    stretch also holds half of the steps under 10 ps. The breakpoints 60
    and 40 ps before each clock and capture edge cost about ten points
    each, 14% of the total, and an idle clock takes 94 points where the
    largest step allows 50. The 160 idle clocks of the wait made no
    rejected step, and the 4,060 rejected steps of the conversion lie in
    its busy clocks.

    On copies of the deck, one breakpoint 40 ps before each edge in place of
    two took 12.7% fewer points, and the step argument and largest step at a
    25th of the clock in place of a 50th took 8.8% fewer. Together they took
    21.6% fewer points and 11.6% fewer iterations, and 0.88 and 0.90 times
    the CPU time in two pairs. Against the old deck with its wait, the new
    drivers with both settings and no wait took 0.50 to 0.53 times the CPU
    time (three pairs). The eight test inputs on both ranges and the
    threshold inputs on the high range gave the same codes as with the
    deck's own settings, and no run reported a time reversal. The tolerance
    case with a 25th of its clock still reads the planted step as -0.0964%
    FS, as its reference does, and -0.0975% with a 50th. The convert deck
    and the tolerance case keep their own settings until these are taken up.
