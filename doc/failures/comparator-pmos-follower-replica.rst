PMOS follower replica fails at ff_hot
=====================================

What failed
    With a low-threshold PMOS follower on ncmp as the sink side of the
    follower clamp (comparator-clamp-limit-cycle), the dump node fell to 0.3 V at ff_hot on the low range while the
    clamp's gates were zeroed, and ncmp and nref drifted by 70 mV in half a
    clock after release (clamp bench, schematic).

Cause
    At ff_hot the low-threshold PMOS conducts with its gate at its source.
    Its diode-connected replica then settles with the drain at the gate and
    almost no drain-source voltage, so it sets a gate level at which the
    saturated follower carries tens of microamperes. The followers on ncmp
    and nref pulled that current from dump, which sources only 1.5 FS.

Fix
    The sink side became an NMOS switch from ncmp to dump, whose replica is
    a plain diode. The source side kept its low-threshold NMOS follower,
    which has no such corner.
