Zero phase ends as the cells join ncmp
======================================

What failed
    comparator_decision with 10 mismatch samples, low range: one wrong
    decision in two samples at tt, in one at ss_cold, and two in one sample
    at ff_hot. The high range made none. Every wrong decision is a +0.5 LSB
    one that follows minus FS or minus 2 FS. In sample 4 at tt, ncmp - nref
    was +7.8 mV at the strobe, but the coupled gates read g1 - g2 = -3.9 mV.

Cause
    The zero phase (rst and not a_c) ends on the same edge that closes the
    steering switches of A, B and the subtractor onto ncmp. B comes from H's
    node, which sits above the parking level, and its output capacitance
    shares charge with ncmp. The zero catches ncmp part way through that
    step (+13 mV in the sample above), so the decision carries an offset
    that depends on the race and on the cycle before.

Fix
    Not made: comparator_decision has had its three recorded attempts
    (comparator-8pf-node, park-level-switch-overdrive,
    comparator-clamp-leakage). The zero phase should end a clock before the
    join, for example on rst and not (a_c or c4), where c4 comes from the
    sequencer as one more control, so that the weak reset settles the join
    step within clock 5 before release.

Later attempt
    The zero phase was ended at B's join to H's node, two clocks before the
    cells join ncmp (zero = rst and not (join or early), with early on
    b_h). With the six-device steering driver and the low-threshold
    steering NMOS in the core, 10 mismatch samples at tt, ss_cold and
    ff_hot gave no wrong decision at tt and ff_hot and four at ss_cold
    (samples 3 and 8 on the low range, 3 and 9 on the high range), each a
    -0.5 LSB decision after +FS read as a one (signoff sim of the
    comparator bench, extracted core). The same draws were not run without
    the change, so the two cannot be compared, and the change was set
    back. comparator_decision stands in signoff/pending.
