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
    Each was run with the subtractor bench at the three corners and then
    set back, because they are not adopted yet.

    1. xref, xsp1 and the subtractor legs at w=64 l=16 nf=8 (four times
       the area): 0.30% (tt), 0.37% (ss_cold), 0.34% (ff_hot).
    2. The same devices at w=96 l=20 nf=12 (7.5 times the area): 0.24%,
       0.29% and 0.27%, within the row at every corner. The iref node then
       carries about 100 pF of gate, which slows the bias start-up, and
       neither the converter nor the start-up case has been run with it.
    3. xref, xsp1, the J mirror copy xjr and the subtractor legs at w=256
       l=20 nf=32 (20 times the area, about 260 pF on iref), with a
       start-up on iref: a follower that charges iref while it is low, and
       a switch across xrefc until vbnc is up. The subtractor bench gave
       0.28% (tt), 0.28% (ss_cold) and 0.27% (ff_hot), within the row, and
       15 times the area gave 0.30% at ss_cold. In the scratch power-up
       deck of j-mirror-kicks.rst the subtractor took 28 us (tt) and 35 us
       (ff_hot) to come within 0.01%, against 13 us and 14 us before. The
       convert deck at tt on the high range (one transient from the
       operating point, schematic) converted 2.5 LSB to 11 with the new J
       mirror, and to 16 with the old J mirror and no start-up, against 3
       before. The other seven inputs stayed within 1 LSB, so the first
       conversion after the operating point is lost while the large gate
       of iref settles.

    None of the three is adopted. Area alone meets the row only with some
    twenty times the capacitance on iref, and the first conversion and the
    power-up both show it.

Fix
    Open. It stands as a listed miss. The draw of each mismatch sample
    depends on the whole netlist, so each added device moves the figure.
    With the J mirror of bias-j-current.rst the bench gives 0.79% (tt),
    0.85% (ss_cold) and 0.76% (ff_hot), with one sigma of 0.24 to 0.42% FS
    on the signed error.
