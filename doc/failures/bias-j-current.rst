J of the cells is set high by the PMOS turn-around
==================================================

What failed
    The currents bench, with the cells parked as in idle, gave J of H, A
    and B 1.9% (ss_cold), 3.1% (tt) and 4.9% (ff_hot) above the range
    table on both ranges, against the 1% of bias_currents. The subtractor
    was within 0.1%.

Cause
    xsp1 copies iref into the PMOS diode that feeds the vbn leg. It has no
    cascode, so its drain sits at vbp (0.59 V at tt, 0.91 V at ff_hot)
    while the reference diode xref sits near 0.2 V under xrefc. At l=8 that
    difference raises its current by 3 to 4%. The PMOS copy xpn then works
    at the source-drain voltage of vbn while its diode xpd works at its own
    Vsg, which adds -1.1% (ss_cold) to +0.6% (ff_hot). A cascode on vbnc
    would close the zero-current loop of the bias generator again, and a
    cascode with its gate on iref pushed xsp1 into triode (6 to 9 uA) in a
    scratch copy.

Attempts
    Each was run with the currents bench at tt, ss_cold and ff_hot.

    1. xsp1 under a cascode on vbnc, with a start-up device that pulls vbp
       down while iref is high and vbnc is low: 0.05% (tt), 0.85%
       (ss_cold) and 1.16% (ff_hot). The remaining error was the PMOS
       mirror at unequal source-drain voltage.
    2. A separate J mirror: one finger of the reference under a cascode,
       and xpd, xpn at l=8 without cascodes: 0.23%, 2.2% and 1.8%. A
       one-finger copy of the four-finger reference is 0.9% off at
       ss_cold, and the l=8 PMOS still moves about 2.5% a volt.
    3. A separate J mirror that copies the reference exactly: xjr is the
       same device as xref under the same cascode, and the PMOS diode xjd
       and the vbn source xpn each sit under a cascode with its gate at
       ground, so both work at the same source-drain voltage. vbp keeps its
       own uncascoded leg for the comparator, the dump holder and the vbnc
       diode, so no loop closes.

Fix
    Attempt 3 is adopted. The currents bench gives 0.005% (tt), 0.37%
    (ss_cold) and 0.72% (ff_hot), schematic. The rest is the cells
    themselves: A and B have J legs of two fingers and H and the vbn diode
    legs of four, and the two kinds differ by 0.3% at ss_cold. Their drains
    sit at the dump node and the diode's at vbn, which adds 0.4% at ff_hot.

    The new mirror first made memcell_settling worse, and it slowed the
    power-up of J. Both are in j-mirror-kicks.rst.
