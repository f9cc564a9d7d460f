zebsi memcell: held-current error of H and A
* ------------------------------------------------------------------------------
* memcell.sp    transmission error of the loop and doubling cells
* ------------------------------------------------------------------------------
* H samples the input, then holds into a measurement node; A samples H and
* holds into a second one. Both measurement nodes are bench sources that
* copy vmid, the cells' sampling voltage, with an ammeter in series.

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_dump.spice
.include ../circuits/zebsi_drivers.spice
.include ../circuits/zebsi_memcell.spice
.include ../circuits/zebsi_core.spice
.include ../circuits/zebsi_subtractor.spice

.param hirange=0
.param tclk={hirange ? 62.5n : 250n}
.param fs={hirange ? 40u : 10u}
.param frame={9*tclk}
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
* Input: -0.25, 0, 0.5, 1.0 and 1.25 FS, one a frame
* ==============================================================================
iin    0     isrc  pwl(0 {-0.25*fs} {1*frame} {-0.25*fs} {1*frame+10n} 0
+                  {2*frame} 0 {2*frame+10n} {0.5*fs} {3*frame} {0.5*fs} {3*frame+10n} {1.0*fs}
+                  {4*frame} {1.0*fs} {4*frame+10n} {1.25*fs})
rin    isrc  0     20meg
cin    isrc  0     0.5p
vamin  isrc  nin   0

* ==============================================================================
* Phases
* ==============================================================================
* One frame of nine clocks: H samples in 0 to 2 and opens in 3, holds into
* the first meter in 4 and 5, A samples H in 6, opens in 7, and holds into
* the second meter in 8 while H is parked on the dump.
vin_h  p1 0 pulse({vdd} 0 {4*tclk}     {edge} {edge} {5*tclk-edge} {frame})
vin_d  p2 0 pulse(0 {vdd} {4*tclk}     {edge} {edge} {5*tclk-edge} {frame})
vgh    p3 0 pulse({vdd} 0 {3*tclk+skew} {edge} {edge} {6*tclk-edge} {frame})
vga    p4 0 pulse({vdd} 0 {7*tclk+skew} {edge} {edge} {2*tclk-edge} {frame})
va_h   p5 0 pulse(0 {vdd} {6*tclk}     {edge} {edge} {2*tclk-edge} {frame})
va_c   p6 0 pulse(0 {vdd} {8*tclk}     {edge} {edge} {1*tclk-edge} {frame})
va_d   p7 0 pulse({vdd} 0 {6*tclk}     {edge} {edge} {3*tclk-edge} {frame})
vmh    p8 0 pulse(0 {vdd} {4*tclk}     {edge} {edge} {2*tclk+3n}   {frame})
vh_d   p9 0 pulse(0 {vdd} {8*tclk}     {edge} {edge} {1*tclk-edge} {frame})
r1 p1 l_in_h 50
r2 p2 l_in_d 50
r3 p3 l_gh 50
r4 p4 l_ga 50
r5 p5 l_a_h 50
r6 p6 l_a_c 50
r7 p7 l_a_d 50
r8 p8 mh 50
r9 p9 l_h_d 50
vlo    lo    0     0
vhi    hi    0     {vdd}

* ==============================================================================
* Converter blocks
* ==============================================================================
xbias  iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias
xdump  dump vpark vbn vbnc vbp rng rngb vdd 0 zebsi_dump
xdrv   l_in_h l_in_d l_h_d l_a_h l_a_c l_a_d lo lo hi lo lo hi l_gh l_ga hi lo lo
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
.tran {tclk/50} {5*frame} 0 {tclk/50}

.save vamin#branch vamh#branch vamc#branch v(nin)

.control
set num_threads=1
run

* ==============================================================================
* Held-current error
* ==============================================================================
let worst = 0
foreach k 0 1 2 3 4
  let t0 = $k * frame
  let a1 = t0 + 2*tclk
  let b1 = t0 + 3*tclk
  let a2 = t0 + 5*tclk
  let b2 = t0 + 6*tclk
  let a3 = t0 + 8.5*tclk
  let b3 = t0 + 9*tclk - 2e-9
  meas tran iinx avg i(vamin) from=$&a1 to=$&b1
  meas tran vnx  avg v(nin)    from=$&a1 to=$&b1
  meas tran ihx  avg i(vamh)  from=$&a2 to=$&b2
  meas tran iax  avg i(vamc)  from=$&a3 to=$&b3
  let eh = 100 * (ihx - iinx) / fs
  let ea = 100 * (-iax - ihx) / fs
  echo "frame $k: in $&iinx held_h $&ihx held_a $&iax err_h $&eh err_a $&ea node_v $&vnx"
  let worst = max(worst, max(abs(eh), abs(ea)))
end
echo "transmission_error_pct = $&worst"

.endc
.end
