zebsi currents: bias currents of the analog blocks with the cells parked
* ------------------------------------------------------------------------------
* currents.sp    J, subtractor and dump holder currents in idle
* ------------------------------------------------------------------------------

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_dump.spice
.include ../circuits/zebsi_memcell.spice
.include ../circuits/zebsi_subtractor.spice

.param hirange=0
.param tclk={hirange ? 62.5n : 250n}
.param fs={hirange ? 40u : 10u}
.param edge=1n

* ==============================================================================
* Supply, reference, range
* ==============================================================================
vdd    vdd   0     {vdd}
iref   vdd   iref  10u
vrng   rsrc  0     {hirange*vdd}
rrng   rsrc  hirange 50
vlo    lo    0     0
vhi    hi    0     {vdd}

* ==============================================================================
* Input, on the dump
* ==============================================================================
iin    0     isrc  {0.5*fs}
rin    isrc  0     20meg
cin    isrc  0     0.5p
vamin  isrc  dump  0

* ==============================================================================
* Idle controls
* ==============================================================================
* H samples the dump for four clocks and then holds there, as after a
* conversion. A and B stay on the dump diode-connected, as under reset, and
* so do the input and the subtractor.
vgh    p1    0     pwl(0 {vdd} {4*tclk} {vdd} {4*tclk+edge} 0)
vghb   p2    0     pwl(0 0 {4*tclk} 0 {4*tclk+edge} {vdd})
r1     p1    gh    50
r2     p2    ghb   50

* ==============================================================================
* Converter blocks
* ==============================================================================
xbias  iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias
xdump  dump vpark vbn vbnc vbp rng rngb vdd 0 zebsi_dump
* The cells are instantiated on their own, outside zebsi_core, because the
* drawn core's extracted devices have no names to probe; their outputs sit
* on the dump node as the parked outputs do.
xh     dump  gh    ghb   vbn   vbnc  vbpc  rng   rngb  vdd   0  zebsi_memcell jlegs=2
xa     dump  hi    lo    vbn   vbnc  vbpc  rng   rngb  vdd   0  zebsi_memcell jlegs=1
xb     dump  hi    lo    vbn   vbnc  vbpc  rng   rngb  vdd   0  zebsi_memcell jlegs=1
xsub   dump dump dump lo hi lo hi hi lo iref vbnc rng rngb vdd 0 zebsi_subtractor

.csparam tclk={tclk} fs={fs}
.tran {tclk/50} {12*tclk} 0 {tclk/50}

* J legs of the three cells, subtractor legs, the holder's standing source
.save @m.xh.xj1.msky130_fd_pr__nfet_01v8[id] @m.xh.xj2.msky130_fd_pr__nfet_01v8[id]
+ @m.xh.xj3.msky130_fd_pr__nfet_01v8[id] @m.xh.xj4.msky130_fd_pr__nfet_01v8[id]
+ @m.xa.xj1.msky130_fd_pr__nfet_01v8[id] @m.xa.xj2.msky130_fd_pr__nfet_01v8[id]
+ @m.xa.xj3.msky130_fd_pr__nfet_01v8[id] @m.xa.xj4.msky130_fd_pr__nfet_01v8[id]
+ @m.xb.xj1.msky130_fd_pr__nfet_01v8[id] @m.xb.xj2.msky130_fd_pr__nfet_01v8[id]
+ @m.xb.xj3.msky130_fd_pr__nfet_01v8[id] @m.xb.xj4.msky130_fd_pr__nfet_01v8[id]
+ @m.xsub.xm1.msky130_fd_pr__nfet_01v8[id] @m.xsub.xm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xsub.xm3.msky130_fd_pr__nfet_01v8[id] @m.xsub.xm4.msky130_fd_pr__nfet_01v8[id]
+ @m.xsub.xpark.msky130_fd_pr__pfet_01v8[id]
+ @m.xdump.xsrc.msky130_fd_pr__pfet_01v8[id] @m.xdump.xsrch.msky130_fd_pr__pfet_01v8[id]
+ v(dump) v(vmid)

.control
set num_threads=1
run

let tend = time[length(time)-1]
if tend < 11.9*tclk
  echo "error: transient stopped early"
  quit 1
end

* ==============================================================================
* Currents over the last four clocks
* ==============================================================================
let jh = @m.xh.xj1.msky130_fd_pr__nfet_01v8[id] + @m.xh.xj2.msky130_fd_pr__nfet_01v8[id]
+      + @m.xh.xj3.msky130_fd_pr__nfet_01v8[id] + @m.xh.xj4.msky130_fd_pr__nfet_01v8[id]
let ja = @m.xa.xj1.msky130_fd_pr__nfet_01v8[id] + @m.xa.xj2.msky130_fd_pr__nfet_01v8[id]
+      + @m.xa.xj3.msky130_fd_pr__nfet_01v8[id] + @m.xa.xj4.msky130_fd_pr__nfet_01v8[id]
let jb = @m.xb.xj1.msky130_fd_pr__nfet_01v8[id] + @m.xb.xj2.msky130_fd_pr__nfet_01v8[id]
+      + @m.xb.xj3.msky130_fd_pr__nfet_01v8[id] + @m.xb.xj4.msky130_fd_pr__nfet_01v8[id]
* The range legs that are parked at vdd take their current from there
let isub = @m.xsub.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xsub.xm2.msky130_fd_pr__nfet_01v8[id]
+        + @m.xsub.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xsub.xm4.msky130_fd_pr__nfet_01v8[id]
+        - abs(@m.xsub.xpark.msky130_fd_pr__pfet_01v8[id])
let istand = abs(@m.xdump.xsrc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdump.xsrch.msky130_fd_pr__pfet_01v8[id])
let from = 8*tclk
let to = 12*tclk
meas tran jhx avg jh     from=$&from to=$&to
meas tran jax avg ja     from=$&from to=$&to
meas tran jbx avg jb     from=$&from to=$&to
meas tran isx avg isub   from=$&from to=$&to
meas tran idx avg istand from=$&from to=$&to
meas tran vdx avg v(dump) from=$&from to=$&to
meas tran vmx avg v(vmid) from=$&from to=$&to

* ==============================================================================
* Against the range table: J of H 2 FS, of A and B 1 FS, subtractor 1 FS
* ==============================================================================
let eh = 100 * abs(jhx / (2*fs) - 1)
let ea = 100 * abs(jax / fs - 1)
let eb = 100 * abs(jbx / fs - 1)
let es = 100 * abs(isx / fs - 1)
let worst = max(max(eh, ea), max(eb, es))
let j_h_ua = 1e6 * jhx
let j_a_ua = 1e6 * jax
let j_b_ua = 1e6 * jbx
let subtractor_ua = 1e6 * isx
let dump_standing_ua = 1e6 * idx
let dump_offset_mv = 1000 * (vdx - vmx)
echo "errors in percent: h $&eh a $&ea b $&eb subtractor $&es"
echo "dump_offset_mv = $&dump_offset_mv"
echo "j_h_ua = $&j_h_ua"
echo "j_a_ua = $&j_a_ua"
echo "j_b_ua = $&j_b_ua"
echo "subtractor_ua = $&subtractor_ua"
echo "dump_standing_ua = $&dump_standing_ua"
echo "currents_error_pct = $&worst"
.endc
.end
