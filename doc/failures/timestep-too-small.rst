Low-range conversion stops with timestep too small
==================================================

What failed
    The low-range convert transient stopped at 130 us of 160 us with
    "timestep too small" at reltol 1e-5, abstol 1e-14 and vntol 1e-7.

Cause
    Those tolerances were chosen tighter than any need. The tolerance case
    (tests/cases/tolerance.sp) shows that a planted 0.1% FS held-current step
    reads the same within 0.001% FS at reltol 1e-4, abstol 1e-13 and vntol
    1e-6 as at reltol 2e-6.

Fix
    The project's options are those of the tolerance case: reltol 1e-4,
    abstol 1e-13, vntol 1e-6, chgtol 1e-15, gear integration. chgtol
    later went to 1e-14 to cut the run cost (ci-run-cost.rst, second cut).
