Input step on a clock edge stops the low-range run
==================================================

What failed
    All three low-range convert runs at tt stopped at 130.5 us with
    "timestep too small", after six good conversions.

Cause
    The bench changed the input current exactly half a conversion after
    each frame began, which is a whole number of clocks, so the corner of
    the input ramp fell on a clock edge and on the edges of every steered
    switch.

Fix
    Each input change is a quarter clock away from any clock edge.
