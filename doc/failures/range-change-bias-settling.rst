First high-range frame after hirange rises converts high
========================================================

What failed
    Once the range pin was driven by the sequencer's hirange output, the
    operating point of the convert deck was taken on the low range, and
    hirange rose on the fifth clock edge, when the sequencer left reset. A
    mid-scale conversion (128.5 LSB) whose frame opened on that edge came
    out at code 129 on the high range at tt, against 128 after a long wait.

Cause
    The range change switches on the high-range legs of the cells, the
    subtractor and the dump holder. The kick reaches every bias line and
    the slowest of them recover through the bias generator's filters with
    a time constant near 2.6 us. The offsets from the settled levels below
    are one-clock averages from a convert run at tt with inputs=2 and start
    held off for 480 clocks (30 us), settled level taken at the end of the
    wait.

    ======  =======  =======  =======  =======  =======
    line    0.5 us   2 us     4 us     6 us     10 us
    ======  =======  =======  =======  =======  =======
    vbn     +0.77    +0.44    +0.21    +0.10    +0.02
    vbnc    +3.71    +1.56    +0.49    +0.15    +0.02
    vbpc    -3.51    -1.97    -0.91    -0.43    -0.09
    vpark   -5.02    -1.72    -0.42    -0.12    -0.02
    dump    -5.49    -1.87    -0.47    -0.13    -0.01
    vbpjf   -1.59    -0.89    -0.41    -0.19    -0.04
    ======  =======  =======  =======  =======  =======

    Offsets are in mV, times from the rise of hirange.

Fix
    The sequencer lets hirange follow range_request while it waits, so the
    range can be set ahead of start. On the high range the convert deck
    raised start 160 clocks (10 us) after hirange, when every bias line was
    within 0.1 mV of its settled level. The mid-scale code was 128 with
    waits of 64, 160 and 480 clocks. With start held high a range change
    still takes effect at the next frame, so the first conversion after it
    is not settled.

Second fix
    The wait cost about two conversions in every high-range transient. Most
    of the kick came from one place: the subtractor's range legs were cut
    at their cascode gates, so their 32 by 8 um mirror devices fell into
    triode on the low range. At the change they took their channel charge
    back from iref, which jumped by 12.8 mV, and the vbp and J mirrors
    that hang on iref dipped by about 20 mV, which the bias filters then
    held for microseconds. The range legs now always conduct and are
    steered at their drains, to the subtractor output on the high range
    and to vdd on the low range, which costs 30 uA on the low range.

    The offsets below are from a scratch deck of the bias generator, the
    dump holder, three idle cells and the subtractor at tt (schematic),
    with hirange stepped from 0 to 1, before and after the change. The
    largest remaining offset is that of the dump holder's reference vpark,
    whose high-range sense half still switches at its drains.

    ======  ===============================  ===============================
    line    old, 0.1 / 0.5 / 1.5 / 4.5 us    new, 0.1 / 0.5 / 1.5 / 4.5 us
    ======  ===============================  ===============================
    iref    +12.80  +0.01  -0.07  -0.01      +1.50  -0.01  -0.01  -0.00
    vbn     +0.38   +0.61  +0.42  +0.13      -0.01  +0.02  +0.01  +0.00
    vbnc    +1.88   +2.93  +1.63  +0.27      +0.46  +0.54  +0.30  +0.05
    vbpc    -2.62   -2.82  -1.90  -0.58      -0.27  -0.14  -0.09  -0.02
    vbpjf   -0.84   -1.26  -0.85  -0.26      +0.01  -0.06  -0.04  -0.01
    vpark   -6.36   -4.79  -2.12  -0.19      -5.05  -3.76  -1.76  -0.17
    ======  ===============================  ===============================

    Offsets are in mV, times from the rise of hirange. The sequencer now
    also puts range_request on the hirange pin while it is in reset, so a
    converter started on the high range changes range at the first clock
    and opens its first frame on the fifth edge. The convert deck starts
    every transient that way, with no wait: the eight test inputs at tt on
    the high range converted to the same codes as with the wait (3, 37, 73,
    109, 146, 182, 218, 252; signoff sim of the convert bench, extracted
    core).
