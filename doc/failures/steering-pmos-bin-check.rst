Four-finger steering PMOS stops the kit's model check
=====================================================

What failed
    The whole .ci/run of commit f0e5ee0 on a clean clone stopped after 12 s
    in make test: the tolerance case (tests/cases/run_tolerance.sh), which
    simulates the schematic core through the kit's library, ended with
    "Fatal: Vsat at current temperature = -10317.6 is not positive" for
    xcore.xsb_cp (pshort_model.24), and its reference run failed.

Cause
    The widened steering switches were written in the schematic as one
    device of w=3.36 nf=4. The kit's binned PMOS model picks bin 24 for it,
    whose parameters fail ngspice's check. The sign-off benches did not
    show it, because they simulate the extracted core, whose fingers are
    w=0.84 devices, and signoff sets ng_nomodcheck.

Fix
    Each four-finger switch in circuits/zebsi_core.spice is two devices of
    w=1.68 nf=2, each with half the drawn junctions (commits 048df15 and
    the one after it). signoff's LVS matches them to the drawn four
    fingers, make test passes, and the whole .ci/run of 048df15 was green.
