Parking level leaves the switches without overdrive
===================================================

What failed
    With ncmp and the dump node parked in the middle between the NMOS
    cascode and PMOS memory cascode edges (0.71 V at ss_cold), the
    comparator made 2 wrong decisions at ss_cold on both ranges, and the
    dump holder lost its loop gain there.

Cause
    At ss, 1.62 V and -40 C the NMOS halves of the reset and steering
    switches have a threshold near 0.8 V with body effect, so at 0.71 V they
    barely conduct, and the PMOS halves are off below about 1.35 V. ncmp's
    reset no longer held ncmp in clock 5, and the charge of the steering
    switches at the join entered the decision.

Fix
    The top edge of the window comes from a follower of a switch device
    with its gate on vdd, the bottom edge from a follower of the NMOS
    cascode, and two equal NMOS diodes, each with its body on its source,
    split the span. vpark is 0.49 V (ss_cold), 0.63 V (tt) and 0.79 V
    (ff_hot), and the decisions at ss_cold were right on both ranges.
    Second of three recorded attempts at comparator_decision.
