Simulation cost of the extracted core
=====================================

What failed
    With the drawn core in the models configuration, a whole-converter
    conversion cost about 2.5 times as much as with the schematic core.
    One doubling transient (``signoff sim signoff/zebsi.toml doubling
    --corner tt --at hirange=1 --samples 0 -j 1``, with the core's layout
    key) took 1.9 to 2.2 times the CPU time of the same run with
    ``--schematic``.

Cause
    Magic extracts every drawn finger as a device of its own, so the
    extracted core had 294 transistors against 96 in the schematic, where
    each leg is one instance with nf. Runs on copies of the extracted
    netlist showed it. With every coupling capacitor removed the run cost
    the same, and with the parallel fingers merged back into one instance
    each (96 devices, capacitors kept) it cost 1.19 times the schematic.

Attempt 1
    The J cascode-gate pass switch is one finger instead of ten
    (doc/failures/core-transmission-high-range.rst). The J rows of A and
    B have the schematic's two fingers a leg of 8 um. Their diffusion
    breaks at every other outer strip, so the legs keep the order
    1 2 3 4 4 3 2 1 and their strip positions, and the rows fill the
    height that the J rows of H already took. The PMOS cascode rows were
    tried the same way (two 12 um fingers a leg), but the held-current
    error of A then rose from 0.143% to 0.152% FS at tt on the high range,
    so they keep four fingers a leg. The core now extracts to 232
    transistors, and a doubling transient costs 1.48 to 1.55 times the
    schematic (runs of the two decks side by side, three pairs).

Fix
    The models configuration takes the extraction with each leg's finger
    stacks merged into one instance (layout/merge_fingers.py, run by
    ``make extract``). Stacks between the same two nets with the same
    devices and gates in the same order are one leg; the first is kept with
    m set to their number, its diffusion areas and perimeters averaged over
    them, and the inner nodes of the others renamed to its own, so every
    capacitor stays. The core simulates as 96 transistors and three MIM
    capacitors, and signoff matches it against the schematic before it is
    used. On commit 0b25456 at tt on the high range, one doubling transient
    took 12.2 CPU-seconds against 11.6 on the schematic, and a convert run of
    the eight test inputs 581 against 558 (``signoff sim`` with and without
    ``--schematic``, the two runs side by side).
