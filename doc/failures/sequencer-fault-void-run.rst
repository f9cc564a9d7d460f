Planted sequencer fault voided the run instead of failing the row
=================================================================

What failed
    In the whole .ci/run of commit f240b9a, and again in that of 6a598f3,
    the planted fault sequencer_range_every_clock (hirange registered on
    every clock) was not caught, and signoff/zebsi.toml ended in SIGNOFF
    FAIL on its faults check. The patched testbench counted 113 failures,
    but signoff read no value from the run of the sequencer bench, and a
    void run is no catch.

Cause
    The testbench ended with $fatal when it had counted a failure, and the
    bench script exited non-zero on any failure. signoff voids a command
    bench run that exits non-zero, and then one that prints a FATAL line,
    so the count of failures never reached the row.

Fix
    The testbench prints its figures and ends with $finish in every case,
    and tests/sequencer/run.sh exits non-zero only when the simulation
    itself fails or prints no figures. make test calls it with
    --require-pass, which still fails on any counted failure. signoff sim of
    the sequencer bench on a patched copy then reads the row as missed, 113
    failures against 0, and the whole .ci/run of commit 990bae9 caught the
    fault the same way.
