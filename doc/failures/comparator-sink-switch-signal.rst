Sink switch takes the low-range signal
======================================

What failed
    With the new clamp the comparator made one wrong decision in sample 7
    of 10 at tt on the low range. ncmp - nref reached only 4.1 mV at the
    strobe at plus 0.5 LSB (the old comparator gave about 10 mV).

Cause
    The sink switch from ncmp to dump idles just below conduction. It
    carries no current while ncmp sits at dump, but its conductance of
    about 1 uS leaks the 0.5 LSB charge away over the 125 ns of low-range
    integration, and its copy on nref does the same to nref.

Fix
    The switch gates are kicked further below conduction (kick capacitors
    4.6 um instead of 3.9 um). The low-range signal at tt is 5.4 mV and
    the 10 samples make no wrong decision. The cost is the switch's drive
    at ss_cold on the high range: at plus 2 FS the least Vds - Vdsat falls
    from 58 to 25 mV. Open: a larger swing for the switch gate, which the
    sense pair's headroom of about 0.45 V limits now.
