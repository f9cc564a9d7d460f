Converter loses gain at 16 MHz through the J bias line
======================================================

What failed
    On the high range at tt the eight test inputs converted from 3 LSB high
    at the bottom of the range to 3 LSB low at the top, after the memory
    cells met memcell_transmission. With a 125 ns clock instead of 62.5 ns
    the same circuit was within 1 LSB.

Cause
    A probe of the convert run in series with H showed H's output rise by
    about 2 LSB between the end of its sampling clock and the clock in which
    A samples it. vbn, the gate line of every J device, was 0.2 to 0.5 mV
    low while H sampled and recovered over some 100 ns. The comparator reset
    returns the integrated charge of ncmp to the dump node, which dips by
    about 60 mV; the dump holder and the comparator bias on vbp, vbp moved
    by about 1 mV, and the PMOS source that feeds the vbn diode carried the
    step into vbn. A second private copy of vbp for the vbn and vbnc diodes
    gave codes within 2 LSB; big decoupling capacitors on the lines, a larger
    dump capacitor, wider gate switches and RC filters on the cells' own
    lines did not help, and a filtered gate on the subtractor made the gain
    worse by drifting.

Fix
    The vbn and vbnc diodes take their current through an RC-filtered copy
    of vbp (four long NMOS in triode and 1.8 pF). In a scratch run of the
    convert deck with that change the codes were within 1 LSB on the high
    range at tt; the whole .ci/run of commit 41a7f10 gave 1 LSB at tt and
    2 LSB at ss_cold and ff_hot, on both ranges.
