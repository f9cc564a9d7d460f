Cell output moves with the node between sampling and delivering
===============================================================

What failed
    Cell A delivered less than it sampled, by 0.05% FS at 0.5 FS carried up
    to 0.29% FS at 1.25 FS (memcell bench, high range, tt), against the
    0.15% of memcell_transmission, and the doubling bench missed its 0.25%
    row at 0.28%. Over eight bits the loss looked like a gain error.

Cause
    A samples at its own gate voltage and delivers through its steering
    switch into a node held at vmid. A probe of that run showed A's node
    0.3 V higher while delivering 50 uA than while sampling: the steering
    switch sits near mid-rail, where both of its devices are weak. With the
    memory device and its cascode at l=0.5, the node under the cascode moved
    2.3 mV, enough to move the held current by about 0.1% FS on its own. A
    4 pF hold capacitor and a 125 ns clock changed the error by under a
    tenth, which ruled out charge injection and settling as the main cause.

Fix
    Memory device at l=1 (W/L kept at 96) and cascode at l=1, W/L 24. A
    wider cascode (W/L 48) gave the same accuracy but took the sampling loop
    to 37 degrees of margin (memloop bench, high range, tt). The memcell
    bench then gave 0.10% FS at tt on the high range.
