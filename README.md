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
of `signoff/zebsi.limits.toml` and holds each figure to its row.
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
| `make convert` | builds the sequencer and the core layout, and converts through the whole transistor circuit at the typical corner, on both ranges, the eight test inputs and the project's code rows (major transitions, decision margins, repeatability), printing each code (`code0`, ...) against ideal (`ideal0`, ...) |
| `make test` | builds the sequencer and the core layout and runs the tests: the sequencer's self-checking Icarus testbench with its reset test, the d_cosim smoke deck, and the tolerance case |

`make BENCH` runs one bench at the typical corner (`CORNER=ss_cold` or
`ff_hot` for another), and `make signoff` runs both sign-off configurations.
`make layout` writes `build/layout/zebsi_core.gds` and `make layout-png` draws
`doc/zebsi_core_layout.png` from it. Runs kept outside CI are `make
input-return` (the input source returned to ground and to the input node's
voltage), `make dummy` (a test copy without the gate-switch dummies), `make
skew` (gate-switch phases 200 ps early and late) and `make crossings` (each
block's shortest bench at the crossings of `tests/crossings/`). `.ci/run`
installs what is missing, runs `make test`, then `signoff run` on each
configuration in `signoff/`.

## Results

Figures with the project's tolerances. The models configuration simulates the
schematic core; the drawn core is simulated after extraction in
`signoff/zebsi_core.toml` only (core_transmission), because the extracted
core's 294 devices make a whole-converter run about 2.5 times longer. The
figures below are from one `signoff run signoff/zebsi.toml` and one `signoff
run signoff/zebsi_core.toml` of commit @RUNCOMMIT on 8 cores, unless the row
names another run. A row not met is in `signoff/pending` with its reason.

@RESULTS

The codes of the eight test inputs, input against code, from the same run:

| input (LSB) | 2.5 | 37.5 | 73.5 | 109.5 | 146.5 | 182.5 | 218.5 | 253.5 |
|---|---|---|---|---|---|---|---|---|
| tt, low range | 2 | 37 | 73 | 109 | 146 | 182 | 218 | 253 |
| tt, high range | 3 | 37 | 73 | 109 | 146 | 182 | 218 | 252 |
| ss_cold, low range | 2 | 38 | 63 | 109 | 147 | 182 | 218 | 253 |
| ss_cold, high range | 2 | 37 | 73 | 109 | 146 | 182 | 218 | 253 |
| ff_hot, low range | 2 | 37 | 72 | 108 | 145 | 181 | 217 | 252 |
| ff_hot, high range | 4 | 38 | 73 | 109 | 146 | 181 | 217 | 252 |

## Simulation time

One ngspice thread a run. A whole-converter conversion costs about 60
CPU-seconds at tt on either range with the schematic core (64 at ff_hot, 67
at ss_cold), most of it in the first nanoseconds after each clock edge, where
the switch drivers move (doc/failures/ci-run-cost.rst). The table gives the
runs and times of each bench in the whole run named under Results.

@TIMES
