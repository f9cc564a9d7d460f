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
 iref ──► bias ──► unit-leg biases, vmid     hirange ──► 1 or 4 legs
 dump holder ──► dump (parks the input, the subtractor and idle outputs)
 clk ──► sequencer (rtl/, d_cosim) ──► drivers ──► every switch and dummy
```

The circuits are in `circuits/`, one hand-written subcircuit a file, the
sequencer in `rtl/`, the ngspice testbenches in `benches/`, and the sign-off
configuration in `signoff/`. The datasheet is `doc/datasheet.rst`, the design
review table `doc/design_review.rst`, and each design failure met so far has a
note in `doc/failures/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines. It runs every bench at the corners of `signoff/zebsi.limits.toml`
and holds each figure to its row. Only a final line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every row not met and every part of the
specification not built yet, each with its reason.

## Commands

On a fresh machine of the project's kind (sky130A under `PDK_ROOT`, ngspice,
Icarus Verilog and `signoff` installed), these two commands do all the set-up
they need:

| command | what it does |
|---|---|
| `make convert` | builds the sequencer and converts the eight test inputs of both ranges, and the project's two extra input sets, through the whole transistor circuit at the typical corner, printing each code (`code0` to `code7`) against ideal (`ideal0` to `ideal7`) |
| `make test` | builds the sequencer and runs the tests: the sequencer's self-checking Icarus testbench with its reset test, the d_cosim smoke deck, and the tolerance case |

`make BENCH` runs one bench at the typical corner (`CORNER=ss_cold` or
`ff_hot` for another), and `make signoff` runs the whole sign-off. `.ci/run`
installs what is missing, runs `make test`, then `signoff run` on each
configuration in `signoff/`.

## Results

Figures on schematics, with the project's tolerances. Each names the run
that made it; `signoff sim CONFIG BENCH --corner C` is one bench at one corner.
The whole sign-off run of `.ci/run` is in the next section. A row not met is
in `signoff/pending` with its reason.

| row | limit | figure | run |
|---|---|---|---|
| convert_typical, worst code error of the eight test inputs | 2 LSB | 1 LSB low range, 1 LSB high range; no shim time reversal | whole `.ci/run` of commit 41a7f10 on a clean clone |
| power_high | 1.0 mW | 0.665 mW | whole `.ci/run` of commit 41a7f10 |
| convert_corners, worst code error at tt, ss_cold and ff_hot | 2 LSB | 1 LSB (tt), 1 / 2 LSB low / high (ss_cold), 2 / 2 LSB (ff_hot); no shim time reversal | whole `.ci/run` of commit 41a7f10 |
| supply_midscale, mid-scale code between 1.62 and 1.98 V | 1 LSB | 0 / 2 LSB low / high (tt), 0 / 1 (ss_cold), 1 / 3 (ff_hot) | whole `.ci/run` of commit 41a7f10 |
| convert_thresholds (own row) | 1 LSB | 2 LSB low range (192.125 LSB), 1 LSB high range | whole `.ci/run` of commit 41a7f10 |
| convert_decision_margin (own row) | 2 LSB | 1 LSB on both ranges | whole `.ci/run` of commit 41a7f10 |
| dump_hold (own row) | 50 mV | 85 mV low, 117 mV high | whole `.ci/run` of commit 41a7f10 |
| memcell_transmission | 0.15% FS | 0.031 / 0.064% (tt), 0.60% high range (ss_cold), 0.060% (ff_hot) | signoff sim memcell at each corner |
| doubling_error, 10 mismatch samples | 0.25% FS | 0.16% (tt), 0.19% (ss_cold), 0.12% (ff_hot) | signoff sim doubling at each corner |
| comparator_decision, 10 mismatch samples | 0 | 2 wrong decisions in 4 samples, every corner | signoff sim comparator at each corner |
| comparator_time_high | 40 ns | 4.40 ns worst (ss_cold) | signoff sim comparator at each corner |
| comparator_time_low | 150 ns | 4.84 ns worst (ss_cold) | signoff sim comparator at each corner |
| memcell_loop_stability | 45 degrees | 65 degrees worst (tt, high range) | signoff sim memloop at each corner |
| dump_step (own row) | 50 mV | 16.9 mV worst (ff_hot) | signoff sim dump at each corner |

The codes at tt, input against code (whole `.ci/run` of commit 41a7f10; a
signoff sim convert run before the breakpoint source of the bench gave the
same codes):

| input (LSB) | 2.5 | 37.5 | 73.5 | 109.5 | 146.5 | 182.5 | 218.5 | 253.5 |
|---|---|---|---|---|---|---|---|---|
| low range code | 1 | 36 | 72 | 108 | 145 | 181 | 217 | 252 |
| high range code | 3 | 37 | 73 | 108 | 146 | 181 | 217 | 252 |


## Simulation time

One ngspice thread a run, on 8 cores; timed with `time` around each
`signoff sim BENCH --corner tt` (both ranges, all samples). Each bench runs at
three corners in the sign-off, so the whole run is about three times the sum,
less what the cores share.

| bench | runs at tt | wall time at tt | CPU time at tt |
|---|---|---|---|
| convert (three input sets, two ranges) | 6 | 15.3 min | 78 min |
| memcell | 2 | 3.2 min | 4.0 min |
| doubling (10 mismatch samples) | 20 | 8.7 min | not recorded |
| comparator (10 mismatch samples) | 20 | 2.0 min | not recorded |
| memloop, dump | 2 each | under 10 s each | under 10 s each |

The whole `.ci/run` of commit 41a7f10 on a clean clone, with an empty HOME:
52 minutes of wall time (3128 s; 312 CPU minutes), about 50 of them in the
sign-off run. It ended SIGNOFF FAIL on two rows of signoff/pending only: the
stretch rows model_dnl and model_sndr, which have no bench yet and so fail
nothing, stood under colon keys. They now stand under the no-colon key
`model`; the run was not repeated after that change, so the expected
verdict, SIGNOFF OPEN, has not been shown by a run yet. CI aims at 30 minutes
and misses it.

