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
