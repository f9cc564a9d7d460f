Icarus shim reports a time reversal
===================================

What failed
    A high-range convert run at tt printed "time reversal in Icarus Shim
    VPI" some 11 us into the transient, and the sign-off took the run as
    failed although the codes came out. Other convert runs met it one to
    fourteen times.

Cause
    d_cosim cannot step the Icarus simulation back. When ngspice rejects an
    analog time step after it has passed an event to the sequencer, it
    calls the sequencer again at an earlier time. The clock and the bit
    first reached d_cosim through adc_bridge, from analog crossings found
    inside a time step.

Fix
    The bench clock is a digital source read from a file that the deck
    writes, and the bit goes through a d_dff on the falling clock edge, so
    no event that reaches d_cosim comes from an analog crossing. That alone
    still left reversals at times a picosecond before a clock edge (5.874999
    us against an edge at 5.875 us, retried at 5.874990 us): a step that
    ended on an edge was rejected after the sequencer had seen the edge. A
    pulse source now puts analog breakpoints 60 and 40 ps before every
    edge, so the last step into an edge is short. The high-range run with
    the thresholds inputs, which had printed 18 reversals, then printed
    none and converted within 1 LSB (scratch copy of its signoff run folder,
    tt). The runs are repeatable, so a clean run stays clean; a run that
    still reverses gives no figure and its row stays pending.
