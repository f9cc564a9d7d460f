Input source resistance returned to ground
==========================================

What failed
    Every low-range code at tt came out 1 LSB below ideal, and at ff_hot up
    to 2 LSB below, so most of the 2 LSB limit was spent before the
    converter made any error of its own.

Cause
    The convert bench returned the input source's 20 Mohm to ground. While
    H samples, the input node sits at the memory device's gate voltage
    (752 mV at tt, 1107 mV at ff_hot on the low range), so the resistor took
    38 nA (1.0 LSB) and 55 nA (1.4 LSB) from the input.

Fix
    The resistor returns to a fixed bench voltage of 0.76 V, the input node's
    voltage at tt on both ranges (752 mV low, 762 mV high). With the eight
    test inputs on the low range (make input-return) the worst code error
    fell from 1 to 0 LSB at tt and from 2 to 1 LSB at ff_hot. The remaining
    ff_hot error is partly the same effect, since 347 mV across 20 Mohm is
    still 0.45 LSB there.
