Sign-off run over its time budget
=================================

What failed
    The whole CI run took 52 minutes and 312 CPU-minutes on 8 cores, against
    30 minutes and 150 CPU-minutes. Most of it was whole-converter
    transients.

Cause
    Every deck capped its step at a fixed 0.1 or 0.5 ns, so a low-range
    conversion was forced to 500 points a clock whatever the circuit did.
    With the cap lifted, the cost of a conversion sits in its clock edges:
    a high-range conversion at tt took 24,000 accepted points, 40% of them
    in the first 2% of each clock, where the switch drivers' outputs move
    and the step falls near 1 ps. The breakpoint pulse source that keeps
    the last step into each edge short added two useless breakpoints at
    every quarter clock, about 15% of the points. Device evaluation was 69%
    of the CPU time and the solve 23%.

Fix
    Each deck sets its step argument and largest step to a fiftieth of its
    clock, and the breakpoints come from a repeated PWL with points only
    60 and 40 ps before each edge. A conversion now costs about 60
    CPU-seconds at tt on either range (about 64 at ff_hot and 67 at ss_cold),
    against 124 for the low range before. The project's three code rows
    at tt share one transient a range. The tolerance case runs with the
    same step settings and still reads the planted step as 0.0994% FS
    against 0.0992% with tolerances ten times tighter.
