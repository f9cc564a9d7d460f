zebsi settling: memory cells sampling for one clock against eight
* ------------------------------------------------------------------------------
* settling.sp    held-current change from one to eight sampling clocks
* ------------------------------------------------------------------------------
* The memcell transfers, run twice: first as in a conversion, where H samples
* the input for four clocks and A samples H for one, then with eight clocks
* for each, where both have settled.

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_dump.spice
.include ../circuits/zebsi_drivers.spice
.include ../circuits/zebsi_memcell.spice
.include ../circuits/zebsi_core.spice
.include ../circuits/zebsi_subtractor.spice

.param hirange=1
.param clocks=1
.param hclocks={max(clocks, 4)}
.param tclk={hirange ? 62.5n : 250n}
.param fs={hirange ? 40u : 10u}
.param frame={23*tclk}
.param edge=1n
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
* 23 clocks a frame in both runs, so every hold lasts as long. H samples the
* input for m clocks up to clock 9 and holds into the first meter in 10 and
* 11. It is parked on the dump until A samples it for n clocks up to clock
* 21, and A holds into the second meter in 22.
vin_h  p1 0 pulse(0 {vdd} {(9-hclocks)*tclk}  {edge} {edge} {(hclocks+1)*tclk-edge} {frame})
vin_d  p2 0 pulse({vdd} 0 {(9-hclocks)*tclk}  {edge} {edge} {(hclocks+1)*tclk-edge} {frame})
vgh    p3 0 pulse(0 {vdd} {(9-hclocks)*tclk}  {edge} {edge} {hclocks*tclk-edge}     {frame})
vmh    p8 0 pulse(0 {vdd} {10*tclk}          {edge} {edge} {2*tclk+3n}            {frame})
vh_d   p9 0 pwl(0 {vdd} {(9-hclocks)*tclk} {vdd} {(9-hclocks)*tclk+edge} 0
+               {12*tclk} 0 {12*tclk+edge} {vdd} {(21-clocks)*tclk} {vdd} {(21-clocks)*tclk+edge} 0
+               {22*tclk} 0 {22*tclk+edge} {vdd} {frame} {vdd}) r=0
va_h   p5 0 pulse(0 {vdd} {(21-clocks)*tclk} {edge} {edge} {(clocks+1)*tclk-edge} {frame})
vga    p4 0 pulse({vdd} 0 {21*tclk}          {edge} {edge} {2*tclk-edge}          {frame})
va_c   p6 0 pulse(0 {vdd} {22*tclk}          {edge} {edge} {tclk-edge}            {frame})
va_d   p7 0 pulse({vdd} 0 {(21-clocks)*tclk} {edge} {edge} {(clocks+2)*tclk-edge} {frame})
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

.csparam tclk={tclk} fs={fs} frame={frame}
* The row resolves 0.01% FS of a 40 uA current, 4 nA, which is what the
* sign-off's reltol of 1e-4 allows on that current. With it the figure moved
* between 0.005% and 0.027% FS from one netlist to the next and with the time
* step at ss_cold; with 1e-5 it holds to 0.0003% FS from tclk/50 to tclk/100.
.options reltol=1e-5
.tran {tclk/50} {5*frame} 0 {tclk/50}
.save vamin#branch vamh#branch vamc#branch

.control
set num_threads=1

* ==============================================================================
* As in a conversion
* ==============================================================================
run
set short = $curplot
foreach k 0 1 2 3 4
  let t0 = $k * frame
  let a1 = t0 + 8.5*tclk
  let b1 = t0 + 9*tclk - 2e-9
  let a2 = t0 + 11*tclk
  let b2 = t0 + 12*tclk
  let a3 = t0 + 22.5*tclk
  let b3 = t0 + 23*tclk - 2e-9
  meas tran iinx avg i(vamin) from=$&a1 to=$&b1
  meas tran ihx  avg i(vamh)  from=$&a2 to=$&b2
  meas tran iax  avg i(vamc)  from=$&a3 to=$&b3
  let eh$k = 100 * (ihx - iinx) / fs
  let ea$k = 100 * (-iax - ihx) / fs
end

* ==============================================================================
* Eight clocks for each cell
* ==============================================================================
alterparam clocks=8
reset
run
let worst = 0
let single = 0
let settled = 0
foreach k 0 1 2 3 4
  let t0 = $k * frame
  let a1 = t0 + 8.5*tclk
  let b1 = t0 + 9*tclk - 2e-9
  let a2 = t0 + 11*tclk
  let b2 = t0 + 12*tclk
  let a3 = t0 + 22.5*tclk
  let b3 = t0 + 23*tclk - 2e-9
  meas tran iinx avg i(vamin) from=$&a1 to=$&b1
  meas tran ihx  avg i(vamh)  from=$&a2 to=$&b2
  meas tran iax  avg i(vamc)  from=$&a3 to=$&b3
  let eh = 100 * (ihx - iinx) / fs
  let ea = 100 * (-iax - ihx) / fs
  let eh1 = {$short}.eh$k
  let ea1 = {$short}.ea$k
  let dh = abs(eh1 - eh)
  let da = abs(ea1 - ea)
  echo "frame $k: short err_h $&eh1 err_a $&ea1, eight clocks err_h $&eh err_a $&ea"
  let worst = max(worst, max(dh, da))
  let single = max(single, max(abs(eh1), abs(ea1)))
  let settled = max(settled, max(abs(eh), abs(ea)))
end
echo "short_error_pct = $&single"
echo "eight_clock_error_pct = $&settled"
echo "settling_change_pct = $&worst"
.endc
.end
