Comparator latch does not fire at ss
====================================

What failed
    At ss, 1.62 V and -40 C the comparator bench stopped with no full-swing
    decision on either range.

Cause
    The preamplifier output sits near 0.75 V at that corner. The latch had a
    PMOS input pair, which then had about 0.86 V of Vsg against a threshold
    near 1.0 V and stayed off.

Fix
    The latch is an NMOS-input StrongARM. Its outputs precharge high, and bit
    and bitb are taken through one inverter each.
