# zebsi

zebsi is an 8-bit current-input cyclic (algorithmic) analog-to-digital
converter on SKY130 for the thermal and leakage monitors of a processor's power
manager. A range pin sets full scale to 10 uA at 50 kS/s or 40 uA at 200 kS/s,
from 1.62 to 1.98 V and -40 to 125 C, with no trim. Each bit doubles the
residue by sampling it twice into two cascoded second-generation current
memory cells and summing their outputs, so the gain of two does not depend on
device matching. A SystemVerilog sequencer drives the switches of the
transistor circuit through ngspice's d_cosim.

```
 iin ──►─┬─[in_h]──► nh ◄──[a_h, b_h]── A, B          comparator ──► bit
         └─[in_d]──► dump                                  ▲ ncmp
              H (loop hold cell, J = 2 FS) on nh           │
        A + B ──[a_c, b_c]──► ncmp ◄──[s_c]── subtractor (FS)
        A + B ──[a_h, b_h]──► nh   ◄──[s_h]── subtractor, when bit = 1
 iref ──► bias ──► unit-leg biases, vmid, vpark     hirange ──► 1 or 4 legs
 dump holder ──► dump at vpark (parks the input, the subtractor and idle outputs)
 clk ──► sequencer (rtl/, d_cosim) ──► drivers ──► every switch and dummy
```

The circuits are in `circuits/`, one hand-written subcircuit a file, the
sequencer in `rtl/` with its OpenROAD flow settings in `flow/`, the ngspice
testbenches in `benches/`, the converter model in `model/`, the layout script
of the core (H, A and B with their switches) in `layout/`, and the sign-off
configurations in `signoff/`. The datasheet is `doc/datasheet.rst`, the design
review table `doc/design_review.rst`, and each design failure met so far has a
note in `doc/failures/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines. `signoff/zebsi.toml` (kind models) runs every bench at the corners
of `signoff/zebsi.limits.toml` and holds each figure to its row. Every bench
that holds the core simulates the drawn core as extracted: `make extract`
takes Magic's capacitance extraction from `signoff extract` and merges each
leg's finger stacks into one instance (`layout/merge_fingers.py`, every
capacitor kept), and signoff matches that netlist against the schematic
before it uses it.
`signoff/zebsi_core.toml` (kind analog) checks the drawn core in DRC (KLayout
and Magic) and LVS (netgen), extracts its capacitance and simulates the
extracted core in its own bench. Only a final line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every row not met and every part of the
specification not built yet, each with its reason.

## Commands

On a fresh machine of the project's kind (sky130A under `PDK_ROOT`, ngspice,
Icarus Verilog, Magic, Netgen, KLayout with its Python module, and `signoff`
installed), these two commands do all the set-up they need:

| command | what it does |
|---|---|
| `make convert` | builds the sequencer, the core layout and its extracted netlist, and converts through the whole transistor circuit at the typical corner, on both ranges, the eight test inputs and the project's code rows (major transitions, decision margins, repeatability), printing each code (`code0`, ...) against ideal (`ideal0`, ...) and the converter model's INL, DNL and SNDR fitted to the block decks of the same corner |
| `make test` | builds the sequencer, the core layout and its extracted netlist, and runs the tests: the sequencer's self-checking Icarus testbench with its reset test, the d_cosim smoke deck, the tolerance case and the converter model's unit tests |

`make convert` also runs the start-up set (a 10 us supply ramp with the
clock running) and the range-change set. The convert bench is a command
bench (`benches/convert.sh`): for the eight test inputs it runs the
conversion transient, then the block decks at the same corner, fits the
converter model to them and prints the model's figures beside the
transistor codes. `make BENCH` runs one bench at the typical corner
(`CORNER=ss_cold`, `ff_hot`, `ff_hot_low_supply` or `ss_hot_low_supply`
for another), `make
flow` runs the stock OpenROAD flow on the sequencer, `make
signoff` runs both sign-off configurations, and `make plots` draws the
datasheet's curves from the run folders of the last `make signoff`
(matplotlib, installed by pip into a virtual environment under `build/`).
`make layout` writes `build/layout/zebsi_core.gds` and `make layout-png` draws
`doc/zebsi_core_layout.png` from it. Runs kept outside CI are `make
input-return` (the input source returned to ground and to the input node's
voltage), `make dummy` (a test copy without the gate-switch dummies), `make
skew` (gate-switch phases 200 ps early and late, memcell and doubling
benches), `make noise` (the noise that a memory cell holds at the end of
sampling, from `.noise`), `make ncmp-margin` (ncmp's extremes and the least Vds - Vdsat of the
stacks on ncmp at plus and minus FS and 2 FS, from the comparator bench
with eight cycles on the extracted core) and `make crossings` (each block's
shortest bench at the crossings of `tests/crossings/`, extracted core). `.ci/run`
installs what is missing, runs `make test`, then `signoff run` on each
configuration in `signoff/`.

## Results

Figures with the project's tolerances, from the whole `.ci/run` of commit
d1a0dd2 on a clean clone with an empty HOME (both sign-off configurations).
The rows follow the electrical characteristics of the datasheet
(doc/datasheet.rst, section 5). H, A and B with their switches are the
drawn core as extracted (Magic's capacitance extraction, finger stacks
merged, every capacitor kept) in every bench that holds the core: convert,
supply, memcell, doubling, comparator, memloop, settling and the convert
bench's block decks. The other blocks (bias generator, dump holder,
drivers, subtractor, comparator) are simulated from their schematics, which
is why signoff labels each figure "schematic" in its values table. Rows
marked schematic below have no core in their bench, and rows marked model
are figures of the converter model fed by that corner's block simulations.
A row not met is in `signoff/pending` with its reason. The run ended in
SIGNOFF OPEN for signoff/zebsi.toml (comparator_decision, model_inl and
model_agreement at ss_hot_low_supply on the high range, subtractor_fs with
its out_of_reach records, clamp_limit_cycle, ncmp_window and the listed
fault gate_switch_phase failed, all pending) and SIGNOFF PASS for
signoff/zebsi_core.toml. ff_hot_low_supply is the memory cell's own corner
(ff, 1.62 V, 125 C); ss_hot_low_supply is ss, 1.62 V and 125 C, where the
converter, memory, comparator and model rows run too. On the high range
there the convert bench's excursion deck finds the first cycle's 2r - FS at
-0.73 FS with ncmp's reset held, outside the range the model takes, so the
bench gives the transistor codes and no model figures.

| row | limit | figure (low / high range) |
|---|---|---|
| convert_typical, worst code error of the eight test inputs, extracted core | 2 LSB | 0 / 1 LSB (tt) |
| convert_corners, extracted core | 2 LSB | 0 / 1 LSB (tt), 1 / 0 (ss_cold), 1 / 1 (ff_hot), 0 / 2 (ss_hot_low_supply) |
| convert_thresholds, convert_decision_margin, convert_repeat (own rows, tt), extracted core | 1, 2, 1 LSB | thresholds 0 / 1 LSB, decision margin 0 / 0 LSB, repeat spread 1 / 1 LSB |
| supply_midscale, mid-scale code between 1.62 and 1.98 V, extracted core | 1 LSB | 0 / 1 LSB (tt), 0 / 0 (ss_cold), 0 / 1 (ff_hot), 0 / 1 (ss_hot_low_supply) |
| power_high, extracted core | 1.0 mW | 0.952 mW (tt); the low range draws 0.662 mW at tt |
| dump_hold (own row, tt), extracted core | 50 mV | 24.2 / 21.5 mV |
| startup (own row, tt), conversions after a 10 us supply ramp, extracted core | 2 | 1 / 2 |
| range_change_up, range_change_down (own rows, tt), extracted core | 2, 2 | 1 and 1 conversion |
| memcell_transmission, extracted core | 0.15% FS | 0.038 / 0.045% (tt), 0.035 / 0.052% (ss_cold), 0.071 / 0.074% (ff_hot), 0.060 / 0.061% (ff_hot_low_supply), 0.053 / 0.126% (ss_hot_low_supply) |
| core_transmission, extracted core driven by bench phases (own row, signoff/zebsi_core.toml) | 0.15% FS | met, 0.147% worst (ss_cold, high range) |
| memcell_settling, one sampling clock against eight (own row), extracted core | 0.01% FS | 0.0013% (tt), 0.0028% (ss_cold), 0.0018% (ff_hot), 0.0006% (ff_hot_low_supply), 0.0088% (ss_hot_low_supply), high range |
| memcell_loop_stability, worse of H on nh and A, extracted core | 45 degrees | 56.4 degrees worst (ss_hot_low_supply, high range); 66.1 or more at the other corners, 86.1 or more on the low range |
| doubling_error, 10 mismatch samples, extracted core | 0.25% FS | 0.072 / 0.084% (tt), 0.076 / 0.080% (ss_cold), 0.150 / 0.167% (ff_hot), 0.083 / 0.102% (ff_hot_low_supply), 0.059 / 0.135% (ss_hot_low_supply) |
| comparator_decision, 10 mismatch samples, extracted core | 0 | on the low range 1 wrong decision at tt, 3 at ff_hot and 1 at ss_hot_low_supply, on the high range 1 at ff_hot, in 80 runs; missed, pending |
| comparator_time_high, from reset release, extracted core | 40 ns | 35.6 (tt), 36.9 (ss_cold), 35.2 (ff_hot), 35.9 ns (ss_hot_low_supply), worst of 10 samples |
| comparator_time_low, from reset release, extracted core | 150 ns | 130.0 (tt), 130.5 (ss_cold), 129.7 (ff_hot), 130.2 ns (ss_hot_low_supply), worst of 10 samples |
| ncmp_window (own row), least Vds - Vdsat on ncmp at plus and minus FS and 2 FS, extracted core | 50 mV | -217 / -209 mV (tt), +31 / -154 (ss_cold), -273 / -276 (ff_hot); missed, pending |
| clamp_phase_margin (own row), schematic | 45 degrees | 73.8 degrees worst (tt, high range) |
| clamp_limit_cycle (own row), ripple of ncmp before the strobe, schematic | 10 mV | 92.6 / 52.5 mV (tt), 226.5 / 61.7 (ss_cold), 5.4 / 20.6 (ff_hot), 20.4 / 17.0 (ff_hot_low_supply), 38.4 / 23.2 (ss_hot_low_supply); missed, pending |
| dump_step (own row), schematic | 50 mV | 44.6 mV worst (ff_hot_low_supply, low range) |
| memcell_switch_overdrive (own row), memory cell schematic | 150 mV | 274.0 mV (tt), 328.5 mV (ss_cold), 458.9 mV (ff_hot), 237.7 mV (ff_hot_low_supply), 162.7 mV (ss_hot_low_supply) |
| bias_currents (own row), schematic | 1% | 0.011% (tt), 0.36% (ss_cold), 0.71% (ff_hot), 0.57% (ff_hot_low_supply), 0.58% (ss_hot_low_supply) |
| subtractor_fs, 10 mismatch samples (own row, tt), schematic | 0.3% FS | 0.79 / 0.54%; out of reach after three attempts, pending |
| model_inl, model | 1 LSB | 0.04 / 0.10 LSB (tt), 0.06 / 0.13 (ss_cold), 0.09 / 0.43 (ff_hot), 0.09 on the low range at ss_hot_low_supply; the model is not made on the high range there (pending) |
| model_agreement, model against the transistor codes of the test inputs | 1 LSB | 0 / 1 LSB (tt), 1 / 0 (ss_cold), 0 / 0 (ff_hot), 0 on the low range at ss_hot_low_supply; not made on the high range there (pending) |
| model_dnl (stretch), model | 0.5 LSB | 0.08 / 0.13 LSB (tt), 0.08 / 0.14 (ss_cold), 0.06 / 0.39 (ff_hot), 0.13 on the low range at ss_hot_low_supply; on the high range the model's DNL is lower than the transistor circuit's at code 128, so the row is not shown met there |
| model_sndr (stretch), model with noise estimated from .noise | 46 dB | 40.4 / 38.6 dB (tt), 40.5 / 39.0 (ss_cold), 40.6 / 38.5 (ff_hot), 41.0 on the low range at ss_hot_low_supply, an estimate; missed |
| model_comparator_offset (own row, tt, low range), model | 0.3 LSB | 0.0625 LSB |
| sequencer_bench, sequencer_reset | 0, 0 | 0 failures, 0 unknown outputs |
| sequencer_routed, sequencer_slack_slow, sequencer_slack_fast, stock OpenROAD flow on sky130hd | 0, 0 ns, 0 ns | 0 violations, 0.523 ns (slow), 0.209 ns (fast) |
| drawn core: DRC (KLayout, Magic), LVS (netgen) | clean, match | 0 errors, match |

The planted faults of the same run: dump_range_leg (circuit) failed
dump_step, comparator_reference_cap (circuit, a model figure) failed
model_comparator_offset, sequencer_range_every_clock (logic) failed
sequencer_bench, and dummy_gate_phase (layout) failed the core's LVS.
gate_switch_phase is a listed miss (signoff/pending).

The codes of the eight test inputs, input against code, from the same run
(extracted core):

| input (LSB) | 2.5 | 37.5 | 73.5 | 109.5 | 146.5 | 182.5 | 218.5 | 253.5 |
|---|---|---|---|---|---|---|---|---|
| tt, low range | 2 | 37 | 73 | 109 | 146 | 182 | 218 | 253 |
| tt, high range | 3 | 37 | 73 | 109 | 146 | 182 | 218 | 253 |
| ss_cold, low range | 2 | 37 | 73 | 109 | 147 | 182 | 218 | 253 |
| ss_cold, high range | 2 | 37 | 73 | 109 | 146 | 182 | 218 | 253 |
| ff_hot, low range | 2 | 37 | 73 | 109 | 146 | 181 | 217 | 252 |
| ff_hot, high range | 3 | 37 | 73 | 109 | 146 | 182 | 218 | 253 |
| ss_hot_low_supply, low range | 2 | 37 | 73 | 109 | 146 | 182 | 218 | 253 |
| ss_hot_low_supply, high range | 4 | 38 | 73 | 109 | 146 | 182 | 218 | 253 |

## Simulation time

One ngspice thread a run. The table gives the runs and times of each bench
in the whole `.ci/run` of commit d1a0dd2 on a clean clone with an empty
HOME, on 8 cores. Each run's wall time is taken from its own folder's file
times; with one thread a run, the summed wall of a bench's runs is its CPU
time, near enough.

That run took 31.2 minutes of wall time (1869 s) and 214.8 CPU-minutes
(12,733 s user, 156 s system) with 136 whole-converter conversions,
against the 30 minutes, 120 CPU-minutes and 120 conversions aimed at, so
all three are missed (pending run_budget). The corner ss_hot_low_supply
added 20 conversions (16 test inputs and 4 in the supply bench), 20
comparator runs and a run of each block bench. The build and `make test`
took about a minute, `signoff run signoff/zebsi_core.toml` under half a
minute, and the rest was `signoff run signoff/zebsi.toml`.

| bench | runs | whole-converter conversions | summed wall of its runs | CPU-seconds a conversion | longest run |
|---|---|---|---|---|---|
| convert (test inputs, block decks and model at four corners; code rows, start-up and range change at tt; both ranges; one short block-deck run) | 18 | 120 | 124.8 min | 62, block decks included | 9.5 min |
| comparator (10 mismatch samples at four corners, and the ncmp window without mismatch at three) | 86 | 0 | 45.9 min | - | 1.0 min |
| doubling (10 mismatch samples, five corners) | 100 | 0 | 16.2 min | - | 0.2 min |
| supply (one conversion at each supply) | 8 | 16 | 15.0 min | 56 | 2.2 min |
| settling | 5 | 0 | 4.1 min | - | 0.8 min |
| sequencer_flow (stock OpenROAD flow, two threads) | 1 | 0 | 1.8 min | - | 1.8 min |
| memcell | 10 | 0 | 1.7 min | - | 0.2 min |
| clamp, memloop, headroom, subtractor, currents, dump, sequencer | 71 | 0 | 2.3 min | - | 0.1 min |
| whole `.ci/run` | 299 | 136 | 31.2 min wall, 214.8 CPU-minutes | 95, the whole run's CPU time over its conversions | 9.5 min |

The whole run holds 136 whole-converter conversions: 64 test-input
conversions at the four corners, which also feed the model, 40 in the code
rows, 16 in the start-up and range-change sets and 16 in the supply bench.
An eight-conversion run took 6 to 9.5 minutes with all eight cores busy.
The settling
bench runs at reltol 1e-5, which its 0.01% FS limit needs, and costs 4.4
CPU-minutes. One high-range
mid-scale conversion at tt costs 0.50 to 0.53 times the CPU time of commit
ad18fdd's, in three pairs of copies run side by side on one machine
(doc/failures/steering-driver-cost.rst); with the old drivers and only the
160-clock wait removed the ratio was 0.74 (two pairs, the same way).

reltol 1e-3 in place of 1e-4 (commit 8f184ad) brought one high-range
conversion to 0.31 times the CPU time of commit ad18fdd's (three pairs)
and the whole `.ci/run` of commit e86a332 to 20.1 minutes and 116.0
CPU-minutes with 116 conversions. That run failed, because slow latch
decisions were resolved differently (doc/failures/ci-run-cost.rst), so the
setting was set back and the CPU budget stays missed.
