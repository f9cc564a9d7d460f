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
(`CORNER=ss_cold`, `ff_hot` or `ff_hot_low_supply` for another), `make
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
sampling, from `.noise`), `make ncmp-margin` (the least Vds - Vdsat of the
stacks on ncmp at plus and minus FS and 2 FS, on a test copy of the
comparator bench that probes the schematic core's devices) and `make
crossings` (each block's shortest bench at the crossings of
`tests/crossings/`, schematic core). `.ci/run`
installs what is missing, runs `make test`, then `signoff run` on each
configuration in `signoff/`.

## Results

Figures with the project's tolerances, from the whole `.ci/run` of commit
990bae9 on a clean clone with an empty HOME (both sign-off configurations).
The rows follow the electrical characteristics of the datasheet
(doc/datasheet.rst, section 5). H, A and B with their switches are the
drawn core as extracted (Magic's capacitance extraction, finger stacks
merged, every capacitor kept) in every bench that holds the core: convert,
supply, memcell, doubling, comparator, memloop, settling and model. The
other blocks (bias generator, dump holder, drivers, subtractor, comparator)
are simulated from their schematics, which is why signoff labels each
figure "schematic" in its values table. Rows marked schematic below have no
core in their bench, and rows marked model are figures of the converter
model fed by that corner's block simulations. A row not met is in
`signoff/pending` with its reason. The run ended in SIGNOFF OPEN for
signoff/zebsi.toml (only subtractor_fs and the listed fault
gate_switch_phase failed, both pending) and SIGNOFF PASS for
signoff/zebsi_core.toml.

| row | limit | figure (low / high range) |
|---|---|---|
| convert_typical, worst code error of the eight test inputs, extracted core | 2 LSB | 0 / 1 LSB (tt) |
| convert_corners, extracted core | 2 LSB | 0 / 1 LSB (tt), 0 / 1 (ss_cold), 1 / 1 (ff_hot) |
| convert_thresholds, convert_decision_margin, convert_repeat (own rows, tt), extracted core | 1, 2, 1 LSB | thresholds 1 / 1 LSB, decision margin 0 / 0 LSB, repeat spread 1 / 1 LSB |
| supply_midscale, mid-scale code between 1.62 and 1.98 V, extracted core | 1 LSB | 0 / 0 LSB (tt), 0 / 0 (ss_cold), 1 / 0 (ff_hot) |
| power_high, extracted core | 1.0 mW | 0.840 mW (tt); the low range draws 0.498 mW at tt |
| dump_hold (own row, tt), extracted core | 50 mV | 18.6 / 22.3 mV |
| startup (own row, tt), conversions after a 10 us supply ramp, extracted core | 2 | 1 / 2 |
| range_change_up, range_change_down (own rows, tt), extracted core | 2, 2 | 1 and 1 conversion |
| memcell_transmission, extracted core | 0.15% FS | 0.032 / 0.139% (tt), 0.033 / 0.080% (ss_cold), 0.045 / 0.135% (ff_hot) |
| core_transmission, extracted core driven by bench phases (own row, signoff/zebsi_core.toml) | 0.15% FS | 0.033 / 0.119% (tt), 0.040 / 0.067% (ss_cold), 0.036 / 0.128% (ff_hot) |
| memcell_settling, one sampling clock against eight (own row), extracted core | 0.01% FS | 0.0016% (tt), 0.0030% (ss_cold), 0.0024% (ff_hot), high range |
| memcell_loop_stability, extracted core | 45 degrees | 63.2 degrees worst (tt, high range); 88.0 or more on the low range |
| doubling_error, 10 mismatch samples, extracted core | 0.25% FS | 0.084 / 0.193% (tt), 0.097 / 0.136% (ss_cold), 0.067 / 0.154% (ff_hot) |
| comparator_decision, 10 mismatch samples, extracted core | 0 | 0 in every sample at every corner on both ranges |
| comparator_time_high, from reset release, extracted core | 40 ns | 35.5 (tt), 36.6 (ss_cold), 35.4 ns (ff_hot), worst of 10 samples |
| comparator_time_low, from reset release, extracted core | 150 ns | 129.4 (tt), 130.1 (ss_cold), 129.5 ns (ff_hot), worst of 10 samples |
| dump_step (own row), schematic | 50 mV | 34.3 mV worst (ss_cold, low range) |
| memcell_switch_overdrive (own row), memory cell schematic | 150 mV | 293.4 mV (tt), 324.6 mV (ss_cold), 488.7 mV (ff_hot) |
| bias_currents (own row), schematic | 1% | 0.005% (tt), 0.37% (ss_cold), 0.72% (ff_hot) |
| subtractor_fs, 10 mismatch samples (own row, tt), schematic | 0.3% FS | 0.79 / 0.55%; missed |
| model_inl, model | 1 LSB | 0.08 / 0.17 LSB (tt), 0.09 / 0.16 (ss_cold), 0.08 / 0.20 (ff_hot) |
| model_agreement, model against the transistor codes of the test inputs | 1 LSB | 0 / 1 LSB at each corner |
| model_dnl (stretch), model | 0.5 LSB | 0.11 / 0.30 LSB (tt), 0.14 / 0.27 (ss_cold), 0.11 / 0.30 (ff_hot) |
| model_sndr (stretch), model with noise estimated from .noise | 46 dB | 40.4 / 38.3 dB (tt), 40.4 / 38.7 (ss_cold), 40.6 / 38.3 (ff_hot), an estimate; missed |
| model_comparator_offset (own row, tt, low range), model | 0.3 LSB | 0.0625 LSB |
| sequencer_bench, sequencer_reset | 0, 0 | 0 failures, 0 unknown outputs |
| sequencer_routed, sequencer_slack_slow, sequencer_slack_fast, stock OpenROAD flow on sky130hd | 0, 0 ns, 0 ns | 0 violations, 0.408 ns (slow), 0.186 ns (fast) |
| drawn core: DRC (KLayout, Magic), LVS (netgen) | clean, match | 0 errors, match; 97.8 x 83.8 um, 8194 um2 |

The planted faults of the same run: dump_range_leg (circuit) failed
dump_step, comparator_reference_cap (circuit, a model figure) failed
model_comparator_offset at 0.375 LSB, sequencer_range_every_clock (logic)
failed sequencer_bench, and dummy_gate_phase (layout) failed the core's
LVS. gate_switch_phase is a listed miss (signoff/pending).

The codes of the eight test inputs, input against code, from the same run
(extracted core):

| input (LSB) | 2.5 | 37.5 | 73.5 | 109.5 | 146.5 | 182.5 | 218.5 | 253.5 |
|---|---|---|---|---|---|---|---|---|
| tt, low range | 2 | 37 | 73 | 109 | 146 | 182 | 218 | 253 |
| tt, high range | 3 | 37 | 73 | 109 | 146 | 182 | 218 | 252 |
| ss_cold, low range | 2 | 37 | 73 | 109 | 146 | 182 | 218 | 253 |
| ss_cold, high range | 2 | 37 | 73 | 109 | 146 | 182 | 218 | 252 |
| ff_hot, low range | 2 | 37 | 72 | 108 | 145 | 181 | 217 | 252 |
| ff_hot, high range | 3 | 37 | 73 | 109 | 146 | 181 | 217 | 252 |

## Simulation time

One ngspice thread a run. The table gives the runs and times of each bench
in the whole `.ci/run` of commit 990bae9 on a clean clone with an empty
HOME, on 8 cores. Each run's wall time is taken from its own folder's file
times, and the summed wall of the runs is close to the CPU time of the
whole run.

That run took 35.4 minutes of wall time (2126 s) and 245.9 CPU-minutes
(14,611 s user, 145 s system), against the 30 minutes and 150 CPU-minutes
aimed at, so both are missed (pending run_budget). The build and `make
test` took about a minute, `signoff run signoff/zebsi_core.toml` under half
a minute, and the rest was `signoff run signoff/zebsi.toml`.

| bench | runs | summed wall of its runs | longest run |
|---|---|---|---|
| convert (test inputs at three corners; code rows, start-up and range change at tt; both ranges) | 15 | 118.3 min | 9.2 min |
| model (test-input conversions and block decks at three corners, both ranges, and one short run) | 7 | 61.1 min | 10.4 min |
| supply (one conversion at each supply) | 6 | 37.1 min | 10.5 min |
| comparator (10 mismatch samples) | 60 | 32.2 min | 0.6 min |
| doubling (10 mismatch samples) | 60 | 10.0 min | 0.2 min |
| settling | 3 | 2.0 min | 0.7 min |
| sequencer_flow (stock OpenROAD flow, two threads) | 1 | 1.6 min | 1.6 min |
| memcell | 6 | 1.2 min | 0.2 min |
| currents, subtractor (10 mismatch samples, tt), dump, headroom, memloop, sequencer | 45 | 0.5 min | under 0.1 min |

The whole run holds 164 whole-converter conversions: 48 test-input
conversions at the corners, 48 more in the model bench, which repeats them
because benches share no results, 40 in the code rows, 16 in the start-up
and range-change sets and 12 in the supply bench. An eight-conversion run
took 8 to 10 minutes with all eight cores busy, about 70 CPU-seconds a
conversion. The code rows, start-up and range change start last, 15 to 25
minutes into the sign-off, and set the wall time. On a two-core machine, at
the same CPU time, the run would take about 123 minutes, past the 120
minutes in which a CI run lands.
