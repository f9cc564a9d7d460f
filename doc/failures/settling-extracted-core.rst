Sampling settling on the drawn core
===================================

What failed
    With the models configuration on the extracted core (commit 0b25456,
    standard-threshold gate switches), memcell_settling read 0.184% FS at tt
    on the high range against 0.01%, where the schematic gave 0.0078%. The
    change came from A in the first two frames, at -0.25 and 0 FS, where
    one clock of sampling left A 0.18% and 0.04% away from its settled
    value.

Cause
    The drawn core adds the drain diffusion of the memory and cascode
    fingers and about 50 fF of wiring on na, nb and nh. With a gate switch
    of 90 mV of overdrive at tt, the second pole of the sampling loop,
    near 1/(Ron Cd), fell close to its unity crossing (memloop on the high
    range went from 65.7 to 54.3 degrees). Scratch runs of the extracted
    netlist with either the diffusion geometry or the wiring capacitors
    removed read 0.037% each.

Fix
    The NMOS half of each gate switch and its dummy are low-threshold
    devices (gate-switch-overdrive-tt.rst, attempt 2). On the extracted
    core at tt on the high range, memcell_settling reads 0.0027% and the
    loop keeps 63.2 degrees (``signoff sim signoff/zebsi.toml memcell
    settling memloop --corner tt``, commit 41b777a).
