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

Second cut
    The whole run of commit d03fad8 still took 65 minutes and 263
    CPU-minutes. A high-range conversion at tt then took 33,758 time
    points, 7,703 of them rejected, and the device load was 53 of its 78
    CPU-seconds. The step at each edge was held down by the charge
    tolerance, chgtol 1e-15, which is larger than reltol times the charge
    of any capacitor in the converter and so set the truncation error
    allowed on every one of them. With chgtol 1e-14, ngspice's own
    default, and the other options unchanged, the same conversion took
    17,547 accepted points and 50 CPU-seconds with the same code, and one
    comparator run 29 CPU-seconds against 41. The tolerance case then
    reads the planted step as -0.1004% FS against -0.0997% in its
    reference, and the memcell bench at tt gives 0.1327% FS against
    0.1356% on the high range and 0.0352% against 0.0349% on the low
    range. Device bypass saved a fifth of the time but converted
    mid-scale to 0, and trtol and itl4 changed nothing.

    The code rows at tt on the low range gave the same twenty codes with
    both charge tolerances. On the high range one code moved: 125.5 LSB
    converted to 124 at chgtol 1e-14, in the twenty-conversion transient of
    the old deck and in the six-conversion margin transient, and to 125 at
    1e-15 in the twenty-conversion transient. Three-conversion copies of
    the margin transient gave 125 at 1e-14, 1e-15 and 1e-16. The decision
    at that input is near its threshold, so it moves with the time points of
    the run as much as with the tolerance.

    In the whole run the 20-conversion transient of the code rows was the
    last run to start, 29 minutes in, and took 33 minutes. The three code
    rows now run as one transient each a range, of eight, six and six
    conversions, which costs two clocks and an operating point more a
    transient and lets them finish with the corner runs.
