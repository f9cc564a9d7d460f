Subtractor mismatch sets the converter gain
===========================================

What failed
    The subtractor bench (bias generator and subtractor, 10 mismatch
    samples) gave up to 0.57% FS at tt, 0.68% at ss_cold and 0.56% at
    ff_hot between iref and the subtractor output, against the 0.3% FS of
    the subtractor_fs row. One sigma was 0.25 to 0.33% FS on both ranges.

Cause
    The reference diode xref and the four subtractor legs are 32 um by
    8 um each. One sigma of their current ratio is about three times the
    0.1% that their sizing assumed. The spread does not shrink on the high
    range as four averaged legs would suggest, so the reference device and
    the cascodes carry much of it.

Attempts
    Both were run with the subtractor bench at the three corners and then
    set back, because they are not adopted yet.

    1. xref, xsp1 and the subtractor legs at w=64 l=16 nf=8 (four times
       the area): 0.30% (tt), 0.37% (ss_cold), 0.34% (ff_hot).
    2. The same devices at w=96 l=20 nf=12 (7.5 times the area): 0.24%,
       0.29% and 0.27%, within the row at every corner. The iref node then
       carries about 100 pF of gate, which slows the bias start-up, and
       neither the converter nor the start-up case has been run with it.

Fix
    Open. It stands as a listed miss.
