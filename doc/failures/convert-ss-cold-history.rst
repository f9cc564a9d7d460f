Wrong decision after the previous conversion at ss_cold
=======================================================

What failed
    convert_corners at ss_cold on the low range: the third test input,
    73.5 LSB, converted to 63 after 2.5 and 37.5 LSB (worst error 10 LSB
    against 2). The same input converted to 73 as the first conversion of a
    run. The other corners and the high range were within 2 LSB.

Cause
    Not found yet. The second bit cycle of that conversion carries 2r - FS
    of +38 LSB (1.5 uA). In a copy of the run with ncmp, nref and the
    coupled gates saved, ncmp stood 21 mV above nref at reset release and
    did not move after it, so the clamp took the whole residue current, and
    nref drifted 27 mV above ncmp by the strobe. The bit came out 0 and
    every later bit saturated at 1. In the first conversion of the run the
    same cycle left ncmp free to rise.

Attempts
    1. The zero phase of the preamplifier and clamp was ended with B's gate
       switch, a clock before the cells join ncmp, in place of the join
       edge itself. The code stayed at 63 (signoff sim convert at ss_cold,
       low range, three conversions), so the change was not kept.

Fix
    None yet; convert_corners stands in signoff/pending.
