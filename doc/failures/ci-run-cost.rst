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

Third look
    The whole run of commit 5ba5289, the first with the extracted core in
    the models configuration, took 35.9 minutes and 235.9 CPU-minutes. One
    mid-scale conversion (``signoff sim signoff/zebsi.toml convert --corner
    tt --at inputs=2``, copies of its decks with ``rusage all``, four runs
    side by side) took 22,470 time points with the extracted core and
    22,846 with ``--schematic``, 4,198 and 4,267 of them rejected, in 104
    and 107 CPU-seconds of analysis; the schematic deck alone on the
    machine took 91. The device load was 70% of it, the factor and solve
    18%. So the extracted core costs no more than the schematic. Copies
    with standard-threshold NMOS gate switches and with the sequencer of
    commit dc907ee took 22,837 and 22,774 points, so neither change since
    that run added work either: the same points took about twice the
    CPU time of the conversions measured for commit dc907ee on this
    machine, and the eight threshold conversions on the low range at tt
    took 1,131 s with all eight cores busy.

    Of the accepted points, 48% lie in the first 2.5% of each clock, after
    the rising edge where the drivers' outputs move, and 11% in the 2.5%
    either side of the falling edge. The drivers are 300 of the 537
    transistors of the converter (twelve steering drivers of 20 and five
    phase drivers of 12), so they take over half of the device load.
    Without the breakpoint source the conversion took 16% fewer points
    but the Icarus shim reported a time reversal, so it stays. KLU took
    the same time. Device bypass converted mid-scale to 0, as before.
    reltol 1e-3 took 36% fewer points (14,312) and 40% less time, but at
    tt it moved the doubling figures by up to 0.012% FS (0.0487 to
    0.0607% on the low range), the memory cell's by 0.006% and the
    settling figure from 0.0016% to 0.0023%, and it changed a code next to
    a threshold (192.125 LSB to 192 instead of 191 on the low range, both
    within the row), so the tolerances stay as the tolerance case set them.

    The run budget stays a miss (pending run_budget), with the per-bench
    times in the README. The remaining levers are fewer driver devices
    and fewer whole-converter transients, both changes to the design or
    to the rows, left to a later issue.

Fourth cut, set back
    The whole run of commit bc130ee, with the six-device steering drivers
    and no range wait, took 24.6 minutes but 158.8 CPU-minutes against
    120 (design review R25). Commit 8f184ad set reltol to 1e-3, ngspice's
    default, with abstol, vntol and chgtol kept as they were. The
    tolerance case reads the planted step at that setting as its
    reference run does (-0.0963% FS), so it allowed the change. One
    high-range mid-scale conversion at tt took 0.31 times the CPU time of
    commit ad18fdd's deck (30.4 against 97.1 CPU-seconds, medians of three
    pairs run in turn on one machine, ratios 0.307 to 0.316), and one
    high-range comparator run 27 against 58 CPU-seconds. KLU took five
    times the Newton iterations a point in the comparator run and was not
    used. At tt the eight test inputs and the threshold inputs converted
    as with reltol 1e-4, and the memcell, doubling and settling figures
    moved by under 0.007% FS.

    The whole .ci/run of commit e86a332 with that setting, on a clean
    clone with an empty HOME, took 20.1 minutes and 116.0 CPU-minutes with
    116 conversions, while a helper's comparator runs used three of the
    eight cores. It failed. At ss_cold on the low range the latch of the
    fifth conversion did not reach full swing by the capture edge, so the
    convert bench stopped with no codes, comparator_time_low read 250.9 ns
    in sample 8 at ff_hot on the low range (two runs over 150 ns), and the
    planted reference-capacitor fault no longer failed
    model_comparator_offset. The latch regenerates from a few millivolts,
    and with a tenth of the relative accuracy its slow decisions are not
    resolved the same way. The setting was set back to reltol 1e-4 and
    run_budget stays pending. Loosening only the whole-converter
    transients, whose comparator decisions are large, is the next
    candidate, with the comparator bench and the fault kept at 1e-4.
