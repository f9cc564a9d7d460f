Two-stage phase driver raised the held-current error
====================================================

What failed
    A phase driver of two inverters, with the complement taken from the
    first and the true phase from the second, would have saved two devices
    in each of the five phase drivers. With it, memcell_transmission on the
    high range rose from 0.141% to 0.173% FS at tt, from 0.080% to 0.111%
    at ss_cold, from 0.135% to 0.205% at ff_hot and from 0.223% to 0.264%
    at ff_hot_low_supply, against the row's 0.15% (``signoff sim
    signoff/zebsi.toml memcell --corner tt,ss_cold,ff_hot,ff_hot_low_supply``,
    extracted core, both runs with the six-device steering driver). The low
    range rose by 0.02 to 0.05% FS.

Cause
    With two stages the complement leads the true phase by one stage, so
    the PMOS half of the gate switch opens before the NMOS half and each
    dummy takes its charge in the other order. The cell's switch and dummy
    sizes were set with the true phase first, as the three-stage driver
    gives it.

Fix
    The phase driver keeps its three inverters, true phase first and the
    complement one stage later. The saving is taken in the steering
    drivers instead (steering-driver-cost.rst).
