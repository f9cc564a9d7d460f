zebsi model excursion: residue fed back to H after the cells join ncmp
* ------------------------------------------------------------------------------
* model_excursion.sp    returned residue after ncmp's excursion, both signs
* ------------------------------------------------------------------------------
* The bit-cycle phases of comparator.sp, except that in the second cycle
* A + B feed H in clocks 8 and 9 as in the converter in place of a bench
* current. H samples 2.5 LSB (2r - FS near -FS, bit 0, subtractor on the
* dump) or 253.5 LSB (near +FS, bit 1, subtractor on H) once. The current
* that the cells deliver into ncmp is read in clock 6 of both cycles, once
* with the reset held throughout and once released at clock 7, so the
* difference in the second cycle is what the first excursion of ncmp left
* in the returned residue. Series sources change the first cycle's phases
* for the second.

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
.param positive = 0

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
vin_h   p_in_h1  0 pulse({vdd} 0 {2*period} {edge} {edge} {7*period-edge} {cycle})
vin_d   p_in_d1  0 pulse(0 {vdd} {2*period} {edge} {edge} {7*period-edge} {cycle})
vgh     p_gh     0 pulse({vdd} 0 {1*period} {edge} {edge} {8*period-edge} {cycle})
vh_d    p_h_d    0 pulse(0 {vdd} {6*period} {edge} {edge} {3*period-edge} {cycle})
vga     p_ga     0 pulse(0 {vdd} {2*period} {edge} {edge} {1*period-edge} {cycle})
vgb     p_gb     0 pulse(0 {vdd} {4*period} {edge} {edge} {1*period-edge} {cycle})
va_h1   p_a_h1   0 pulse(0 {vdd} {2*period} {edge} {edge} {2*period-edge} {cycle})
va_c    p_a_c    0 pulse(0 {vdd} {6*period} {edge} {edge} {3*period-edge} {cycle})
va_d1   p_a_d1   0 pulse({vdd} 0 {2*period} {edge} {edge} {7*period-edge} {cycle})
va_d2   p_a_d2   p_a_d1 pulse(0 {vdd} {4*period} {edge} {edge} {2*period-edge} {cycle})
vb_h1   p_b_h1   0 pulse(0 {vdd} {4*period} {edge} {edge} {2*period-edge} {cycle})
vb_c    p_b_c    0 pulse(0 {vdd} {6*period} {edge} {edge} {3*period-edge} {cycle})
vb_d1   p_b_d1   0 pulse({vdd} 0 {4*period} {edge} {edge} {5*period-edge} {cycle})
vs_h    p_s_h    0 pulse(0 {vdd*positive} {cycle} {edge} {edge} {2*period-edge} {cycle})
vs_c    p_s_c    0 pulse(0 {vdd} {6*period} {edge} {edge} {3*period-edge} {cycle})
vs_d1   p_s_d1   0 pulse({vdd} 0 {6*period} {edge} {edge} {3*period-edge} {cycle})
vs_d2   p_s_d    p_s_d1 pulse(0 {-vdd*positive} {cycle} {edge} {edge} {2*period-edge} {cycle})
vrst    p_rst    0 pulse({vdd} {vdd*hold} {7*period} {edge} {edge} {1*period-edge} {cycle})
vstrobe p_strobe 0 pulse(0 {vdd} {7.5*period} {edge} {edge} {1*period-edge} {cycle})

vin_h2  p_in_h   p_in_h1 pulse(0 {-vdd} {cycle} {edge} {edge} {2*period-edge} {cycle})
rin_h   p_in_h   l_in_h   50
vin_d2  p_in_d   p_in_d1 pulse(0 {vdd} {cycle} {edge} {edge} {2*period-edge} {cycle})
rin_d   p_in_d   l_in_d   50
rgh     p_gh     l_gh     50
rh_d    p_h_d    l_h_d    50
rga     p_ga     l_ga     50
rgb     p_gb     l_gb     50
va_h2   p_a_h    p_a_h1 pulse(0 {vdd} {cycle} {edge} {edge} {2*period-edge} {cycle})
ra_h    p_a_h    l_a_h    50
ra_c    p_a_c    l_a_c    50
va_d3   p_a_d    p_a_d2 pulse(0 {-vdd} {cycle} {edge} {edge} {2*period-edge} {cycle})
ra_d    p_a_d    l_a_d    50
vb_h2   p_b_h    p_b_h1 pulse(0 {vdd} {cycle} {edge} {edge} {2*period-edge} {cycle})
rb_h    p_b_h    l_b_h    50
rb_c    p_b_c    l_b_c    50
vb_d2   p_b_d    p_b_d1 pulse(0 {-vdd} {cycle} {edge} {edge} {2*period-edge} {cycle})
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
* Residue
* ==============================================================================
iin     0     isrc  {(positive ? 253.5 : 2.5)*lsb}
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

xcmp    ncmp dump rst rstb a_c strobe strobeb bit bitb vbp vdd 0 zebsi_comparator
xcbit   bit   0  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcbitb  bitb  0  sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.save i(vmeter) v(ncmp)
.csparam period={period} lsb={lsb} cycle={cycle}

.control
set num_threads=1
let tstop = cycle + 7*period
let tstep = period/50

* ==============================================================================
* Each sign with the reset held, then released
* ==============================================================================
* Printed per FS of the first cycle's 2r - FS, as the error that the
* returned residue takes into H, in LSB
foreach sign 0 1
  let readings = vector(4)
  let k = 0
  foreach held 1 0
    alterparam positive = $sign
    alterparam hold = $held
    reset
    tran $&tstep $&tstop 0 $&tstep
    foreach cycle 0 1
      let t1 = $cycle*cycle + 6*period
      let t2 = t1 + period
      let mean = 0
      meas tran mean avg i(vmeter) from=$&t1 to=$&t2
      let readings[k] = mean/lsb
      let k = k + 1
    end
    let t3 = 7*period
    let t4 = t3 + period
    let low = 0
    let high = 0
    meas tran low min v(ncmp) from=$&t3 to=$&t4
    meas tran high max v(ncmp) from=$&t3 to=$&t4
    let first = readings[k-2]
    let second = readings[k-1]
    echo "sign $sign held $held: first cycle $&first LSB, second $&second LSB, ncmp $&low to $&high V"
  end
  let node = readings[0]/256
  let error = (readings[3] - readings[1])/2
  let per_fs = error/abs(node)
  if abs(node) lt 0.75
    echo "Error: first cycle 2r - FS is $&node FS, expected within a quarter of plus or minus FS"
    quit 1
  end
  if $sign eq 0
    echo "excursion_negative_node_fs = $&node"
    echo "excursion_negative_lsb_per_fs = $&per_fs"
  else
    echo "excursion_positive_node_fs = $&node"
    echo "excursion_positive_lsb_per_fs = $&per_fs"
  end
end
.endc
.end
