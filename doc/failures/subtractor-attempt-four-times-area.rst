Subtractor mismatch, first attempt: four times the area
=======================================================

What failed
    subtractor_fs (at most 0.3% FS, 10 mismatch samples) read up to 0.57%
    FS at tt, 0.68% at ss_cold and 0.56% at ff_hot with the reference
    diode and subtractor legs at 32 by 8 um.

Cause
    One sigma of the iref-to-subtractor ratio was 0.25 to 0.33% FS, about
    three times the 0.1% that the sizing assumed (subtractor-mismatch.rst).

Attempt
    The reference diode xref, the vbp mirror device xsp1 and the subtractor
    legs at w=64 l=16 nf=8, four times the area. The subtractor bench gave
    0.30% (tt), 0.37% (ss_cold) and 0.34% (ff_hot), still over the row at
    two corners. Not adopted.
