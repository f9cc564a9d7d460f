Comparator bench starts with dump near ground
=============================================

What failed
    With the follower clamp on the high range at tt, the first cycle of the
    comparator bench (minus FS) read a least Vds - Vdsat of -113 mV and
    ncmp down to 0.07 V, while minus 2 FS four cycles later gave +98 mV.
    The sign-off comparator starts the same way.

Cause
    The operating point is taken with the held gates of H, A and B open,
    and it puts dump at 0.07 V with the dump holder's sink off. The first
    cycle then ran while the holder and the bias lines recovered.

Fix
    The bench holds dump at 0.35 vdd for the operating point only
    (.ic v(dump)), and the holder takes it to vpark within the first
    clocks. The first cycle then read +99 mV with the follower clamp. With
    the sign-off comparator the rows stay met (10 samples at tt, ss_cold
    and ff_hot, extracted core).
