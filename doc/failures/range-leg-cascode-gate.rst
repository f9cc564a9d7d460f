Range-leg cascode gate floats at ss
===================================

What failed
    memcell_transmission missed at ss, 1.62 V and -40 C on the high range:
    0.60% FS against 0.15%. H delivered 0.6% FS less than it sampled at
    1.25 FS of input, and 0.18% more at -0.25 FS, so the error followed the
    input like a gain error. The low range and the other corners were under
    0.07%.

Cause
    The headroom margins that the memcell bench now prints were not the
    cause. Every device of the memory and J stacks kept at least 92 mV of
    Vds above Vdsat, and a DC sweep of H's drain with its gate fixed gave an
    output resistance of some 3 Mohm, worth 0.06% FS over the 90 mV that the
    node moves between sampling and delivering. A probe of the transient
    showed nc, the cascode gate of J legs 2 to 4, 5 mV above vbnc while H
    sampled and 8 to 13 mV below it while H delivered. It recovered with a
    time constant near 300 ns. The minimum-width switch that passes vbnc to
    nc has its gate at 1.62 V and its source near 0.89 V, below its
    body-affected threshold at that corner, and the PMOS beside it is off
    too. The drain swing coupled into nc through the cascodes' gate
    capacitance, and the J sources, which sit about 96 mV into saturation,
    followed their drain node.

Fix
    xncn in zebsi_memcell is 8.4 um wide instead of 0.84 um (one finger,
    l=0.15). The memcell bench then gave 0.045% FS at ss_cold on the high
    range. A width of 4.2 um gave 0.17%, and widening the PMOS beside it as
    well changed nothing.

    zebsi_subtractor has the same switch on its own nc. In a scratch deck
    at ss_cold on the high range, a 37 mV step of its output left the
    current 0.19% FS low one clock later with the narrow switch and 0.04%
    high with an 8.4 um one, settled within four clocks. Its xncn is 8.4 um
    wide as well. The memcell bench moved from 0.045% to 0.043% at ss_cold
    on the high range, and the subtractor bench did not change.

    Tying nc firmly to vbnc also passes each drain step on to the shared
    vbnc line. In scratch copies of the convert deck at ss_cold on the high
    range, the eight test inputs converted within 2 LSB with both switches
    narrow, 4 LSB with the memory cell's switch wide, 1 LSB with the
    subtractor's alone, and 3 LSB with both. The stiffer bias lines of
    bias-line-kicks brought it to 1 LSB with both switches wide.
