* zebsi dump-node holder under parked-current steps
* ------------------------------------------------------------------------------
* dump.sp    dump-node holder steps, settling and loop margin
* ------------------------------------------------------------------------------

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_dump.spice

.param hirange = 0
.param fs      = {10u + 30u*hirange}
.param tclk    = {250n / (1 + 3*hirange)}
.param tedge   = 1n
.param tfirst  = 300n
.param dcload  = 0

.options reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear

* ==============================================================================
* Supplies and bias
* ==============================================================================
vdd     vdd     0       {vdd}
vhold   vddhold 0       {vdd}
vrange  hirange 0       {hirange*vdd}
iref    vdd     iref    dc 10u
xbias   iref    hirange vbn  vbnc  vbp  vbpc  vmid  vpark rng  rngb  vdd  0  zebsi_bias

* ==============================================================================
* Holder and parked load
* ==============================================================================
xdut    dump    vpark   vbn  vbnc  vbp  rng  rngb  vddhold  0  zebsi_dump
xload   dump    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* 0, +2 FS, -FS, +FS, 0, one clock each
iload   0       dump    pwl(0 0  {tfirst} 0
+                           {tfirst + tedge}          {2*fs}   {tfirst + tclk}          {2*fs}
+                           {tfirst + tclk + tedge}   {-fs}    {tfirst + 2*tclk}        {-fs}
+                           {tfirst + 2*tclk + tedge} {fs}     {tfirst + 3*tclk}        {fs}
+                           {tfirst + 3*tclk + tedge} 0)

* Standing load and test current for the loop-gain runs only
iac     0       dump    dc {dcload*fs} ac 1

* The loop is opened by shorting the shunt gate to ground for ac, so the
* return ratio is z(closed loop) over z(gate held) less one.
cbreak  xdut.ctl 0      1e-18

* Timing reaches the control block as node voltages in ns
vclk    nclk    0       {tclk*1e9}
vfirst  nfirst  0       {tfirst*1e9}

.control
set num_threads=1

* ==============================================================================
* Steps
* ==============================================================================
op
let tclk  = 1e-9*v(nclk)
let tfirst = 1e-9*v(nfirst)
let tstop = tfirst + 4*tclk
let tstep = tclk/100
tran $&tstep $&tstop 0 $&tstep

* A failed measure leaves the value set just before it, which no real result
* can take, so every figure is checked against it before it is printed.
let offset = abs(v(dump) - v(vpark))
let offsetmax = -1
meas tran offsetmax MAX offset from=200n to=$&op1.tstop
let supply = 1
meas tran supply AVG i(vhold) from=200n to=$&op1.tfirst

* Each step's final value is taken just before the next edge
let settlemax = 0
let settlebad = 0
let k = 0
repeat 4
  let start = op1.tfirst + k*op1.tclk
  let stop  = start + op1.tclk - 0.5n
  let final = -1e9
  meas tran final FIND v(dump) AT=$&stop
  let err = abs(v(dump) - final)
  let errmax = -1
  meas tran errmax MAX err from=$&start to=$&stop
  let took = 0
  if errmax > 5m
    let tlast = -1
    meas tran tlast WHEN err=5m CROSS=LAST from=$&start to=$&stop
    let took = tlast - start
    if tlast < 0
      let settlebad = 1
    end
  end
  if final < -1e8 | errmax < 0
    let settlebad = 1
  end
  if took > settlemax
    let settlemax = took
  end
  let k = k + 1
end

if offsetmax < 0
  echo "excursion_mv = failed"
else
  let excursion_mv = 1e3*offsetmax
  echo "excursion_mv = $&excursion_mv"
end
if settlebad > 0
  echo "settle_ns = failed"
else
  let settle_ns = 1e9*settlemax
  echo "settle_ns = $&settle_ns"
end
if supply > 0
  echo "current_ua = failed"
else
  let current_ua = -1e6*supply
  echo "current_ua = $&current_ua"
end

* ==============================================================================
* Loop gain at -FS, 0 and +2 FS
* ==============================================================================
set marginmin = 180
set marginbad = 0
foreach load -1 0 2
  alterparam dcload = $load
  reset
  alter cbreak = 1e-18
  ac dec 40 1k 10g
  set closed = $curplot
  alter cbreak = 1
  ac dec 40 1k 10g
  let ratio = v(dump)/{$closed}.v(dump) - 1
  let ratiomag = mag(ratio)
  let ratiophase = 180/pi*cph(ratio)
  let crossing = -1
  meas ac crossing WHEN ratiomag=1 FALL=1
  let phase = 1e9
  meas ac phase FIND ratiophase AT=crossing
  if crossing < 0 | phase > 1e8
    set marginbad = 1
  else
    let margin = 180 + phase
    if margin < $marginmin
      set marginmin = "$&margin"
    end
  end
end
if $marginbad > 0
  echo "phase_margin_deg = failed"
else
  echo "phase_margin_deg = $marginmin"
end
.endc

.end
