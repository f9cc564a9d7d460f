Clamp oscillates at ss_cold
===========================

What failed
    At ss_cold, high range, plus FS, ncmp swung between 0.56 and 1.0 V with
    a period of about 14 ns for the whole of clocks 5 to 7.

Cause
    The loop from ncmp through the coupling capacitor, the sense pair and
    the output mirror (gain 24) back to ncmp crossed unity above the poles
    of the output gate nodes xs and xp, which are slowest at ss_cold.

Fix
    A 2.5 um x 2.5 um MIM capacitor from ncmp to each output gate gives the
    loop a lead, and the output mirrors were cut to a gain of 17. The
    ringing is gone at every corner.
