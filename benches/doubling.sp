zebsi doubling: A plus B against twice the current that H delivers
* ------------------------------------------------------------------------------
* doubling.sp    ratio-independent doubling of the residue
* ------------------------------------------------------------------------------
* H samples the residue and holds it into a meter. A and then B sample H,
* and both hold into a second meter. Both meters are bench sources that
* copy vmid, the cells' sampling voltage.

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_dump.spice
.include ../circuits/zebsi_drivers.spice
.include ../circuits/zebsi_memcell.spice
.include ../circuits/zebsi_core.spice
.include ../circuits/zebsi_subtractor.spice

.param hirange=0
.param tclk={hirange ? 62.5n : 250n}
.param fs={hirange ? 40u : 10u}
.param frame={12*tclk}
.param edge=1n
* Delay of the gate-switch phases against the steering phases
.param skew=0

* ==============================================================================
* Supply, reference, range
* ==============================================================================
vdd    vdd   0     {vdd}
iref   vdd   iref  10u
vrng   rsrc  0     {hirange*vdd}
rrng   rsrc  hirange 50

* ==============================================================================
* Residue: 0.1, 0.5 and 0.9 FS, one a frame
* ==============================================================================
iin    0     isrc  pwl(0 {0.1*fs} {1*frame} {0.1*fs} {1*frame+10n} {0.5*fs}
+                  {2*frame} {0.5*fs} {2*frame+10n} {0.9*fs})
rin    isrc  0     20meg
cin    isrc  0     0.5p
vamin  isrc  nin   0

* ==============================================================================
* Phases
* ==============================================================================
* Twelve clocks a frame: H samples in 0 to 2 and opens in 3, holds into the
* first meter in 4 and 5, A samples H in 6 and opens in 7, B samples H in 8
* and opens in 9, then A and B hold into the second meter in 10 and 11
* while H is parked on the dump.
vin_h  p1  0 pulse({vdd} 0 {4*tclk}  {edge} {edge} {8*tclk-edge}  {frame})
vin_d  p2  0 pulse(0 {vdd} {4*tclk}  {edge} {edge} {8*tclk-edge}  {frame})
vgh    p3  0 pulse({vdd} 0 {3*tclk+skew} {edge} {edge} {9*tclk-edge}  {frame})
vmh    p4  0 pulse(0 {vdd} {4*tclk}  {edge} {edge} {2*tclk+3n}    {frame})
va_h   p5  0 pulse(0 {vdd} {6*tclk}  {edge} {edge} {2*tclk-edge}  {frame})
vga    p6  0 pulse({vdd} 0 {7*tclk+skew} {edge} {edge} {5*tclk-edge}  {frame})
va_c   p7  0 pulse(0 {vdd} {10*tclk} {edge} {edge} {2*tclk-edge}  {frame})
va_d   p8  0 pwl(0 {vdd} {6*tclk} {vdd} {6*tclk+edge} 0 {8*tclk} 0 {8*tclk+edge} {vdd}
+                {10*tclk} {vdd} {10*tclk+edge} 0 {frame-edge} 0 {frame} {vdd}) r=0
vb_h   p9  0 pulse(0 {vdd} {8*tclk}  {edge} {edge} {2*tclk-edge}  {frame})
vgb    p10 0 pulse({vdd} 0 {9*tclk+skew} {edge} {edge} {11*tclk-edge} {frame})
vb_c   p11 0 pulse(0 {vdd} {10*tclk} {edge} {edge} {2*tclk-edge}  {frame})
vb_d   p12 0 pulse({vdd} 0 {8*tclk}  {edge} {edge} {4*tclk-edge}  {frame})
vh_d   p13 0 pulse(0 {vdd} {10*tclk} {edge} {edge} {2*tclk-edge}  {frame})
r1  p1  l_in_h 50
r2  p2  l_in_d 50
r3  p3  l_gh   50
r4  p4  mh     50
r5  p5  l_a_h  50
r6  p6  l_ga   50
r7  p7  l_a_c  50
r8  p8  l_a_d  50
r9  p9  l_b_h  50
r10 p10 l_gb   50
r11 p11 l_b_c  50
r12 p12 l_b_d  50
r13 p13 l_h_d  50
vlo    lo    0     0
vhi    hi    0     {vdd}

* ==============================================================================
* Converter blocks
* ==============================================================================
xbias  iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias
xdump  dump vpark vbn vbnc vbp rng rngb vdd 0 zebsi_dump
xdrv   l_in_h l_in_d l_h_d l_a_h l_a_c l_a_d l_b_h l_b_c l_b_d lo lo hi l_gh l_ga l_gb lo lo
+      in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb a_d a_db b_h b_hb b_c b_cb b_d b_db
+      s_h s_hb s_c s_cb s_d s_db gh ghb ga gab gb gbb rst rstb strobe strobeb vdd 0 zebsi_drivers
xcore  nin nh ncmp dump gh ghb ga gab gb gbb in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb
+      a_d a_db b_h b_hb b_c b_cb b_d b_db vbn vbnc vbpc rng rngb vdd 0 zebsi_core
xsub   nh ncmp dump s_h s_hb s_c s_cb s_d s_db iref vbnc rng rngb vdd 0 zebsi_subtractor

* ==============================================================================
* Meters
* ==============================================================================
* The switch to the first meter is a kit pair of two fingers, half the
* steering switch a_h through which H delivers to A, so H delivers to the
* meter across the larger drop
xmhn   nh    mh    mh1   0    sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2
xmhp   nh    mhb   mh1   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2
emhb   mhb   0     hi mh 1
vamh   mh2   mh1   0
emeas1 mh2   0     vmid 0 1
vamc   mc2   ncmp  0
emeas2 mc2   0     vmid 0 1

.csparam tclk={tclk} frame={frame} fs={fs}
.tran {tclk/50} {3*frame} 0 {tclk/50}

.control
set num_threads=1
run
let worst = 0
foreach k 0 1 2
  let t0 = $k * frame
  let a1 = t0 + 5*tclk
  let b1 = t0 + 6*tclk
  let a2 = t0 + 11*tclk
  let b2 = t0 + 12*tclk - 2e-9
  meas tran ihx  avg i(vamh) from=$&a1 to=$&b1
  meas tran iabx avg i(vamc) from=$&a2 to=$&b2
  let e = 100 * (-iabx - 2*ihx) / fs
  echo "frame $k: held_h $&ihx held_ab $&iabx err $&e"
  let worst = max(worst, abs(e))
end
echo "error_pct = $&worst"
.endc
.end
