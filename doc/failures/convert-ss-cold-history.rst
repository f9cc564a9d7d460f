Wrong decision after the previous conversion at ss_cold
=======================================================

What failed
    convert_corners at ss_cold on the low range: the third test input,
    73.5 LSB, converted to 63 after 2.5 and 37.5 LSB (worst error 10 LSB
    against 2). The same input converted to 73 as the first conversion of a
    run. The other corners and the high range were within 2 LSB.

Cause
    The sink side of the clamp runs in a limit cycle at small positive
    currents. In a three-conversion copy of the run with the comparator
    nodes saved, the second bit cycle of 73.5 LSB (+38 LSB, 1.5 uA) left
    ncmp 13 mV above nref at release. The sink gate xs then had to slew
    from 0.13 V before the sink conducted, so ncmp ran to 125 mV above nref
    in 12 ns. xs overshot to 0.5 to 0.75 V, the sink pulled ncmp back to
    26 mV below nref and let go, and the cycle repeated with a period near
    100 ns. The strobe caught ncmp 20 mV below nref, the bit came out 0,
    and every later bit saturated at 1. The phase of the cycle at the strobe
    depends on what the previous conversions left on the cells and the
    bias lines, so the first conversion of a run came out right.

    A bench of the comparator alone on a current source shows the same
    cycle at ss_cold and at tt from 0.5 to 4 uA, with xs swinging between
    0.15 and 0.75 V. At 10 and 20 uA the clamp already holds the current
    through the weak reset before release and settles. The loop is two
    integrators (xs, charged by the sense pair, and ncmp) whose lead
    capacitor only damps it at the larger currents. A larger lead
    capacitor (5 and 8 um square), no lead capacitor, a clamp pair on a
    quarter or a tenth of its current, and a reset switch of l = 0.5 to
    2 um each left the cycle in place or made it worse in that bench.

Attempts
    1. The zero phase of the preamplifier and clamp was ended with B's gate
       switch, a clock before the cells join ncmp, in place of the join
       edge itself. The code stayed at 63 (signoff sim convert at ss_cold,
       low range, three conversions), so the change was not kept.

    2. The decision was taken from the clamp as well. Any conduction of the
       sink after release means a positive input, because a negative one
       moves ncmp away from the sink. A one-finger copy of the sink diode
       (1/17 of the sink current) discharges a node precharged while rst
       is high, and an inverter on that node drives an extra input device
       on the bit side of the latch, with an equal device held off on the
       other side. About 50 fC of sink charge trips it, which a 1.5 uA
       residue passes within 40 ns of release. The three-conversion copy
       then gave 73, with ncmp 5.7 mV below nref at the strobe of that
       cycle and the bit 1. Kept (see Fix).

Fix
    Attempt 2. The eight test inputs then gave a worst code error of 1 LSB
    at ss_cold, 0 at tt and 1 at ff_hot on the low range, and 0 at ss_cold,
    1 at tt and 2 at ff_hot on the high range (schematic, signoff sim
    convert with inputs=0). The
    comparator bench with 10 samples kept its figures: one wrong decision
    in one sample at ss_cold and at ff_hot on the low range, each a +0.5 LSB
    decision read as 0, which the flag cannot cause, and none on the high
    range at ss_cold. resolve_ns was at most 129.3 ns (low) and 37.3 ns
    (high). The limit cycle itself remains, so ncmp still swings by up to
    180 mV after release at these currents.
