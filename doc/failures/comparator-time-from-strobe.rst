Comparator time rows timed the latch alone
==========================================

What failed
    The comparator bench printed resolve_ns from the strobe: 4.4 ns at
    ss_cold. The current reaches ncmp when its reset is released, and it
    integrated for a whole clock before the strobe, so the decision took
    about 67 ns on the high range against 40 ns.

Cause
    The bench started its clock at the strobe, and the sequencer released
    the reset one clock before it.

Fix
    benches/comparator.sp counts from the reset gate crossing half the
    supply in clock 6 to the first output at 90% of the supply. ncmp
    integrates for half a clock and the latch is strobed on the falling edge
    of clock 6. Worst figures over 10 mismatch samples at tt, ss_cold and
    ff_hot: 36.7 ns on the high range (ss_cold) against 40 ns, and 129.8 ns
    on the low range (tt) against 150 ns.
