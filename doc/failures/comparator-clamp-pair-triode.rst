Clamp never conducts at ff_hot
==============================

What failed
    At ff_hot on the high range ncmp fell to 0.025 V at minus 2 FS and rose
    to 1.49 V at plus 2 FS, and the clamp's source output gate stayed within
    0.2 V of vdd the whole time (comparator bench, cycles = 8, schematic
    core). The least Vds - Vdsat of the stacks on ncmp was -276 mV.

Cause
    The clamp's sense pair sat in triode. Its diode loads, 0.5 um by 1 um,
    carried 5 uA each at about 0.84 V, while the pair's common source rode
    only 0.9 V above the coupled gates at vss. Unbalancing the pair moved
    the diode currents by a few percent, so neither output mirror passed
    its threshold current.

Fix
    Not in the sign-off comparator. The follower clamp of
    comparator-clamp-limit-cycle drives its sense pair into 33 kohm poly
    loads near 0.5 V, which keep it saturated at every corner, but it is
    not adopted (comparator-sink-switch-signal).
