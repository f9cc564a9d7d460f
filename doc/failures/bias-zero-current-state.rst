Bias generator rests at zero current
====================================

What failed
    An operating point of zebsi_bias alone drew only the 10 uA reference
    current, with every bias line at a rail.

Cause
    The PMOS mirror diode (vbp) was fed by an NMOS leg under a cascode on
    vbnc, and vbnc was fed from vbp. The two lines formed a loop with a
    second stable state at zero current.

Fix
    The leg that feeds the vbp diode has no cascode, so vbp follows iref
    alone and vbnc follows vbp. There is no self-biased loop left.
