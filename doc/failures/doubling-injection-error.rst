Doubling cell loses current that grows with the residue
=======================================================

What failed
    Cell A delivers less than it sampled, by 0.05% FS at 0.5 FS carried up
    to 0.29% FS at 1.25 FS (memcell bench, high range, tt). The doubling
    bench misses its row at 0.28% FS, and over eight bits the loss becomes a
    gain error near 2.8%.

Cause
    Not settled. The output resistance of a leg is 43 Mohm (PMOS side) and
    63 Mohm (NMOS side), which explains about 0.03% only. Without dummies
    the error is +0.44% and flat, a 4 pF hold capacitor reduces it by a
    quarter, and a 31 ns clock reduces it by half, so charge injection and
    the clock in which the node floats both take part.

Fix
    Open. It stands in signoff/pending under doubling_error and
    memcell_transmission.
