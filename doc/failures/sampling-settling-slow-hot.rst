One-clock sampling does not settle at ss, 125 C and 1.62 V
==========================================================

What failed
    With the lock's corner ss_hot_low_supply (ss, 1.62 V, 125 C, resistance
    and capacitance high), signoff sim of commit acdaa1d (extracted core)
    gave, on the high range: codes 0, 39, 80, 109, 150, 182, 216 and 244 for
    the eight test inputs (9 LSB off; the convert bench's block decks then
    stopped with the first cycle's 2r - FS at -0.70 FS), a doubling error of
    1.43% FS with 8 of 10 samples above 0.25%, a settling change of 0.82% FS
    between one and eight sampling clocks, 0.68% FS in the memcell bench and
    36.0 degrees in the sampling loop. The low range converted exactly. The
    gate switch kept 150.07 mV of overdrive there, the least of any corner.

Cause
    Three causes, found in that order.

    1. Gate switch on-resistance. At this corner both halves of the gate
       switch are weak at the held-gate level (about 0.7 to 0.8 V). The
       switch's resistance into the drain node's capacitance is the sampling
       loop's second pole, so the loop rang (36 degrees) and its envelope
       had not decayed by the end of the 62.5 ns clock. In scratch copies,
       two and three times the finger width gave 53 and 62 degrees and a
       settling change of 0.070% and 0.038% FS.

    2. Steering drop. With the wider switch the memcell bench still gave
       0.20% FS, the same after eight clocks, so that part is static. While
       A delivered 1.25 FS through its two-finger steering switch to ncmp,
       its node stood 0.30 V above its sampling level (a 0.26 V drop at
       50 uA). The cascode moved A's memory drain by 1.5 mV, which the
       memory device's gate-drain capacitance put on the held gate as
       36 uV, 0.18% FS. Four fingers on A's and B's switches into ncmp left
       0.043% FS there.

    3. Bias-line recovery. The rest of the settling change came from the
       cascode gate lines, kicked by each drain step: 1 uF on vbnc or on vbn
       in a scratch copy took it from 0.029% to 0.004% FS, and twice the
       current in the vbnc diode to 0.005%. Capacitance on vbpc made it
       worse (0.041% to 0.091% FS with 2 to 20 pF).

    The settling bench itself could not resolve its 0.01% FS limit with the
    sign-off's reltol of 1e-4, which allows 4 nA on a 40 uA current: the
    same deck gave 0.027% FS under signoff and 0.005% FS with the time step
    halved, at ss_cold. With reltol 1e-5 in the deck it gives 0.0017% and
    0.0014% FS at the two time steps.

Fix
    - Gate switch fingers 1.16 um (two a device) and each dummy one finger
      of 1.16 um, against 0.42 um. 1.05 um fingers left 0.014% FS of
      settling change at this corner, and 1.26 um took the core bench,
      whose gate phases switch with their complements at once, to 0.17% FS
      at ss_cold against its 0.15%. A dummy sized for that bench (1.38 um
      NMOS) took the memcell bench with its drivers to 0.24% FS and the
      doubling error to 0.38% FS, so the dummies stay identical fingers.
    - A's and B's steering switches to nh, and the PMOS halves of their
      switches to ncmp, four fingers of 0.84 um. Four fingers on the NMOS
      halves to ncmp as well made 17 of 80 comparator runs decide wrong
      (7 at tt) against 1 at tt with two.
    - The vbnc diode at eight unit currents (xnc w=16 nf=8, xpnc w=128
      nf=16), 40 uA more supply current.
    - reltol 1e-5 in benches/settling.sp.

    The whole .ci/run of commit 048df15 (extracted core) then gave at
    ss_hot_low_supply: the eight test inputs within 2 LSB on the high range
    (2.5 LSB converts to 4) and exact on the low range, a doubling error of
    0.135% FS worst of 10 samples, a settling change of 0.0088% FS, 0.126%
    FS in the memcell bench, 56.4 degrees and 162.7 mV of switch overdrive;
    the core bench gave 0.147% FS at ss_cold. The doubling error at ff_hot
    rose from 0.101% to 0.167% FS with the wider switch.

Left open
    On the high range at this corner the convert bench's excursion deck
    reads the first cycle's 2r - FS as -0.73 FS with ncmp's reset held,
    because ncmp falls to 0.26 V (ncmp_window), so the model is not made
    there and model_inl and model_agreement are pending. The convert bench
    keeps the transistor codes in that case and prints no model figures.
