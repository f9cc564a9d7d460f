zebsi model first: held-current error of the first frames after reset
* ------------------------------------------------------------------------------
* model_first.sp    first frames of H and A after reset
* ------------------------------------------------------------------------------
* The cells and the bias generator start as in the convert deck: operating
* point on the low range with every switch open, hirange raised at the
* start as the sequencer does in reset, reset for three clocks and the
* first frame on the fifth clock edge. Three frames of memcell.sp follow at one input,
* except that the gates of A and B stay open on the dump and A's gate closes
* only in the clock in which it samples H, as in the converter.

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
.param ts={4*tclk}
* Reset ends just ahead of the first frame
.param treset={4*tclk - 3*edge}
.param input_lsb=2.5
.param on={vdd}

* ==============================================================================
* Supply, reference, range
* ==============================================================================
vdd    vdd   0     {vdd}
iref   vdd   iref  10u
vrng   rsrc  0     pwl(0 0 100p 0 {100p+edge} {hirange*vdd})
rrng   rsrc  hirange 50

* ==============================================================================
* Input
* ==============================================================================
iin    0     isrc  {input_lsb*fs/256}
rin    isrc  0     20meg
cin    isrc  0     0.5p
vamin  isrc  nin   0

* ==============================================================================
* Phases
* ==============================================================================
* Every switch open up to the first clock, reset controls to the fourth
* (in_d, h_d, a_d, b_d and the closed gates of A and B), idle controls to ts.
* From ts the frame of memcell.sp repeats. A PWL segment repeats from r to
* its last point, so each frame ends on the level that it starts from.
vin_h  p1 0 pwl(0 0 {ts} 0 {ts+edge} {on} {ts+4*tclk} {on} {ts+4*tclk+edge} 0 {ts+frame} 0) r={ts}
vin_d  p2 0 pwl(0 0 {tclk} 0 {tclk+edge} {on} {ts} {on} {ts+edge} 0 {ts+4*tclk} 0 {ts+4*tclk+edge} {on}
+               {ts+frame} {on}) r={ts}
vgh    p3 0 pwl(0 0 {ts} 0 {ts+edge} {on} {ts+3*tclk} {on} {ts+3*tclk+edge} 0 {ts+frame} 0) r={ts}
vga    p4 0 pwl(0 0 {tclk} 0 {tclk+edge} {on} {treset} {on} {treset+edge} 0 {ts} 0 {ts+6*tclk} 0
+               {ts+6*tclk+edge} {on} {ts+7*tclk} {on} {ts+7*tclk+edge} 0 {ts+frame} 0) r={ts}
va_h   p5 0 pwl(0 0 {ts} 0 {ts+6*tclk} 0 {ts+6*tclk+edge} {on} {ts+8*tclk} {on} {ts+8*tclk+edge} 0
+               {ts+frame} 0) r={ts}
va_c   p6 0 pwl(0 0 {ts} 0 {ts+8*tclk} 0 {ts+8*tclk+edge} {on} {ts+frame-edge} {on} {ts+frame} 0) r={ts}
va_d   p7 0 pwl(0 0 {tclk} 0 {tclk+edge} {on} {ts} {on} {ts+6*tclk} {on} {ts+6*tclk+edge} 0
+               {ts+frame-edge} 0 {ts+frame} {on}) r={ts}
vmh    p8 0 pwl(0 0 {ts} 0 {ts+4*tclk} 0 {ts+4*tclk+edge} {on} {ts+6*tclk+3n} {on} {ts+6*tclk+3n+edge} 0
+               {ts+frame} 0) r={ts}
vh_d   p9 0 pwl(0 0 {tclk} 0 {tclk+edge} {on} {ts} {on} {ts+edge} 0 {ts+8*tclk} 0 {ts+8*tclk+edge} {on}
+               {ts+frame} {on}) r={ts}
vgb    p10 0 pwl(0 0 {tclk} 0 {tclk+edge} {on} {treset} {on} {treset+edge} 0 {ts} 0 {ts+frame} 0) r={ts}
vb_d   p11 0 pwl(0 0 {tclk} 0 {tclk+edge} {on} {ts} {on} {ts+frame} {on}) r={ts}
vs_d   p12 0 pwl(0 0 {tclk} 0 {tclk+edge} {on} {ts} {on} {ts+frame} {on}) r={ts}
r1  p1  l_in_h 50
r2  p2  l_in_d 50
r3  p3  l_gh   50
r4  p4  l_ga   50
r5  p5  l_a_h  50
r6  p6  l_a_c  50
r7  p7  l_a_d  50
r8  p8  mh     50
r9  p9  l_h_d  50
r10 p10 l_gb   50
r11 p11 l_b_d  50
r12 p12 l_s_d  50
vlo    lo    0     0
vhi    hi    0     {vdd}

* ==============================================================================
* Converter blocks
* ==============================================================================
xbias  iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias
xdump  dump vpark vbn vbnc vbp rng rngb vdd 0 zebsi_dump
xdrv   l_in_h l_in_d l_h_d l_a_h l_a_c l_a_d lo lo l_b_d lo lo l_s_d l_gh l_ga l_gb lo lo
+      in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb a_d a_db b_h b_hb b_c b_cb b_d b_db
+      s_h s_hb s_c s_cb s_d s_db gh ghb ga gab gb gbb rst rstb strobe strobeb vdd 0 zebsi_drivers
xcore  nin nh ncmp dump gh ghb ga gab gb gbb in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb
+      a_d a_db b_h b_hb b_c b_cb b_d b_db vbn vbnc vbpc rng rngb vdd 0 zebsi_core
xsub   nh ncmp dump s_h s_hb s_c s_cb s_d s_db iref vbnc rng rngb vdd 0 zebsi_subtractor

* ==============================================================================
* Meters
* ==============================================================================
* The switch to the meter is a kit pair of two fingers, half the steering
* switch a_h
xmhn   nh    mh    mh1   0    sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2
xmhp   nh    mhb   mh1   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2
emhb   mhb   0     hi mh 1
vamh   mh2   mh1   0
emeas1 mh2   0     vmid 0 1
vamc   mc2   ncmp  0
emeas2 mc2   0     vmid 0 1

.csparam tclk={tclk} frame={frame} fs={fs} ts={ts}
.save vamin#branch vamh#branch vamc#branch

.control
set num_threads=1
let tstep = tclk/50
let tstop = ts + 3*frame
tran $&tstep $&tstop 0 $&tstep
let tend = time[length(time)-1]
if tend < tstop - 0.1*tclk
  echo "Error: first-frame transient stopped early"
  quit 1
end

* ==============================================================================
* Held-current error
* ==============================================================================
let errors_h = 0 * vector(3)
let errors_a = 0 * vector(3)
let k = 0
while k < 3
  let t0 = ts + k * frame
  let a1 = t0 + 2*tclk
  let b1 = t0 + 3*tclk
  let a2 = t0 + 5*tclk
  let b2 = t0 + 6*tclk
  let a3 = t0 + 8.5*tclk
  let b3 = t0 + 9*tclk - 2e-9
  meas tran iinx avg i(vamin) from=$&a1 to=$&b1
  meas tran ihx  avg i(vamh)  from=$&a2 to=$&b2
  meas tran iax  avg i(vamc)  from=$&a3 to=$&b3
  let errors_h[k] = 256 * (ihx - iinx) / fs
  let errors_a[k] = 256 * (-iax - ihx) / fs
  let eh = errors_h[k]
  let ea = errors_a[k]
  echo "frame $&k: in $&iinx held_h $&ihx held_a $&iax err_h_lsb $&eh err_a_lsb $&ea"
  let k = k + 1
end

* First frame against the third, in LSB
let first_h = errors_h[0] - errors_h[2]
let first_a = errors_a[0] - errors_a[2]
echo "first_frame_h_lsb = $&first_h"
echo "first_frame_a_lsb = $&first_a"
.endc
.end
