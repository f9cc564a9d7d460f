Clamp leakage swamps 0.5 LSB at ff_hot
======================================

What failed
    At ff_hot the comparator made 2 wrong decisions on both ranges. After
    release ncmp and nref both rose by up to 0.5 V in half a clock, for
    either sign of the input.

Cause
    The clamp output devices were l=0.15. At 125 C their leakage at the
    idle gate levels (xs near 0.17 V, xp near vdd less 0.13 V) was a few
    hundred nA, and the off copies on nref, gates on the rails, leaked
    differently. Both nodes drifted, the cells left saturation, and the
    0.5 LSB signal was lost.

Fix
    The clamp outputs, their mirror diodes and the off copies are l=0.35,
    and the copies on nref take their gates from a replica of one clamp side
    biased at the pair's balance current, so they leak as much as the real
    outputs. nref then held within 7 mV over half a clock at ff_hot, and
    the decisions were right at every corner without mismatch. With 10
    mismatch samples the high range made no wrong decision at tt, ss_cold
    or ff_hot; the low range still misses (see comparator-zero-at-join).
    Third of three recorded attempts at comparator_decision.
