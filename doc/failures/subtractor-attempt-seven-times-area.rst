Subtractor mismatch, second attempt: 7.5 times the area
=======================================================

What failed
    subtractor_fs missed with four times the area at ss_cold and ff_hot
    (subtractor-attempt-four-times-area.rst).

Cause
    Area alone lowers the spread only as its square root, so the row needs
    several times more.

Attempt
    The same devices at w=96 l=20 nf=12, 7.5 times the area. The subtractor
    bench gave 0.24%, 0.29% and 0.27% (tt, ss_cold, ff_hot), within the
    row. The iref node then carries about 100 pF of gate, which slows the
    bias start-up, and neither the converter nor the start-up case was run
    with it. Not adopted.
