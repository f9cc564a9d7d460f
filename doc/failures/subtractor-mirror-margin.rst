Subtractor mirror below the 50 mV margin
========================================

What failed
    The comparator bench's copies of the stacks on ncmp read the
    subtractor's mirror device at 31 to 37 mV of Vds - Vdsat at ff_hot and
    about 44 to 48 mV at tt, in every cycle, with ncmp well inside the
    window (extracted core, sub_mirror_margin_mv). The plan asks for 50 mV
    on every device of the stacks on ncmp.

Cause
    The mirror's drain is set by its cascode gate vbnc, not by ncmp, so no
    clamp can move it.

Fix
    Not in the comparator. The bench prints the figure apart from
    ncmp_margin_mv, which covers the devices whose drains ncmp sets. The
    subtractor's cascode bias is the place to mend it.
