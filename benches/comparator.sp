zebsi comparator decisions at plus and minus 0.5 LSB
* ------------------------------------------------------------------------------
* comparator.sp    comparator decisions after full-scale steps
* ------------------------------------------------------------------------------

.param hirange = 0
.param period  = {250n/(1+3*hirange)}
.param fs      = {10u*(1+3*hirange)}
.param half    = {fs/512}
.param cycle   = {9*period}
.param edge    = 1n

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_dump.spice
.include ../circuits/zebsi_comparator.spice


* ==============================================================================
* Supply and bias
* ==============================================================================
vsupply vdd        0  {vdd}
vground vss        0  0
iref    vdd        iref dc 10u
vrange  hirange_in 0  {vdd*hirange}
rrange  hirange_in hirange 50
xbias   iref hirange vbn vbnc vbp vbpc vmid rng rngb vdd vss zebsi_bias

xdump   dump vmid vbn vbnc vbp rng rngb vdd vss zebsi_dump

* ==============================================================================
* Phases
* ==============================================================================
* rst is released in c6, strobe is asserted in c7 and c8
vrst    rst_in     0  pulse({vdd} 0 {5*period} {edge} {edge} {2*period-edge} {cycle})
vrstb   rstb_in    0  pulse(0 {vdd} {5*period} {edge} {edge} {2*period-edge} {cycle})
vstb    strobe_in  0  pulse(0 {vdd} {6*period} {edge} {edge} {2*period-edge} {cycle})
vstbb   strobeb_in 0  pulse({vdd} 0 {6*period} {edge} {edge} {2*period-edge} {cycle})
rrst    rst_in     rst     50
rrstb   rstb_in    rstb    50
rstb    strobe_in  strobe  50
rstbb   strobeb_in strobeb 50

* ==============================================================================
* Signal
* ==============================================================================
* The cells are on ncmp in c5 to c7. Every 0.5 LSB decision follows a
* full-scale one of the opposite sign.
isig    dump     ncmp pwl(0 0
+ {0*cycle+4*period} 0 {0*cycle+4*period+edge} {-fs}   {0*cycle+7*period} {-fs}   {0*cycle+7*period+edge} 0
+ {1*cycle+4*period} 0 {1*cycle+4*period+edge} {half}  {1*cycle+7*period} {half}  {1*cycle+7*period+edge} 0
+ {2*cycle+4*period} 0 {2*cycle+4*period+edge} {fs}    {2*cycle+7*period} {fs}    {2*cycle+7*period+edge} 0
+ {3*cycle+4*period} 0 {3*cycle+4*period+edge} {-half} {3*cycle+7*period} {-half} {3*cycle+7*period+edge} 0
+ {4*cycle+4*period} 0 {4*cycle+4*period+edge} {-fs}   {4*cycle+7*period} {-fs}   {4*cycle+7*period+edge} 0
+ {5*cycle+4*period} 0 {5*cycle+4*period+edge} {half}  {5*cycle+7*period} {half}  {5*cycle+7*period+edge} 0
+ {6*cycle+4*period} 0 {6*cycle+4*period+edge} {fs}    {6*cycle+7*period} {fs}    {6*cycle+7*period+edge} 0
+ {7*cycle+4*period} 0 {7*cycle+4*period+edge} {-half} {7*cycle+7*period} {-half} {7*cycle+7*period+edge} 0)
rsig    ncmp     dump     20meg
csig    ncmp     dump     0.5p

* Stands for the cell and subtractor outputs on ncmp
xload   ncmp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ==============================================================================
* Comparator
* ==============================================================================
xcmp    ncmp dump rst rstb strobe strobeb bit bitb vbn vbnc vbp vmid rng rngb vdd vss zebsi_comparator
cbit    bit  vss 20f
cbitb   bitb vss 20f

* Carries the period into the control block
vper    per  0  {period}

* A 0.2 ns step limit stalls at 68 periods on the high range, so 0.25 ns is used
.tran   0.1n {73*period} 0 0.25n

.control
set num_threads=1
run

let per   = v(per)[0]
let vsup  = v(vdd)[0]
let cycle = 9*per
let tend  = time[length(time)-1]
if tend < 72.9*per
  echo "error: transient stopped early"
  quit 1
end

* decisions in cycles 1, 3, 5 and 7
let wrong = 0
let worst = 0
foreach k 1 3 5 7
  let t0     = $k*cycle
  let expect = ($k eq 1) + ($k eq 5)
  let open   = (time gt t0+5.5*per) * (time lt t0+7*per)
  let tstb   = vecmin(time + 1 - open*(v(strobe) gt vsup/2))
  let after  = (time gt tstb) * (time lt t0+7*per)
  let tbit   = vecmin(time + 1 - after*(v(bit) gt 0.9*vsup))
  let tbitb  = vecmin(time + 1 - after*(v(bitb) gt 0.9*vsup))
  let first  = tbit
  if tbitb < tbit
    let first = tbitb
  end
  if first ge 1
    echo "error: no full-swing decision in cycle $k"
    quit 1
  end
  let said = tbit lt tbitb
  if (said ne expect) | ((tbit lt 1) & (tbitb lt 1))
    let wrong = wrong + 1
  end
  if first - tstb > worst
    let worst = first - tstb
  end
end

let resolve = worst*1e9
echo "wrong_decisions = $&wrong"
echo "resolve_ns = $&resolve"
.endc
.end
