Subtractor mismatch, third attempt: 20 times the area with a start-up
=====================================================================

What failed
    The larger reference of subtractor-attempt-seven-times-area.rst slowed
    the bias start-up through the gate capacitance on iref.

Cause
    The row needs about twenty times the original area, and with it some
    260 pF on iref, which only the reference current charges.

Attempt
    xref, xsp1, the J mirror copy xjr and the subtractor legs at w=256
    l=20 nf=32, with a follower that charges iref while it is low and a
    switch across xrefc until vbnc is up. The subtractor bench gave 0.28%
    (tt), 0.28% (ss_cold) and 0.27% (ff_hot), within the row. The
    subtractor took 28 us (tt) and 35 us (ff_hot) to come within 0.01%
    after power-up, against 13 and 14 us before, and the convert deck at
    tt on the high range converted 2.5 LSB to 11, against 3 before, while
    the large gate of iref settled. Not adopted: the row is out of reach
    without a trim or a reference of another kind.
