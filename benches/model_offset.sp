zebsi model offset: decision threshold of the comparator
* ------------------------------------------------------------------------------
* model_offset.sp    comparator threshold from a stepped bench current
* ------------------------------------------------------------------------------
* The comparator runs the bit-cycle clocks 5 to 7 of the converter, with a
* bench current into ncmp in place of the cells and the subtractor. A MIM
* capacitor on ncmp matches the one that stands in for them on nref.

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_dump.spice
.include ../circuits/zebsi_drivers.spice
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

* Current into ncmp in each cycle, in LSB; cycle 0 only settles the offset
* store and is not read
.param c0 = -1
.param c1 = -1
.param c2 = -0.5
.param c3 = -0.25
.param c4 = -0.125
.param c5 = 0
.param c6 = 0.125
.param c7 = 0.25
.param c8 = 0.5
.param c9 = 1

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
* As in comparator.sp: join in clocks 5 to 7, release at the rising edge of
* clock 6 and strobe at its falling edge
va_c    p_a_c    0 pulse(0 {vdd} {6*period} {edge} {edge} {3*period-edge} {cycle})
vrst    p_rst    0 pulse({vdd} 0 {7*period} {edge} {edge} {1*period-edge} {cycle})
vstrobe p_strobe 0 pulse(0 {vdd} {7.5*period} {edge} {edge} {1*period-edge} {cycle})
ra_c    p_a_c    l_a_c    50
rrst    p_rst    l_rst    50
rstrobe p_strobe l_strobe 50
vlo     lo       0 0

xdrv    lo lo lo lo l_a_c lo lo lo lo lo lo lo lo lo lo l_rst l_strobe
+       in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb a_d a_db b_h b_hb b_c b_cb b_d b_db
+       s_h s_hb s_c s_cb s_d s_db gh ghb ga gab gb gbb rst rstb strobe strobeb vdd 0 zebsi_drivers

* ==============================================================================
* Bench current and comparator
* ==============================================================================
.param ta = {6*period}
.param tb = {9*period}
iin     0     ncmp  pwl(0 0
+  {0*cycle+ta} 0 {0*cycle+ta+edge} {c0*lsb}  {0*cycle+tb} {c0*lsb}  {0*cycle+tb+edge} 0
+  {1*cycle+ta} 0 {1*cycle+ta+edge} {c1*lsb}  {1*cycle+tb} {c1*lsb}  {1*cycle+tb+edge} 0
+  {2*cycle+ta} 0 {2*cycle+ta+edge} {c2*lsb}  {2*cycle+tb} {c2*lsb}  {2*cycle+tb+edge} 0
+  {3*cycle+ta} 0 {3*cycle+ta+edge} {c3*lsb}  {3*cycle+tb} {c3*lsb}  {3*cycle+tb+edge} 0
+  {4*cycle+ta} 0 {4*cycle+ta+edge} {c4*lsb}  {4*cycle+tb} {c4*lsb}  {4*cycle+tb+edge} 0
+  {5*cycle+ta} 0 {5*cycle+ta+edge} {c5*lsb}  {5*cycle+tb} {c5*lsb}  {5*cycle+tb+edge} 0
+  {6*cycle+ta} 0 {6*cycle+ta+edge} {c6*lsb}  {6*cycle+tb} {c6*lsb}  {6*cycle+tb+edge} 0
+  {7*cycle+ta} 0 {7*cycle+ta+edge} {c7*lsb}  {7*cycle+tb} {c7*lsb}  {7*cycle+tb+edge} 0
+  {8*cycle+ta} 0 {8*cycle+ta+edge} {c8*lsb}  {8*cycle+tb} {c8*lsb}  {8*cycle+tb+edge} 0
+  {9*cycle+ta} 0 {9*cycle+ta+edge} {c9*lsb}  {9*cycle+tb} {c9*lsb}  {9*cycle+tb+edge} 0)
xcin    ncmp  0  sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xcmp    ncmp dump rst rstb a_c strobe strobeb bit bitb vbp vdd 0 zebsi_comparator
xcbit   bit   0  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcbitb  bitb  0  sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.save v(bit) v(bitb)
.csparam period={period} vsup={vdd}
.csparam c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8} c9={c9}

.control
set num_threads=1
let tstop = 90*period
let tstep = period/50
tran $&tstep $&tstop 0 $&tstep
let tend = time[length(time)-1]
if tend < tstop - 0.1*period
  echo "Error: offset transient stopped early"
  quit 1
end

* ==============================================================================
* Decisions
* ==============================================================================
* Read a quarter clock after the strobe's edge would have made the bit full
* swing, a quarter clock before the strobe falls
let lowest = 2
let highest = -2
let k = 1
foreach level $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8 $&c9
  let at = k*9*period + 8.25*period
  let high = -1
  let low = -1
  meas tran high find v(bit) at=$&at
  meas tran low find v(bitb) at=$&at
  if (high < 0) | (low < 0)
    echo "Error: no decision in cycle $&k"
    quit 1
  end
  let said = -1
  if (high gt 0.9*vsup) & (low lt 0.1*vsup)
    let said = 1
  end
  if (low gt 0.9*vsup) & (high lt 0.1*vsup)
    let said = 0
  end
  if said < 0
    echo "Error: decision not full swing in cycle $&k"
    quit 1
  end
  echo "cycle $&k: current $level LSB bit $&said"
  if said eq 1
    let lowest = min(lowest, $level)
  else
    let highest = max(highest, $level)
  end
  let k = k + 1
end

if (lowest gt 1) | (highest lt -1) | (highest gt lowest)
  echo "Error: decisions do not change once from 0 to 1 within 1 LSB"
  quit 1
end
let offset = (lowest + highest) / 2
let step = lowest - highest
echo "comparator_offset_lsb = $&offset"
echo "comparator_offset_step_lsb = $&step"
.endc
.end
