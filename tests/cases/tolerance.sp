zebsi tolerance case: a planted charge step on the loop hold cell
* ------------------------------------------------------------------------------
* tolerance.sp    known injection step against solver tolerances
* ------------------------------------------------------------------------------
* H samples the same input in two frames and holds it into a meter. In the
* second frame a small capacitor steps the held gate as the gate switch
* opens, a held-current error of about 0.1% FS. The printed shift is the
* change of H's error between the frames.

.include ../../circuits/zebsi_bias.spice
.include ../../circuits/zebsi_dump.spice
.include ../../circuits/zebsi_drivers.spice
.include ../../circuits/zebsi_memcell.spice
.include ../../circuits/zebsi_core.spice
.include ../../circuits/zebsi_subtractor.spice

.param hirange=1
.param tclk=62.5n
.param fs=40u
.param frame={7*tclk}
.param edge=1n
* 65 aF moves the held current by about 0.1% FS on the l=1 memory device;
* 42 aF did so on the first device and gave 0.064% on this one
.param plant=65a

vdd    vdd   0     {vdd}
iref   vdd   iref  10u
vrng   rsrc  0     {hirange*vdd}
rrng   rsrc  hirange 50

iin    0     isrc  dc {0.5*fs}
rin    isrc  0     20meg
cin    isrc  0     0.5p
vamin  isrc  nin   0

* H samples in 0 to 2, opens in 3, holds into the meter in 4 and 5, and is
* parked on the dump in 6
vin_h  p1 0 pulse({vdd} 0 {4*tclk} {edge} {edge} {3*tclk-edge} {frame})
vin_d  p2 0 pulse(0 {vdd} {4*tclk} {edge} {edge} {3*tclk-edge} {frame})
vgh    p3 0 pulse({vdd} 0 {3*tclk} {edge} {edge} {4*tclk-edge} {frame})
vmh    p4 0 pulse(0 {vdd} {4*tclk} {edge} {edge} {2*tclk+3n}   {frame})
vh_d   p5 0 pulse(0 {vdd} {6*tclk} {edge} {edge} {1*tclk-edge} {frame})
r1 p1 l_in_h 50
r2 p2 l_in_d 50
r3 p3 l_gh 50
r4 p4 mh 50
r5 p5 l_h_d 50
vlo    lo    0     0
vhi    hi    0     {vdd}

* The planted step: falls with the second frame's gate opening
vplant pstep 0     pwl(0 {vdd} {frame+3*tclk+2n} {vdd} {frame+3*tclk+3n} 0)
cplant pstep xcore.xh.g {plant}

xbias  iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias
xdump  dump vmid vbn vbnc vbp rng rngb vdd 0 zebsi_dump
xdrv   l_in_h l_in_d l_h_d lo lo hi lo lo hi lo lo hi l_gh hi hi lo lo
+      in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb a_d a_db b_h b_hb b_c b_cb b_d b_db
+      s_h s_hb s_c s_cb s_d s_db gh ghb ga gab gb gbb rst rstb strobe strobeb vdd 0 zebsi_drivers
xcore  nin nh ncmp dump gh ghb ga gab gb gbb in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb
+      a_d a_db b_h b_hb b_c b_cb b_d b_db vbn vbnc vbpc rng rngb vdd 0 zebsi_core
xsub   nh ncmp dump s_h s_hb s_c s_cb s_d s_db iref vbnc rng rngb vdd 0 zebsi_subtractor

xmhn   nh    mh    mh1   0    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2
xmhp   nh    mhb   mh1   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2
emhb   mhb   0     hi mh 1
vamh   mh2   mh1   0
emeas1 mh2   0     vmid 0 1
vamc   ncmp  dump  0

.csparam tclk={tclk} frame={frame} fs={fs}
* Step argument and largest step as in the convert bench, the coarsest of
* the benches
.tran {tclk/25} {2*frame} 0 {tclk/25}

.control
set num_threads=1
run
let a0 = 2*tclk
let b0 = 3*tclk
let a1 = 5*tclk
let b1 = 6*tclk
meas tran in0   avg i(vamin) from=$&a0 to=$&b0
meas tran held0 avg i(vamh)  from=$&a1 to=$&b1
let a0 = a0 + frame
let b0 = b0 + frame
let a1 = a1 + frame
let b1 = b1 + frame
meas tran in1   avg i(vamin) from=$&a0 to=$&b0
meas tran held1 avg i(vamh)  from=$&a1 to=$&b1
let shift = 100 * ((held1 - in1) - (held0 - in0)) / fs
echo "shift_pct = $&shift"
.endc
.end
