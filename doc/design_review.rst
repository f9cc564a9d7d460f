Design review
=============

The plan of the converter was reviewed before design work began, and a second
reading of the plan and specification added cases C1 to C5. Each finding is
listed with its failing case, its severity, the fix taken into the design and
the test or run that covers it. The state is that of the current sources.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - NMOS memory gate near 1.0 V at ss, 1.62 V leaves no switch overdrive
     - high
     - PMOS memory device, complementary gate switch with a dummy on each device
     - memcell bench at ss_cold and ff_hot printing each switch's overdrive
     - design done, overdrive print not built (pending review_r1_overdrive)
   * - R2
     - per-transfer budget of 0.15% puts the doubled residue at 0.30%
     - high
     - 0.10% per transfer; doubling bench measures A + B against twice H's current
     - doubling bench, 10 mismatch samples, three corners
     - met at every corner: 0.16% (tt), 0.19% (ss_cold), 0.12% (ff_hot), worst of 10 samples (signoff sim doubling at each corner)
   * - R3
     - injection and noise budgeted on 0.3 to 1 pF, low range only
     - high
     - range legs of equal current density, about 2 pF held, cascoded cells
     - memcell at ff_hot and ss_cold on both ranges with and without dummies
     - a scratch copy of the memcell bench without dummies gave +0.44% FS against -0.29% with them (high range, tt, first memory device); bench not built (pending review_r3_dummy)
   * - R4
     - A's open output dumps 20 to 50 fC on ncmp at reset release
     - high
     - idle outputs park on the dump node; A, B and subtractor join ncmp under reset
     - convert with inputs 63.875, 64.125, 127.75, 128.25 LSB (row convert_thresholds)
     - 2 LSB at 192.125 LSB on the low range, 1 LSB on the high range, tt (whole .ci/run of commit 41a7f10); row 1 LSB, pending convert_thresholds
   * - R5
     - B never left H's node, so ncmp saw 2r - r - FS
     - high
     - nine-clock bit cycle, B leaves H's node in clock 5
     - sequencer testbench checks that nh and ncmp are never joined; convert at k = 146 and 253
     - sequencer bench met; convert runs
   * - R6
     - H's gate opened as A and B left, in one clock
     - medium
     - H's gate opens in clock 9, in-clock orderings are fixed driver delays of at least 2 ns
     - driver timing run at ff_hot (2.4 ns); memcell and doubling with 200 ps skew
     - skew runs not built (pending review_r6_skew)
   * - R7
     - range factor applied twice gives 160 uA J and subtractor
     - high
     - each path scaled once by unit legs; bias voltages equal on both ranges
     - operating-point bench of zebsi_analog at every corner
     - subtractor at 10.002 and 40.004 uA in a scratch operating-point run; bench not built (pending review_r7_currents)
   * - R8
     - one J for every cell leaves A at 98 nA near full scale
     - high
     - jlegs parameter on kit devices: 2 FS for H, 1 FS for A and B
     - memcell for H and A over -0.25 to 1.25 FS
     - H within 0.06% FS over -0.25 to 1.25 FS at tt; ss_cold not met (pending memcell_transmission)
   * - R9
     - undriven dump node returns 20 fC to ncmp
     - high
     - zebsi_dump, a shunt regulator holding dump at vmid
     - dump bench (row dump_step) and convert's dump excursion (row dump_hold)
     - dump_step met at tt, ss_cold and ff_hot; dump_hold missed at 85 to 135 mV (pending)
   * - R10
     - half-size dummy below the smallest model bin
     - medium
     - switch of two unit fingers, dummy of one identical finger
     - memcell bench runs at every corner
     - runs at every corner; memcell_transmission met at tt and ff_hot, missed at ss_cold (pending)
   * - R11
     - CI time was not estimated
     - medium
     - tolerances from the tolerance case, measured nodes saved, minutes on long decks
     - whole signoff run in CI with wall time in the README
     - recorded in the README
   * - R12
     - switch pole left out of the sampling loop's stability
     - high
     - switch, hold and drain capacitance sized together
     - memloop at both ends of the signal range, both ranges, every corner
     - memloop met at every corner (65 degrees at tt, 54 to 68 at the corners, high range); 16 MHz one-clock case not built (pending review_r12_sampling)
   * - C1
     - eight test inputs at least 37 LSB from any threshold hide a 15 LSB decision shift
     - high
     - inputs 2.5 LSB either side of the first two thresholds
     - convert with inputs = 2 (row convert_decision_margin)
     - met: codes within 1 LSB at tt on both ranges (whole .ci/run of commit 41a7f10)
   * - C2
     - subtractor mismatch sets the gain with no budget or row
     - high
     - subtractor and its reference diode are 256 um^2 devices at equal drain voltage; no budget line written yet
     - mismatch bench of bias plus subtractor on both ranges
     - not built (pending case2_subtractor_mismatch)
   * - C3
     - A and B start from an off state after power-up or a negative input
     - medium
     - gate switches of A and B are closed while parked in reset, idle and sampling
     - convert case starting from an off state
     - sequencer does it; case not built (pending case3_off_state)
   * - C4
     - clock 5 puts up to FS into vcm
     - high
     - ncmp and a matched reference node reset to the dump node, which carries the current; no vcm line
     - comparator bench precedes each 0.5 LSB decision with a full-scale one of the other sign
     - met at tt, ss and ff without mismatch
   * - C5
     - ncmp capacitance undefined, so the comparator's offset in LSB is unknown
     - high
     - ncmp carries 8 pF of its own, so the cells' outputs add under 5%
     - comparator bench with the real outputs of A, B and the subtractor
     - stand-in capacitor only (pending case5_ncmp_load)
