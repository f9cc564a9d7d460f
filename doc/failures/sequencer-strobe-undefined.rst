Falling-edge strobe register leaves the outputs undefined
=========================================================

What failed
    With the strobe on a falling-edge register, the d_cosim smoke deck saw
    every sequencer output ramp to the undefined level in the first
    nanosecond, and its measurements took that ramp for the first frame.

Cause
    d_cosim sends the whole output vector as undefined if any bit is
    unknown. The clock input's first transition at time zero counts as a
    falling edge, so the strobe register fired before the rising-edge
    registers were reset; with an asynchronous reset it fired at the same
    moment and still left other bits unknown.

Fix
    A rising-edge register arms the strobe in clock 6, an unreset
    falling-edge register copies it, and a rising-edge window register
    gates the copy onto the output. Every output is unknown until the first
    rising edge and known from then on, as before.
