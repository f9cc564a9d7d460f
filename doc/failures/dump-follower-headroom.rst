Dump holder cannot be a source follower
=======================================

What failed
    A class-AB source-follower holder of the dump node had no valid bias at
    the corners.

Cause
    A PMOS follower needs a gate below 0 V at ss, 1.62 V and -40 C, where
    vmid is 0.48 V. An NMOS follower needs a gate near vdd at ff, 1.98 V and
    125 C, where vmid is 1.18 V and body effect raises Vgs to about 0.8 V.

Fix
    zebsi_dump is a shunt regulator. A PMOS sense pair compares dump with
    vmid from the memory device's own operating point, and a mirror with a
    gain of 16 or 64 drives the shunt sink under a 1.5 FS standing source.
