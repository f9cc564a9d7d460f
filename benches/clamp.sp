zebsi clamp: loop gain of the comparator clamp at both knees
* ------------------------------------------------------------------------------
* clamp.sp    stability of the loop that holds ncmp
* ------------------------------------------------------------------------------
* The comparator runs alone on its bias and dump holder, with a capacitor for
* the cell outputs and a bench current into ncmp from the join in clock 5 to
* the end of clock 7. Each cycle holds one current of either sign: just past
* the knee, FS/4, FS and 2 FS. A transient reaches each working point, and the
* nodes that only coupling capacitors hold (the coupled gates and the
* preamplifier's memory gates) are then pinned there through 1 Tohm for an
* AC analysis in the integrating state (reset released, join high, strobe
* low).
*
* The loop closes through ncmp itself, so it is read from ncmp's admittance:
* Y = 1/Z = sC + Yc, with C taken from Y at 10 GHz, where the clamp has no
* gain left. The loop gain is T = Yc/(sC), and the phase margin is 180
* degrees plus its phase where |T| = 1. A case whose |T| stays below 1 has
* no crossing and no margin to judge. A linearized loop does not show a limit
* cycle around a knee that switches on and off, so the ripple of ncmp about
* a straight line over the last fifth of a clock before the strobe is
* printed as that check; a current below the knee still ramps there.

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_dump.spice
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
.param couts   = 0.2p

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
* DC values are the integrating state, for the AC analyses
vrst     p_rst     0 dc 0     pulse({vdd} 0 {7*period} {edge} {edge} {1*period-edge} {cycle})
vrstb    p_rstb    0 dc {vdd} pulse(0 {vdd} {7*period} {edge} {edge} {1*period-edge} {cycle})
vjoin    p_join    0 dc {vdd} pulse(0 {vdd} {6*period} {edge} {edge} {3*period-edge} {cycle})
vstrobe  p_strobe  0 dc 0     pulse(0 {vdd} {7.5*period} {edge} {edge} {1*period-edge} {cycle})
vstrobeb p_strobeb 0 dc {vdd} pulse({vdd} 0 {7.5*period} {edge} {edge} {1*period-edge} {cycle})
rrst     p_rst     rst     50
rrstb    p_rstb    rstb    50
rjoin    p_join    join    50
rstrobe  p_strobe  strobe  50
rstrobeb p_strobeb strobeb 50

* ==============================================================================
* Currents into ncmp
* ==============================================================================
.param c0 = {8*lsb}
.param c1 = {-8*lsb}
.param c2 = {fs/4}
.param c3 = {-fs/4}
.param c4 = {fs}
.param c5 = {-fs}
.param c6 = {2*fs}
.param c7 = {-2*fs}
.param ta = {6*period + 2n}
.param tb = {9*period}
iin     0  ncmp dc 0 ac 1 pwl(0 0
+  {0*cycle+ta} 0 {0*cycle+ta+edge} {c0} {0*cycle+tb} {c0} {0*cycle+tb+edge} 0
+  {1*cycle+ta} 0 {1*cycle+ta+edge} {c1} {1*cycle+tb} {c1} {1*cycle+tb+edge} 0
+  {2*cycle+ta} 0 {2*cycle+ta+edge} {c2} {2*cycle+tb} {c2} {2*cycle+tb+edge} 0
+  {3*cycle+ta} 0 {3*cycle+ta+edge} {c3} {3*cycle+tb} {c3} {3*cycle+tb+edge} 0
+  {4*cycle+ta} 0 {4*cycle+ta+edge} {c4} {4*cycle+tb} {c4} {4*cycle+tb+edge} 0
+  {5*cycle+ta} 0 {5*cycle+ta+edge} {c5} {5*cycle+tb} {c5} {5*cycle+tb+edge} 0
+  {6*cycle+ta} 0 {6*cycle+ta+edge} {c6} {6*cycle+tb} {c6} {6*cycle+tb+edge} 0
+  {7*cycle+ta} 0 {7*cycle+ta+edge} {c7} {7*cycle+tb} {c7} {7*cycle+tb+edge} 0)

* Outputs of A, B and the subtractor with their switches
cout    ncmp  0  {couts}

* ==============================================================================
* Comparator
* ==============================================================================
xcmp    ncmp dump rst rstb join strobe strobeb bit bitb vbp vdd 0 zebsi_comparator
xcbit   bit   0  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcbitb  bitb  0  sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ==============================================================================
* Pins of the coupled nodes
* ==============================================================================
* 1 Tohm moves a coupled gate by microvolts over a cycle, and nothing in AC
vpg1    pg1   0  0
vpg2    pg2   0  0
vpmg1   pmg1  0  0
vpmg2   pmg2  0  0
rpg1    xcmp.g1   pg1   1e12
rpg2    xcmp.g2   pg2   1e12
rpmg1   xcmp.mg1  pmg1  1e12
rpmg2   xcmp.mg2  pmg2  1e12

.save v(ncmp) v(xcmp.g1) v(xcmp.g2) v(xcmp.mg1) v(xcmp.mg2)
.csparam period={period} c0={c0} c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7}

.control
set num_threads=1
let currents = vector(8)
let currents[0] = c0
let currents[1] = c1
let currents[2] = c2
let currents[3] = c3
let currents[4] = c4
let currents[5] = c5
let currents[6] = c6
let currents[7] = c7

* ==============================================================================
* Working points
* ==============================================================================
let tstop = 72*period
let tstep = period/50
tran $&tstep $&tstop 0 $&tstep
let tend = time[length(time)-1]
if tend < tstop - 0.1*period
  echo "error: transient stopped early"
  quit 1
end

let pins = 0*vector(32)
let ripplemost = 0
let k = 0
while k < 8
  let t0 = k*9*period
  let tp = t0 + 7.45*period
  let tl = t0 + 7.3*period
  let late = (time gt tl) * (time lt tp)
  let va = 0
  let vb = 0
  meas tran va find v(ncmp) at=$&tl
  meas tran vb find v(ncmp) at=$&tp
  let rest = v(ncmp) - va - (vb - va)*(time - tl)/(tp - tl)
  let ripple = 1e3*(vecmax(rest*late - 10*(1 - late)) - vecmin(rest*late + 10*(1 - late)))
  let ripplemost = max(ripplemost, ripple)
  let i = floor(length(time)*mean(time lt tp) + 0.5)
  let pins[4*k+0] = v(xcmp.g1)[i]
  let pins[4*k+1] = v(xcmp.g2)[i]
  let pins[4*k+2] = v(xcmp.mg1)[i]
  let pins[4*k+3] = v(xcmp.mg2)[i]
  let held = v(ncmp)[i]
  echo "case $&k: ncmp $&held V, ripple $&ripple mV"
  let k = k + 1
end

* ==============================================================================
* Loop gain at each working point
* ==============================================================================
* Each AC run makes a plot of its own, so results go to variables and the
* transient plot is made current again for the next case.
set worst = 180
foreach k 0 1 2 3 4 5 6 7
  setplot tran1
  let p = pins[4*$k+0]
  alter vpg1  dc = $&p
  let p = pins[4*$k+1]
  alter vpg2  dc = $&p
  let p = pins[4*$k+2]
  alter vpmg1 dc = $&p
  let p = pins[4*$k+3]
  alter vpmg2 dc = $&p
  let p = currents[$k]
  alter iin dc = $&p
  ac dec 40 10k 10g

  let w = 2*pi*frequency
  let y = 1/v(ncmp)
  let n = length(w)
  let cn = real(imag(y[n-1])/w[n-1])
  let loop = (y - j(w)*cn)/(j(w)*cn)
  let gain = mag(loop)
  let phase = 180/pi*cph(loop)
  let dcgain = gain[0]
  if dcgain > 1
    let m = floor(n*mean(gain ge 1) + 0.5)
    let margin = 180 + phase[m]
    if margin > 180
      let margin = margin - 360
    end
    let fu = 1e-6*frequency[m]
    echo "case $k: dc loop gain $&dcgain, crossing $&fu MHz, margin $&margin deg, C $&cn F"
    let least = min($worst, margin)
    set worst = "$&least"
  else
    echo "case $k: dc loop gain $&dcgain, no crossing"
  end
end

setplot tran1
let phase_margin_deg = $worst
echo "phase_margin_deg = $&phase_margin_deg"
echo "ripple_mv = $&ripplemost"
.endc
.end
