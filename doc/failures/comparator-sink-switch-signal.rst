Follower clamp takes the 0.5 LSB signal
=======================================

What failed
    With the follower clamp (commit a0b0ad6) the comparator made one wrong
    decision in sample 7 of 10 at ff_hot on each range, and with the sink
    switch kicked less deep (commit 15597ea) one in sample 7 at tt on the
    low range (comparator bench, 10 samples, extracted core). ncmp - nref
    reached 5.3 to 5.8 mV at the strobe at ff_hot, against 7.0 to 9.5 mV
    with the sign-off clamp, and 3.4 to 3.9 mV at ss_cold on the high
    range. The sign-off clamp decides right at ss_cold with 3.9 mV, so the
    follower clamp also adds an offset in sample 7 that was not isolated.

Cause
    The follower's gate moves against ncmp with the sense pair's gain, so
    its gate-source capacitance loads ncmp several times over, and the sink
    switch to dump, idling just below conduction, leaks the low-range
    charge away over 125 ns. The sense pair also loads the coupled gate
    that the preamplifier shares. A kick that takes the switch further
    below conduction brings the signal back only by lowering the switch's
    drive at ss_cold, where plus 2 FS then kept 25 mV of Vds - Vdsat.

Fix
    Not made. The sign-off clamp is kept, so comparator_decision holds. A
    follower clamp needs a driver that does not move the follower gate
    against small signals, and a wider swing for the switch gate than the
    sense pair's headroom of about 0.45 V.
