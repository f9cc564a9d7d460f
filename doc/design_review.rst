Design review
=============

The plan of the converter was reviewed before design work began, a second
reading of the plan and specification added cases C1 to C5, and a review of
the first converter as built added R13 to R20, and a review of the built
converter added R21 to R26 (R24, the noise estimate, is not yet taken
up). I18 is a fault filed later, as an issue. Each finding is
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
     - headroom bench (row memcell_switch_overdrive) at every corner, 0.75 and 2.25 FS carried, both ranges
     - met with the low-threshold NMOS gate switch: the headroom bench gives 293.4 mV at tt, 324.6 mV at ss_cold and 488.7 mV at ff_hot against 150 mV, with at least 90.7 mV of Vds - Vdsat in every stack device (memory cell schematic, whole .ci/run of commit 6dbdef5)
   * - R2
     - per-transfer budget of 0.15% puts the doubled residue at 0.30%
     - high
     - 0.10% per transfer; doubling bench measures A + B against twice H's current
     - doubling bench, 10 mismatch samples, three corners (row doubling_error)
     - met at every corner on the extracted core: 0.194% (tt), 0.136% (ss_cold), 0.154% (ff_hot), worst of 10 samples on the high range (whole .ci/run of commit 6dbdef5)
   * - R3
     - injection and noise budgeted on 0.3 to 1 pF, low range only
     - high
     - range legs of equal current density, about 2 pF held, cascoded cells
     - memcell at ff_hot and ss_cold on both ranges with and without dummies; .noise of the cell
     - worst held-current error without the dummies 0.45% FS against 0.078% with them at ss_cold, and 0.093% against 0.127% at ff_hot, high range, schematic (make dummy); .noise of the cell while it samples half of FS (make noise, schematic, bias generator included): H holds 0.63 LSB rms of noise above 1 MHz on the low range and 0.91 LSB on the high range at tt (0.62 and 0.84 at ss_cold, 0.64 and 0.92 at ff_hot), A and B 0.25 and 0.38 LSB; the converter model takes these estimates from .noise of the cell at its own corner and gives an SNDR estimate of 38.3 to 40.5 dB against the stretch row's 46 dB (signoff sim of the model bench, doc/model.rst; pending model_sndr)
   * - R4
     - A's open output dumps 20 to 50 fC on ncmp at reset release
     - high
     - idle outputs park on the dump node; A, B and subtractor join ncmp under reset
     - convert with inputs 63.875, 64.125, 127.75, 128.25 LSB (row convert_thresholds); comparator bench driven from the core
     - comparator bench from the core met on the high range; convert_thresholds in the convert row of the same run
   * - R5
     - B never left H's node, so ncmp saw 2r - r - FS
     - high
     - nine-clock bit cycle, B leaves H's node in clock 5
     - sequencer testbench checks that nh and ncmp are never joined; convert at k = 146 and 253
     - sequencer bench met, with the start, range_request, busy and held-code ports in its reference model; convert_typical and convert_corners run both inputs
   * - R6
     - H's gate opened as A and B left, in one clock
     - medium
     - H's gate opens in clock 9, in-clock orderings are fixed driver delays of at least 2 ns
     - memcell and doubling with the gate phases 200 ps early and late (make skew)
     - memcell: the worst held-current error moves by at most 0.0006% FS with the gate phases 200 ps early or late, at ss_cold and ff_hot on both ranges, schematic (make skew); doubling: the worst error moves by at most 0.0093% FS (ss_cold, high range, one of 2 mismatch samples), schematic (make skew)
   * - R7
     - range factor applied twice gives 160 uA J and subtractor
     - high
     - each path scaled once by unit legs; bias voltages equal on both ranges
     - currents bench at every corner (row bias_currents)
     - J of the cells within 0.005% (tt), 0.37% (ss_cold) and 0.72% (ff_hot) of the table with the separate J mirror, subtractor within 0.09% (signoff sim of the currents bench, schematic)
   * - R8
     - one J for every cell leaves A at 98 nA near full scale
     - high
     - jlegs parameter on kit devices: 2 FS for H, 1 FS for A and B
     - memcell for H and A over -0.25 to 1.25 FS
     - H and A within 0.139% FS over -0.25 to 1.25 FS at every corner, extracted core (whole .ci/run of commit 6dbdef5)
   * - R9
     - undriven dump node returns 20 fC to ncmp
     - high
     - zebsi_dump, a shunt regulator holding the dump node at its level
     - dump bench (row dump_step) and convert's dump excursion (row dump_hold)
     - dump_step met at every corner, 34.3 mV worst (ss_cold, low range, schematic); dump_hold met, 18.6 mV low range and 22.3 mV high range at tt, extracted core (whole .ci/run of commit 6dbdef5), after three attempts on the dump node's charge sharing (doc/failures/dump-charge-sharing.rst)
   * - R10
     - half-size dummy below the smallest model bin
     - medium
     - switch of two unit fingers, dummy of one identical finger
     - memcell bench runs at every corner; the drawn core matches in LVS
     - runs at every corner; LVS of zebsi_core matches (signoff run signoff/zebsi_core.toml)
   * - R11
     - CI time was not estimated
     - medium
     - tolerances from the tolerance case, measured nodes saved, minutes on long decks
     - whole signoff run in CI with wall time in the README
     - recorded in the README for the whole .ci/run of commit 990bae9; see R17
   * - R12
     - switch pole left out of the sampling loop's stability
     - high
     - switch, hold and drain capacitance sized together (rule corrected by R16)
     - memloop at both ends of the signal range, both ranges, every corner
     - memloop met at every corner: 63.2 degrees worst (tt, high range), extracted core (whole .ci/run of commit 6dbdef5)
   * - R13
     - comparator time rows measured from the strobe, so they timed the latch alone
     - high
     - rows count from reset release to the full-swing bit; half a clock of integration, strobe on the falling edge of clock 6
     - comparator bench printing resolve_ns from reset release, both ranges, every corner, 10 samples
     - met: resolve_ns 130.1 ns (low range) and 36.6 ns (high range) worst of 10 samples at the three corners, both at ss_cold, extracted core (whole .ci/run of commit 6dbdef5)
   * - R14
     - the 8 pF integrating node leaves 0.6 mV for 0.5 LSB and kicks the dump node
     - high
     - ncmp carries the outputs of A, B and the subtractor and small comparator parts only (175 fF low, 198 fF high range, AC at tt), clamp made sharp by gain
     - comparator bench driven from the core; dump_hold; supply_midscale
     - ncmp carries 0.25 to 0.38 pF from a known charge at tt and ff_hot, and 0.34 to 0.62 pF at ss_cold, on the extracted core (see C5); dump_hold met, 18.6 and 22.3 mV; supply_midscale met, 1 LSB worst (whole .ci/run of commit 6dbdef5)
   * - R15
     - no clamp room below vmid at ss_cold
     - high
     - ncmp and the dump node parked at vpark, set by a replica of the switches and stacks on ncmp (0.49 V ss_cold, 0.63 V tt, 0.79 V ff_hot)
     - comparator bench from the core at every corner, ncmp extremes and stack margins at plus and minus FS and 2 FS
     - comparator_decision: no wrong decision in 10 samples at any corner on either range, extracted core; ncmp stays within 0.07 to 1.22 V (whole .ci/run of commit 6dbdef5); the stacks on ncmp leave saturation after a full-scale step at ff_hot, -232 to -276 mV of Vds - Vdsat (make ncmp-margin, schematic core; pending review_r15_margins)
   * - R16
     - the sampling-loop rule of R12 had hold and drain capacitance swapped
     - medium
     - second pole near 1/(Ron Cd); no added drain capacitance
     - memloop at both ends of the signal range; settling bench, one sampling clock against eight at 16 MHz (row memcell_settling)
     - memloop met; memcell_settling 0.0016% at tt, 0.0030% at ss_cold and 0.0024% at ff_hot, extracted core (whole .ci/run of commit 6dbdef5)
   * - R17
     - the run cost does not fit
     - high
     - step argument and largest step a fiftieth of each deck's clock; breakpoints only before the edges; chgtol 1e-14 (the tolerance case still reads the planted step within 0.001% FS of its reference); code rows at tt in three transients a range of at most eight conversions, because one transient of twenty was the last run to finish
     - per-bench table of runs, wall and CPU minutes in the README from a whole run; tolerance case with the benches' step settings
     - missed: the whole .ci/run of commit 990bae9 took 35.4 minutes and 245.9 CPU-minutes against 30 and 150, with the per-bench table in the README; it holds 164 whole-converter conversions at about 70 CPU-seconds each with all eight cores busy, 48 of them the model bench's repeat of the test inputs; the run of commit 6dbdef5, with 100 conversions, took 45.3 minutes and 314.2 CPU-minutes at 157 to 171 CPU-seconds a conversion, the same time points at about twice the CPU time a point (doc/failures/ci-run-cost.rst, third look; pending run_budget); the tolerance case passes with the benches' step settings (make test)
   * - R18
     - input source resistance returned to ground
     - medium
     - 20 Mohm returned to 0.76 V, the input node's voltage at tt
     - convert at tt and ff_hot, low range, both returns (make input-return)
     - worst code error 1 LSB to ground and 0 LSB to 0.76 V at tt, 2 and 1 LSB at ff_hot (make input-return, first comparator); the input node sits at 752 mV (tt), 1107 mV (ff_hot) and 453 mV (ss_cold, high range)
   * - R19
     - a conversion depends on the one before, and tt or ff at 1.62 V was never run
     - high
     - R14 and R15; repeatability row; crossings at 1.62 V
     - row convert_repeat at tt on both ranges; supply_midscale; the crossings
     - convert_repeat met, spread 1 LSB on both ranges; supply_midscale met (1 LSB worst); convert_corners met at every corner on both ranges, 1 LSB worst, extracted core (whole .ci/run of commit 6dbdef5); the crossings were run once (doc/crossings.rst), where the memory cell misses at ff, 125 C and 1.62 V on the high range, 0.229% FS (pending crossing_memcell_ff_low_supply)
   * - R20
     - port lists could not build the range scaling
     - low
     - zebsi_dump takes the range levels; zebsi_memcell takes vbn for J
     - currents bench prints the holder's standing current on both ranges
     - holder standing current 27 uA (low) and 80 uA (high) at tt in the dump bench; 17.5 and 69.6 uA in the currents bench, under the 2 FS of the range table
   * - R21
     - ncmp leaves the window of the stacks on it, and the returned residue's error is missing from the model
     - high
     - model excursion term in both signs, fitted at each corner from benches/model_excursion.sp, a block deck of the convert bench; comparator bench measures the window on the extracted core from copies of A's and B's legs on labelled core nets
     - comparator bench, eight cycles, every corner (row ncmp_window); model tests of the term in both signs; model_agreement
     - missed: least Vds - Vdsat -273 mV (ff_hot), -217 mV (tt), -153 mV (ss_cold, high range) against 50 mV (whole .ci/run of commit bc130ee, extracted core; pending ncmp_window); a follower clamp held 78 to 109 mV but missed comparator_decision and is not adopted; the model's excursion term puts the 2.5 LSB high-range input at 3 at ff_hot, and model_agreement is met at every corner (1 LSB at tt and ss_cold on the high range)
   * - R22
     - the memory cell's worst corner is outside the sign-off
     - high
     - low-threshold NMOS in the steering switches a_h, a_c, b_h and b_c, whose drop at 1.62 V and 125 C cost 0.2% FS; vbpc diode at four unit currents with no capacitor on the line, for one-clock settling there
     - memcell, doubling and memloop at ff_hot_low_supply in the sign-off; settling there too; crossings rerun (doc/crossings.rst)
     - met at ff_hot_low_supply on the extracted core: memcell_transmission 0.101% FS, doubling_error 0.114% FS, memcell_loop_stability 50.6 degrees, memcell_settling 0.0057% FS (whole .ci/run of commit bc130ee); the crossings on the extracted core miss only subtractor_fs
   * - R23
     - H's sampling loop is never benched
     - medium
     - memloop benches H on nh with A, B holding on the node and the subtractor sinking FS, held gates given their operating point through 1 Mohm to vmid
     - memloop, worse of H and A, both ends of the signal range, both ranges, every corner (row memcell_loop_stability)
     - met: 47.7 degrees worst (tt, high range, H), 84.3 or more on the low range (whole .ci/run of commit bc130ee); A alone keeps 63.2 degrees there
   * - R25
     - the sign-off does not land on a slower machine
     - high
     - model rows from the convert bench, so the test inputs run once; range pin following range_request in reset and subtractor range legs steered at their drains, so no 160-clock wait; steering driver of six devices; breakpoints 40 ps before each edge and steps a 25th of the clock
     - README run table of a whole run; one high-range conversion timed side by side against commit ad18fdd
     - the whole .ci/run of commit bc130ee took 24.6 minutes and 158.8 CPU-minutes with 116 whole-converter conversions: wall time and conversions met, CPU time missed against 120 CPU-minutes (pending run_budget); one high-range conversion at tt costs 0.50 to 0.53 of commit ad18fdd's (doc/failures/steering-driver-cost.rst); reltol 1e-3 brought the run to 20.1 minutes and 116.0 CPU-minutes and a conversion to 0.31 of ad18fdd's, but failed the convert bench at ss_cold, comparator_time_low and the reference-cap fault and was set back (doc/failures/ci-run-cost.rst)
   * - R26
     - the clamp is a feedback amplifier whose stability is never shown, and it is known to oscillate
     - high
     - clamp bench: loop gain from ncmp's admittance at eight currents across both knees, and the ripple of ncmp before the strobe
     - clamp bench at every corner, both ranges (rows clamp_phase_margin and clamp_limit_cycle)
     - phase margin met, 73.8 degrees worst; limit cycle missed, up to 226.6 mV of ripple at ss_cold on the low range, so the sink flag stays (whole .ci/run of commit bc130ee; pending clamp_limit_cycle); the follower clamp had no cycle (2.2 mV) but missed comparator_decision
   * - I18
     - high range misconverts at ss, 125 C, 1.62 V: sampling unsettled
     - high
     - wider gate switch, four-finger A and B steering, stiffer vbnc
     - convert, memory and settling rows at ss_hot_low_supply
     - met; model rows there not made (pending)
   * - C1
     - eight test inputs at least 37 LSB from any threshold hide a 15 LSB decision shift
     - high
     - inputs 2.5 LSB either side of the first two thresholds
     - convert with inputs = 3 (row convert_decision_margin)
     - convert_decision_margin in the convert row of the same run
   * - C2
     - subtractor mismatch sets the gain with no budget or row
     - high
     - budget of 0.3% FS at 3 sigma from iref to the subtractor output
     - subtractor bench of bias generator and subtractor, 10 samples, both ranges (row subtractor_fs)
     - up to 0.85% FS with 10 samples (row 0.3); one sigma 0.24 to 0.42% FS; three attempts recorded, none adopted (pending subtractor_fs)
   * - C3
     - A and B start from an off state after power-up or a negative input
     - medium
     - gate switches of A and B closed in reset, so the cells leave it at a defined gate; while parked on the dump node they hold, as sources
     - mid-scale after -5 LSB in row convert_repeat; power-up case (row startup, a 10 us supply ramp from 0 V with the clock running)
     - -5 LSB before mid-scale in convert_repeat; A and B now keep their gates open while parked (closed only in their own sampling clock and in reset), and closing them in the first idle clock was tried and not adopted (doc/failures/dump-charge-sharing.rst); power-up: the first conversion that opens after the ramp is right on the low range (146 for 146.5 LSB) and the second on the high range (139, then 145 and 146), row startup met at tt (signoff sim of the convert bench, inputs 5)
   * - C4
     - clock 5 puts up to FS into vcm
     - high
     - ncmp and a matched reference node reset to the dump node, which carries the current; no vcm line
     - comparator bench precedes each 0.5 LSB decision with a full-scale one of the other sign
     - in the comparator bench from the core; see R13
   * - C5
     - ncmp capacitance undefined, so the comparator's offset in LSB is unknown
     - high
     - ncmp at most 0.5 pF in all
     - comparator bench with the real outputs of A, B and the subtractor, ncmp capacitance from a known charge
     - met at tt and ff_hot on the extracted core: ncmp 0.25 to 0.38 pF from a known charge; missed at ss_cold on the high range, 0.35 to 0.62 pF, 8 of 10 samples above 0.5 pF, where the figure, charge over the ncmp - nref ramp, also takes in the output conductance of stacks near the edge of saturation (comparator bench, whole .ci/run of commit 6dbdef5); the schematic core reads 0.36 and 0.37 pF there, so the drawn devices on ncmp add it (doc/failures/ncmp-capacitance-extracted.rst; pending review_c5_ncmp_cap)
