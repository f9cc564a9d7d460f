Comparator reset kicks the dump node
====================================

What failed
    The dump node moved up to 121 mV from vmid while converting (high range,
    tt), against 50 mV.

Cause
    At each reset the 8 pF ncmp node, up to 0.3 V away after integration,
    is joined to the dump node and shares about 2.4 pC with it.

Fix
    First attempt: ncmp now carries about 0.2 pF, so a reset returns at most
    about 0.12 pC, and the dump holder holds the dump node at vpark. The
    convert bench at tt read 32.8 mV (high range) and 55.7 mV (low range)
    against vpark. Second attempt: the low-range dump capacitance went from
    3.7 pF to 7.4 pF, which left dump_step unchanged (34.3 mV worst) and gave
    52.5 mV on the low range. The rest is not reset charge: a short
    low-range run at tt shows the dump node 44 mV above vpark through the
    four sampling clocks of each frame, where A and B sit on the dump node
    with their gates closed and pull it toward their own sampling voltage,
    near vmid. B does the same in clocks 1 and 2 of every bit cycle. Opening
    those gates while the cells are parked is a sequencer change not made
    here. The low-range miss stays in signoff/pending under dump_hold.

Attempt 3
    The sequencer now closes the gate switches of A and B only in their own
    sampling clock (clock 1 for A, clock 3 for B) and while it is in reset.
    Parked on the dump node through the sampling and idle clocks, and B in
    clocks 1 and 2, each cell is a held source and no longer a diode. The
    dummies are driven by the same phase drivers, so they follow.

    The convert bench with the test inputs at tt (schematic, signoff sim
    run folder tt) read 16.1 mV on the low range and 21.9 mV on the high
    range, against 52.3 mV and 29.2 mV before. The codes were those of the
    last whole run on both ranges (worst error 0 and 1 LSB). At ss_cold the
    excursion was 32.3 mV (low range) and 24.0 mV (high range), and at
    ff_hot 79.5 mV and 42.7 mV, again with unchanged codes. A scratch copy
    of the ff_hot low-range run with the previous sequencer read 138.2 mV,
    most of it in the sampling clocks and clock 1. With the change, the
    ff_hot peak is a 79.5 mV dip in clocks 7 and 8, the same in both runs,
    so it does not come from the parked cells.

    The code rows at tt gave thresholds 0 and 1 LSB, decision margin 0 and
    1 LSB, and a repeat spread of 1 LSB on both ranges (low and high). The
    spread was 0 before. The mid-scale input after -5 LSB now converts to
    129, one code above the other two. A scratch copy of the high-range
    run with the gates and the dump node saved shows that after the -5 LSB
    input, whose residue runs out of range, A and B hold their gates at
    1.44 V, nearly off, so their J legs pull the dump node down to 513 mV
    below vpark through the idle and sampling clocks that follow. A's first
    sample of the next conversion still settles to within 0.1 mV of its
    gate in the other mid-scale conversions, so the shifted code most
    likely comes from the low dump node, which was not traced further. The
    row (1 LSB) is still met, but dump_hold does not see this case because
    it is read with the test inputs only. Closing the gates of A and B in
    the idle clocks, or in the first of them, would clear such a hold at
    the end of every conversion and bring back part of the diode pull.

    That variant was then run: the sequencer closed the gates of A and B in
    the first idle clock as well (frame clock 76), with its testbench
    changed to match. The convert bench at tt with the extracted core
    (signoff sim, run folder build/try/idle, not committed) gave a repeat
    spread of 0 on both ranges (codes 0, 128, 255, 128, 0, 128 low and 1,
    128, 254, 128, 0, 128 high), but a dump excursion of 52.9 mV on the low
    range (at 140.5 us, in the idle clock) and 29.6 mV on the high range,
    so the low range missed dump_hold again. The diode pull of the idle
    clock costs more than the 1 LSB shift it removes, and the variant was
    not adopted: the sequencer keeps the gates open while the cells are
    parked.

    The comparator bench at tt with two mismatch samples, B closing its
    gate in clock 3 only, gave no wrong decision and resolved in 128.8 ns
    (low range) and 34.8 ns (high range). dump_hold is met at tt on both
    ranges.
