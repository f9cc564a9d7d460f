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
    raises start 160 clocks (10 us) after hirange, when every bias line is
    within 0.1 mV of its settled level. The mid-scale code was 128 with
    waits of 64, 160 and 480 clocks. The wait costs about 30 CPU-seconds
    in each high-range transient (one mid-scale conversion took 105
    CPU-seconds with no wait and 135 with 160 clocks, two runs side by
    side). With start held high a range change still takes effect at the
    next frame, so the first conversion after it is not settled.
