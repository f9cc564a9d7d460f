Comparator decides 0.5 LSB wrongly on an 8 pF node
==================================================

What failed
    comparator_decision: 2 wrong decisions in 4 of 10 mismatch samples at
    every corner.

Cause
    ncmp and nref carried 8 pF each, so 0.5 LSB left about 0.6 mV at the
    strobe against the offsets of the preamplifier and the latch.

Fix
    ncmp carries only the outputs of A, B and the subtractor with their
    switches, the clamp, the reset switch and the coupling to the
    preamplifier: about 0.2 pF in all (0.18 to 0.20 pF from an AC estimate
    at tt, 0.18 to 0.23 pF from the bench's known charge on the low range).
    0.5 LSB now leaves 10.6 to 13.6 mV between ncmp and nref at the strobe
    on the low range. This is the first of three recorded attempts at
    comparator_decision; the other two are park-level-switch-overdrive and
    comparator-clamp-leakage, and comparator-zero-at-join gives the
    remaining miss.
