Comparator bench starts with dump near ground
=============================================

What failed
    On the high range at tt the first cycle of the comparator bench (minus
    FS) read a least Vds - Vdsat of -113 mV and ncmp down to 0.07 V, while
    the same current two cycles later gave +98 mV. The old comparator did
    the same.

Cause
    The operating point is taken with the held gates of H, A and B open,
    and it puts dump at 0.07 V with the dump holder's sink off. The first
    cycle then ran while the holder and the bias lines recovered.

Fix
    The bench holds dump at 0.35 vdd for the operating point only
    (.ic v(dump)). The first cycle then reads +99 mV at tt on the high
    range.
