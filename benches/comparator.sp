zebsi comparator decisions at plus and minus 0.5 LSB, driven from the core
* ------------------------------------------------------------------------------
* comparator.sp    comparator on the real cell outputs, bit-cycle phases
* ------------------------------------------------------------------------------
* Each bit cycle runs the converter's clocks 1 to 7: A and B sample H, then
* A, B and the subtractor join ncmp while its reset holds, reset is released
* at the rising edge of clock 6 and the latch strobed at its falling edge. In
* clocks 8 and 9, where the converter feeds A + B back to H, H samples a
* bench current r instead, so ncmp receives 2r - FS in the next cycle.
*
* The first transient holds the reset through clock 6 and reads the current
* that the cells deliver into ncmp on a meter (vmeter, between the cells and
* the comparator). The second one adds a bench source on ncmp that trims
* each 0.5 LSB decision to exactly plus or minus 0.5 LSB; the run keeps its
* mismatch sample across the reset. With cycles = 8 the same source adds
* one more FS to two full-scale cycles, so the clamp also sees plus and
* minus 2 FS.
*
* The stacks on ncmp are judged from copies in the bench. Each copy of a
* device of A's and B's leg 1 takes its four terminals from the core's
* labelled nets through unity-gain sources, so the probes work on the
* extracted core, whose devices are renumbered, as well as on the schematic.
* The subtractor is a schematic block and is probed directly.
* ncmp_margin_mv is the least Vds - Vdsat, while the cells are on ncmp, of
* A's and B's four devices and the subtractor's cascode. The subtractor's
* mirror device has its drain set by that cascode, not by ncmp, and is
* printed apart as sub_mirror_margin_mv.
*
* ncmp_cap_pf is the trimmed 0.5 LSB charge from an eighth of a clock after
* release to the strobe over the mean ncmp - nref ramp of the 0.5 LSB
* cycles, signs folded, so a common drift cancels.

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_dump.spice
.include ../circuits/zebsi_drivers.spice
.include ../circuits/zebsi_memcell.spice
.include ../circuits/zebsi_core.spice
.include ../circuits/zebsi_subtractor.spice
.include ../circuits/zebsi_comparator.spice

* ==============================================================================
* Parameters
* ==============================================================================
.param hirange = 0
.param period  = {250n/(1+3*hirange)}
.param fs      = {10u*(1+3*hirange)}
.param lsb     = {fs/256}
.param cycle   = {9*period}
.param edge    = 1n
.param hold    = 0
.param trim2   = 0
.param trim4   = 0
.param trim6   = 0
.param trim8   = 0
* Four cycles run in sign-off; eight add the plus and minus 2 FS steps
.param cycles  = 4

* ==============================================================================
* Supply, reference, range
* ==============================================================================
vsupply vdd        0  {vdd}
iref    vdd        iref dc 10u
vrange  hirange_in 0  {vdd*hirange}
rrange  hirange_in hirange 50
xbias   iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias
xdump   dump vpark vbn vbnc vbp rng rngb vdd 0 zebsi_dump

* ==============================================================================
* Phases
* ==============================================================================
* One bit cycle a period, starting at clock 8 so that H samples first
vin_h   p_in_h   0 pulse({vdd} 0 {2*period} {edge} {edge} {7*period-edge} {cycle})
vin_d   p_in_d   0 pulse(0 {vdd} {2*period} {edge} {edge} {7*period-edge} {cycle})
vgh     p_gh     0 pulse({vdd} 0 {1*period} {edge} {edge} {8*period-edge} {cycle})
vh_d    p_h_d    0 pulse(0 {vdd} {6*period} {edge} {edge} {3*period-edge} {cycle})
vga     p_ga     0 pulse(0 {vdd} {2*period} {edge} {edge} {1*period-edge} {cycle})
vgb     p_gb     0 pulse(0 {vdd} {4*period} {edge} {edge} {1*period-edge} {cycle})
va_h    p_a_h    0 pulse(0 {vdd} {2*period} {edge} {edge} {2*period-edge} {cycle})
va_c    p_a_c    0 pulse(0 {vdd} {6*period} {edge} {edge} {3*period-edge} {cycle})
va_d1   p_a_d1   0 pulse({vdd} 0 {2*period} {edge} {edge} {7*period-edge} {cycle})
va_d2   p_a_d    p_a_d1 pulse(0 {vdd} {4*period} {edge} {edge} {2*period-edge} {cycle})
vb_h    p_b_h    0 pulse(0 {vdd} {4*period} {edge} {edge} {2*period-edge} {cycle})
vb_c    p_b_c    0 pulse(0 {vdd} {6*period} {edge} {edge} {3*period-edge} {cycle})
vb_d    p_b_d    0 pulse({vdd} 0 {4*period} {edge} {edge} {5*period-edge} {cycle})
vs_h    p_s_h    0 0
vs_c    p_s_c    0 pulse(0 {vdd} {6*period} {edge} {edge} {3*period-edge} {cycle})
vs_d    p_s_d    0 pulse({vdd} 0 {6*period} {edge} {edge} {3*period-edge} {cycle})
vrst    p_rst    0 pulse({vdd} {vdd*hold} {7*period} {edge} {edge} {1*period-edge} {cycle})
vstrobe p_strobe 0 pulse(0 {vdd} {7.5*period} {edge} {edge} {1*period-edge} {cycle})

rin_h   p_in_h   l_in_h   50
rin_d   p_in_d   l_in_d   50
rgh     p_gh     l_gh     50
rh_d    p_h_d    l_h_d    50
rga     p_ga     l_ga     50
rgb     p_gb     l_gb     50
ra_h    p_a_h    l_a_h    50
ra_c    p_a_c    l_a_c    50
ra_d    p_a_d    l_a_d    50
rb_h    p_b_h    l_b_h    50
rb_c    p_b_c    l_b_c    50
rb_d    p_b_d    l_b_d    50
rs_h    p_s_h    l_s_h    50
rs_c    p_s_c    l_s_c    50
rs_d    p_s_d    l_s_d    50
rrst    p_rst    l_rst    50
rstrobe p_strobe l_strobe 50

xdrv    l_in_h l_in_d l_h_d l_a_h l_a_c l_a_d l_b_h l_b_c l_b_d l_s_h l_s_c l_s_d
+       l_gh l_ga l_gb l_rst l_strobe
+       in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb a_d a_db b_h b_hb b_c b_cb b_d b_db
+       s_h s_hb s_c s_cb s_d s_db gh ghb ga gab gb gbb rst rstb strobe strobeb vdd 0 zebsi_drivers

* ==============================================================================
* Residues
* ==============================================================================
* r for cycles 1 to 8, each set in clock 7 of the cycle before, while the
* input is parked: 2r - FS is -FS, +0.5 LSB, +FS, -0.5 LSB, then again with
* 2 FS in place of FS.
.param r1 = 0
.param r2 = {fs/2 + lsb/4}
.param r3 = {fs}
.param r4 = {fs/2 - lsb/4}
.param tr = {cycle - 0.75*period}
iin     0     isrc  pwl(0 {r1}
+  {0*cycle+tr} {r1} {0*cycle+tr+10n} {r2}   {1*cycle+tr} {r2} {1*cycle+tr+10n} {r3}
+  {2*cycle+tr} {r3} {2*cycle+tr+10n} {r4}   {3*cycle+tr} {r4} {3*cycle+tr+10n} {r1}
+  {4*cycle+tr} {r1} {4*cycle+tr+10n} {r2}   {5*cycle+tr} {r2} {5*cycle+tr+10n} {r3}
+  {6*cycle+tr} {r3} {6*cycle+tr+10n} {r4})
rin     isrc  0     20meg
cin     isrc  0     0.5p
vamin   isrc  nin   0

* ==============================================================================
* Cells, subtractor and comparator
* ==============================================================================
xcore   nin nh ncell dump gh ghb ga gab gb gbb in_h in_hb in_d in_db h_d h_db
+       a_h a_hb a_c a_cb a_d a_db b_h b_hb b_c b_cb b_d b_db vbn vbnc vbpc rng rngb vdd 0 zebsi_core
xsub    nh ncell dump s_h s_hb s_c s_cb s_d s_db iref vbnc rng rngb vdd 0 zebsi_subtractor

* Meter of the current that the cells deliver into the comparator
vmeter  ncell ncmp  0

* Trim and extra FS, on while the cells are on ncmp (clocks 5 to 7)
.param ta = {6*period}
.param tb = {9*period}
itrim   0     ncmp  pwl(0 0
+  {1*cycle+ta} 0 {1*cycle+ta+edge} {trim2}  {1*cycle+tb} {trim2}  {1*cycle+tb+edge} 0
+  {3*cycle+ta} 0 {3*cycle+ta+edge} {trim4}  {3*cycle+tb} {trim4}  {3*cycle+tb+edge} 0
+  {4*cycle+ta} 0 {4*cycle+ta+edge} {-fs}    {4*cycle+tb} {-fs}    {4*cycle+tb+edge} 0
+  {5*cycle+ta} 0 {5*cycle+ta+edge} {trim6}  {5*cycle+tb} {trim6}  {5*cycle+tb+edge} 0
+  {6*cycle+ta} 0 {6*cycle+ta+edge} {fs}     {6*cycle+tb} {fs}     {6*cycle+tb+edge} 0
+  {7*cycle+ta} 0 {7*cycle+ta+edge} {trim8}  {7*cycle+tb} {trim8}  {7*cycle+tb+edge} 0)

xcmp    ncmp dump rst rstb a_c strobe strobeb bit bitb vbp vdd 0 zebsi_comparator
xcbit   bit   0  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcbitb  bitb  0  sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ==============================================================================
* Copies of the stacks on ncmp
* ==============================================================================
* Terminals copied from leg 1 of A and B; they draw nothing from the core
.subckt zebsi_stack_copy d x y g vbpc vbnc vbn vdd vss
xm     x     g     vdd   vdd  sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8
xmc    d     vbpc  x     vdd  sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2
xjc    d     vbnc  y     vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
xj     y     vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
.ends zebsi_stack_copy

ea_d    ca_d  0  xcore.na     0  1
ea_x    ca_x  0  xcore.xa.x1  0  1
ea_y    ca_y  0  xcore.xa.y1  0  1
ea_g    ca_g  0  xcore.xa.g   0  1
eb_d    cb_d  0  xcore.nb     0  1
eb_x    cb_x  0  xcore.xb.x1  0  1
eb_y    cb_y  0  xcore.xb.y1  0  1
eb_g    cb_g  0  xcore.xb.g   0  1
xcopya  ca_d ca_x ca_y ca_g vbpc vbnc vbn vdd 0 zebsi_stack_copy
xcopyb  cb_d cb_x cb_y cb_g vbpc vbnc vbn vdd 0 zebsi_stack_copy

* ==============================================================================
* Saved vectors
* ==============================================================================
.save v(ncmp) v(xcmp.nref) v(dump) v(vpark) v(rst) v(bit) v(bitb) i(vmeter)
.save @m.xcopya.xm.msky130_fd_pr__pfet_01v8[vds] @m.xcopya.xm.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xcopya.xmc.msky130_fd_pr__pfet_01v8[vds] @m.xcopya.xmc.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xcopya.xjc.msky130_fd_pr__nfet_01v8[vds] @m.xcopya.xjc.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcopya.xj.msky130_fd_pr__nfet_01v8[vds] @m.xcopya.xj.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcopyb.xm.msky130_fd_pr__pfet_01v8[vds] @m.xcopyb.xm.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xcopyb.xmc.msky130_fd_pr__pfet_01v8[vds] @m.xcopyb.xmc.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xcopyb.xjc.msky130_fd_pr__nfet_01v8[vds] @m.xcopyb.xjc.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcopyb.xj.msky130_fd_pr__nfet_01v8[vds] @m.xcopyb.xj.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xsub.xc1.msky130_fd_pr__nfet_01v8[vds] @m.xsub.xc1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xsub.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xsub.xm1.msky130_fd_pr__nfet_01v8[vdsat]
* The operating point, taken with the held gates open, puts dump near ground
* and the first cycle would then start while the dump holder recovers. dump
* is held near its working level for the operating point only.
.ic v(dump)={0.35*vdd}
.csparam cycles={cycles} period={period} lsb={lsb} fs={fs} vsup={vdd}

.control
set num_threads=1
let tstop = 9*cycles*period
let tstep = period/50

* ==============================================================================
* Delivered currents, reset held
* ==============================================================================
alterparam hold = 1
reset
tran $&tstep $&tstop 0 $&tstep
let tend = time[length(time)-1]
if tend < tstop - 0.1*period
  echo "error: measuring transient stopped early"
  quit 1
end

let delivered = 0*vector(8)
let k = 0
while k < cycles
  let t1 = k*9*period + 7*period
  let t2 = t1 + period
  let mean = 1
  meas tran mean avg i(vmeter) from=$&t1 to=$&t2
  if mean eq 1
    echo "error: no meter reading in cycle $&k"
    quit 1
  end
  let delivered[k] = mean
  let k = k + 1
end

let half = lsb/2
let trim2 =  half - delivered[1]
let trim4 = -half - delivered[3]
let trim6 =  half - delivered[5]
let trim8 = -half - delivered[7]
let trimmost = 1e9*max(max(abs(trim2), abs(trim4)), max(abs(trim6), abs(trim8)))
set trim_na = "$&trimmost"
alterparam hold = 0
alterparam trim2 = $&trim2
alterparam trim4 = $&trim4
alterparam trim6 = $&trim6
alterparam trim8 = $&trim8

* ==============================================================================
* Decisions
* ==============================================================================
reset
tran $&tstep $&tstop 0 $&tstep
let tend = time[length(time)-1]
if tend < tstop - 0.1*period
  echo "error: deciding transient stopped early"
  quit 1
end

let expect = 0*vector(8)
let expect[1] = 1
let expect[2] = 1
let expect[5] = 1
let expect[6] = 1
let halves = cycles/2

let diff = v(ncmp) - v(xcmp.nref)
let vsupply = vsup
let half = lsb/2
let wrong = 0
let worst = 0
let swing = 0
let ramp = 0
let charge = 0
let ncmpmax = -10
let ncmpmin = 10
let marginmin = 10
let mirrormin = 10
let m0 = @m.xcopya.xm.msky130_fd_pr__pfet_01v8[vds] - @m.xcopya.xm.msky130_fd_pr__pfet_01v8[vdsat]
let m1 = @m.xcopya.xmc.msky130_fd_pr__pfet_01v8[vds] - @m.xcopya.xmc.msky130_fd_pr__pfet_01v8[vdsat]
let m2 = @m.xcopya.xjc.msky130_fd_pr__nfet_01v8[vds] - @m.xcopya.xjc.msky130_fd_pr__nfet_01v8[vdsat]
let m3 = @m.xcopya.xj.msky130_fd_pr__nfet_01v8[vds] - @m.xcopya.xj.msky130_fd_pr__nfet_01v8[vdsat]
let m4 = @m.xcopyb.xm.msky130_fd_pr__pfet_01v8[vds] - @m.xcopyb.xm.msky130_fd_pr__pfet_01v8[vdsat]
let m5 = @m.xcopyb.xmc.msky130_fd_pr__pfet_01v8[vds] - @m.xcopyb.xmc.msky130_fd_pr__pfet_01v8[vdsat]
let m6 = @m.xcopyb.xjc.msky130_fd_pr__nfet_01v8[vds] - @m.xcopyb.xjc.msky130_fd_pr__nfet_01v8[vdsat]
let m7 = @m.xcopyb.xj.msky130_fd_pr__nfet_01v8[vds] - @m.xcopyb.xj.msky130_fd_pr__nfet_01v8[vdsat]
let m8 = @m.xsub.xc1.msky130_fd_pr__nfet_01v8[vds] - @m.xsub.xc1.msky130_fd_pr__nfet_01v8[vdsat]
let m9 = @m.xsub.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xsub.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let k = 0
while k < cycles
  let t0 = k*9*period

  * release: the reset gate crossing half the supply in clock 6
  let open = (time gt t0+6.5*period) * (time lt t0+7.5*period)
  let trel = vecmin(time + 1 - open*(v(rst) lt vsupply/2))
  if trel ge 1
    echo "error: no reset release in cycle $&k"
    quit 1
  end

  * first full-swing output up to the end of clock 7
  let after  = (time gt trel) * (time lt t0+9*period)
  let tbit   = vecmin(time + 1 - after*(v(bit) gt 0.9*vsupply))
  let tbitb  = vecmin(time + 1 - after*(v(bitb) gt 0.9*vsupply))
  let first  = tbit
  if tbitb < tbit
    let first = tbitb
  end
  if first ge 1
    echo "error: no full-swing decision in cycle $&k"
    quit 1
  end
  let said = tbit lt tbitb
  let took = 1e9*(first - trel)
  echo "cycle $&k: bit $&said after $&took ns"
  if said ne expect[k]
    let wrong = wrong + 1
  end
  if first - trel > worst
    let worst = first - trel
  end

  * ncmp while the cells are on it (clocks 5 to 7)
  let on = (time gt t0+6*period) * (time lt t0+9*period)
  let high = vecmax(on*v(ncmp) - 10*(1 - on))
  let low  = vecmin(on*v(ncmp) + 10*(1 - on))
  echo "cycle $&k: ncmp $&low to $&high V"
  let ncmpmax = max(ncmpmax, high)
  let ncmpmin = min(ncmpmin, low)

  * least Vds - Vdsat while the cells are on ncmp
  let off = 10*(1 - on)
  let least = min(min(min(vecmin(m0 + off), vecmin(m1 + off)), min(vecmin(m2 + off), vecmin(m3 + off))),
+                 min(min(vecmin(m4 + off), vecmin(m5 + off)), min(vecmin(m6 + off), vecmin(m7 + off))))
  let least = min(least, vecmin(m8 + off))
  let mirror = vecmin(m9 + off)
  echo "cycle $&k: least margin $&least V, subtractor mirror $&mirror V"
  let marginmin = min(marginmin, least)
  let mirrormin = min(mirrormin, mirror)

  * ncmp against nref from release to strobe, for the 0.5 LSB cycles
  if k - 2*floor(k/2) eq 1
    let ta = t0 + 7*period + period/8
    let tb = t0 + 7.5*period
    let dr = 1
    let da = 1
    let db = 1
    meas tran dr find diff at=$&trel
    meas tran da find diff at=$&ta
    meas tran db find diff at=$&tb
    if (dr eq 1) | (da eq 1) | (db eq 1)
      echo "error: no ncmp reading in cycle $&k"
      quit 1
    end
    let sign = 2*expect[k] - 1
    let swing  = swing + sign*(db - dr)/halves
    let ramp   = ramp + sign*(db - da)/halves
    let charge = charge + half*(tb - ta)/halves
  end
  let k = k + 1
end

* ==============================================================================
* Figures
* ==============================================================================
let resolve_ns      = 1e9*worst
let ncmp_max_v      = ncmpmax
let ncmp_min_v      = ncmpmin
let park_v          = v(vpark)[0]
let strobe_swing_mv = 1e3*swing
let ncmp_cap_pf     = 1e12*charge/ramp
let ncmp_margin_mv  = 1e3*marginmin
let sub_mirror_margin_mv = 1e3*mirrormin
echo "wrong_decisions = $&wrong"
echo "resolve_ns = $&resolve_ns"
echo "ncmp_max_v = $&ncmp_max_v"
echo "ncmp_min_v = $&ncmp_min_v"
echo "park_v = $&park_v"
echo "strobe_swing_mv = $&strobe_swing_mv"
echo "ncmp_cap_pf = $&ncmp_cap_pf"
echo "ncmp_margin_mv = $&ncmp_margin_mv"
echo "sub_mirror_margin_mv = $&sub_mirror_margin_mv"
echo "trim_na = $trim_na"
.endc
.end
