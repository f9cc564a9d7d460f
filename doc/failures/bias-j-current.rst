J of the cells is set high by the PMOS turn-around
==================================================

What failed
    The currents bench, with the cells parked as in idle, gave J of H, A
    and B 1.9% (ss_cold), 3.1% (tt) and 4.9% (ff_hot) above the range
    table on both ranges, against the 1% of bias_currents. The subtractor
    was within 0.1%.

Cause
    xsp1 copies iref into the PMOS diode that feeds the vbn leg. It has no
    cascode, so its drain sits at vbp (0.59 V at tt, 0.91 V at ff_hot)
    while the reference diode xref sits near 0.2 V under xrefc. At l=8 that
    difference raises its current by 3 to 4%, and the PMOS copy xpn adds
    up to 0.4% at ff_hot. A cascode on vbnc would close the zero-current
    loop of the bias generator again, and a cascode with its gate on iref
    pushed xsp1 into triode (6 to 9 uA) in a scratch copy.

Fix
    Open. It stands as a listed miss. J does not enter the transfer
    accuracy, but it moves the cells' headroom and the supply current.
