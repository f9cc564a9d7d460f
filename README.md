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
sequencer in `rtl/`, the ngspice testbenches in `benches/`, the layout script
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
| `make convert` | builds the sequencer, the core layout and its extracted netlist, and converts through the whole transistor circuit at the typical corner, on both ranges, the eight test inputs and the project's code rows (major transitions, decision margins, repeatability), printing each code (`code0`, ...) against ideal (`ideal0`, ...) |
| `make test` | builds the sequencer, the core layout and its extracted netlist, and runs the tests: the sequencer's self-checking Icarus testbench with its reset test, the d_cosim smoke deck, and the tolerance case |

`make BENCH` runs one bench at the typical corner (`CORNER=ss_cold` or
`ff_hot` for another), and `make signoff` runs both sign-off configurations.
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

Figures with the project's tolerances. The models configuration simulates the
schematic core; the drawn core is simulated after extraction in
`signoff/zebsi_core.toml` only (core_transmission). Magic extracts each drawn
finger as a device of its own, so the core extracts to 232 transistors
against 96 in the schematic, and a doubling transient costs about 1.5 times
as much (doc/failures/core-extracted-cost.rst), which the run budget cannot
carry (pending core_extracted_models). The figures below are from the whole
`.ci/run` of commit dc907ee on a clean clone (both sign-off configurations),
unless the row names another run. A row not met is in `signoff/pending` with
its reason.

| row | limit | figure | run |
|---|---|---|---|
| convert_typical, worst code error of the eight test inputs, schematic | 2 LSB | 0 LSB low range, 1 LSB high range | whole run |
| convert_corners, worst code error at tt, ss_cold and ff_hot, schematic | 2 LSB | 0 / 1 LSB low / high (tt), 1 / 0 (ss_cold), 1 / 1 (ff_hot) | whole run |
| power_high, schematic | 1.0 mW | 0.868 mW (tt) | whole run |
| supply_midscale, mid-scale code between 1.62 and 1.98 V, schematic | 1 LSB | 0 / 0 LSB low / high (tt), 1 / 0 (ss_cold), 0 / 0 (ff_hot) | whole run |
| memcell_transmission, schematic | 0.15% FS | 0.031 / 0.139% (tt), 0.036 / 0.077% (ss_cold), 0.042 / 0.135% (ff_hot) | whole run |
| core_transmission, extracted core (own row) | 0.15% FS | 0.033 / 0.145% (tt), 0.037 / 0.066% (ss_cold), 0.045 / 0.141% (ff_hot) | whole run of signoff/zebsi_core.toml |
| doubling_error, 10 mismatch samples, schematic | 0.25% FS | 0.088 / 0.177% (tt), 0.088 / 0.127% (ss_cold), 0.071 / 0.168% (ff_hot) | whole run |
| comparator_decision, 10 mismatch samples, schematic | 0 | 0 at every corner on both ranges | whole run |
| comparator_time_high, from reset release, schematic | 40 ns | 35.0 (tt), 36.3 (ss_cold), 35.0 ns (ff_hot) | whole run |
| comparator_time_low, from reset release, schematic | 150 ns | 129.0 (tt), 129.5 (ss_cold), 129.1 ns (ff_hot) | whole run |
| memcell_loop_stability, schematic | 45 degrees | 65.7 degrees worst (tt, high range) | whole run |
| convert_thresholds, convert_decision_margin, convert_repeat (own rows), schematic | 1, 2, 1 LSB | thresholds 0 / 1 LSB low / high, decision margin 0 / 1 LSB, repeat spread 0 / 0 LSB (tt) | whole run |
| dump_hold (own row), schematic | 50 mV | 52.3 mV low range, 29.2 mV high range (tt); missed | whole run |
| dump_step (own row), schematic | 50 mV | 34.3 mV worst (ss_cold, low range) | whole run |
| memcell_switch_overdrive (own row), schematic | 150 mV | 87.6 mV (tt), 174.9 mV (ss_cold), 488.7 mV (ff_hot); missed at tt | whole run |
| bias_currents (own row), schematic | 1% | 0.005% (tt), 0.37% (ss_cold), 0.72% (ff_hot) | whole run |
| subtractor_fs, 10 mismatch samples (own row), schematic | 0.3% FS | 0.79% low range, 0.55% high range (tt); missed | whole run |
| memcell_settling, one sampling clock against eight (own row), schematic | 0.01% FS | 0.0078% (tt), 0.0029% (ss_cold), 0.0065% (ff_hot) | whole run |
| drawn core: DRC (KLayout, Magic), LVS (netgen) | clean, match | 0 errors, match; 97.8 x 83.8 um, 8194 um2 | whole run of signoff/zebsi_core.toml |

The codes of the eight test inputs, input against code, from the same run
(schematic):

| input (LSB) | 2.5 | 37.5 | 73.5 | 109.5 | 146.5 | 182.5 | 218.5 | 253.5 |
|---|---|---|---|---|---|---|---|---|
| tt, low range | 2 | 37 | 73 | 109 | 146 | 182 | 218 | 253 |
| tt, high range | 3 | 37 | 73 | 109 | 146 | 182 | 218 | 252 |
| ss_cold, low range | 2 | 37 | 73 | 109 | 147 | 182 | 218 | 253 |
| ss_cold, high range | 2 | 37 | 73 | 109 | 146 | 182 | 218 | 253 |
| ff_hot, low range | 2 | 37 | 72 | 108 | 145 | 181 | 217 | 252 |
| ff_hot, high range | 3 | 37 | 73 | 109 | 146 | 181 | 217 | 252 |

## Simulation time

One ngspice thread a run. A whole-converter conversion costs about 50
CPU-seconds at tt on either range with the schematic core, most of it in the
first nanoseconds after each clock edge, where the switch drivers move
(doc/failures/ci-run-cost.rst). The table gives the runs and times of each
bench in the whole `.ci/run` of commit dc907ee on a clean clone with an empty
HOME, on 8 cores. Each run's wall time is taken from its own folder's file
times.

That run took 22 minutes of wall time (1320 s) and 150.5 CPU-minutes (8932 s
user, 100 s system), against the 30 minutes and 150 CPU-minutes aimed at, so
the wall time is met and the CPU time is missed by half a minute. The whole
`.ci/run` of commit a4defa6 took 23 minutes and 158 CPU-minutes, and that of
commit ec91cf9 21 minutes and 145.6 CPU-minutes, so the CPU time lies on
the budget and stays pending (run_budget). `signoff run signoff/zebsi.toml` took 21 minutes of it and
`signoff run signoff/zebsi_core.toml` under 1 minute.

| bench | runs | summed wall of its runs | longest run |
|---|---|---|---|
| convert (eight test inputs at three corners, three code-row transients at tt, both ranges) | 12 | 85.7 min | 8.2 min |
| comparator (10 mismatch samples) | 60 | 27.6 min | 0.5 min |
| supply (two runs of two conversions each) | 6 | 22.4 min | 3.9 min |
| doubling (10 mismatch samples) | 60 | 9.8 min | 0.2 min |
| settling | 3 | 2.0 min | 0.7 min |
| memcell | 6 | 1.1 min | 0.2 min |
| subtractor (10 mismatch samples), currents, memloop, dump, headroom, sequencer | 45 | under 1 min | under 1 s |

The whole-converter runs (convert and supply, 112 conversions) are nearly three
quarters of the cost. The last code-row transient ended 21 minutes into the
sign-off run.
