zebsi core: held-current error of H and A, steered by bench phases
* ------------------------------------------------------------------------------
* core.sp    transmission error of the drawn core alone
* ------------------------------------------------------------------------------
* Every switch of the core is driven by its own bench source through 50 ohm,
* with its complement, so no driver block is in the loop. The biases and vmid
* come from the bias block on the bench reference. The dump node is a copy of
* vmid through 100 ohm.

.include ../circuits/zebsi_bias.spice

.param hirange=0
.param tclk={hirange ? 62.5n : 250n}
.param fs={hirange ? 40u : 10u}
.param frame={9*tclk}
.param edge=1n

* ==============================================================================
* Supply, reference, range
* ==============================================================================
vdd    vdd   0     {vdd}
iref   vdd   iref  10u
vrng   rsrc  0     {hirange*vdd}
rrng   rsrc  hirange 50
xbias  iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias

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
* One frame of nine clocks: H samples the input in 0 to 2, opens in 3 and
* holds into the first meter in 4 and 5; A samples H in 6, opens in 7 and
* holds into the second meter (ncmp) in 8, while H is parked on the dump.
* Each switch closes before the one it replaces opens, by 3 ns.
.param on=3n
vp1  p1  0 pulse({vdd} 0 {4*tclk}      {edge} {edge} {5*tclk-edge-on} {frame})
vp2  p2  0 pulse(0 {vdd} {4*tclk-on}   {edge} {edge} {5*tclk-edge+on} {frame})
vp3  p3  0 pulse({vdd} 0 {3*tclk}      {edge} {edge} {6*tclk-edge}    {frame})
vp4  p4  0 pulse({vdd} 0 {7*tclk}      {edge} {edge} {2*tclk-edge}    {frame})
vp5  p5  0 pulse(0 {vdd} {6*tclk}      {edge} {edge} {2*tclk-edge}    {frame})
vp6  p6  0 pulse(0 {vdd} {8*tclk-on}   {edge} {edge} {1*tclk-edge+on} {frame})
vp7  p7  0 pulse({vdd} 0 {6*tclk+on}   {edge} {edge} {3*tclk-edge-2*on} {frame})
vp8  p8  0 pulse(0 {vdd} {4*tclk-on}   {edge} {edge} {2*tclk+on}      {frame})
vp9  p9  0 pulse(0 {vdd} {8*tclk-on}   {edge} {edge} {1*tclk-edge+on} {frame})

* Each phase and its complement, through 50 ohm
.subckt phase p on onb vdd
rx   p    on   50
ebx  q    0    vdd p 1
rbx  q    onb  50
.ends phase
xin_h  p1  in_h in_hb vdd phase
xin_d  p2  in_d in_db vdd phase
xgh    p3  gh   ghb   vdd phase
xga    p4  ga   gab   vdd phase
xa_h   p5  a_h  a_hb  vdd phase
xa_c   p6  a_c  a_cb  vdd phase
xa_d   p7  a_d  a_db  vdd phase
xmh    p8  mh   mhb   vdd phase
xh_d   p9  h_d  h_db  vdd phase
vlo    lo    0     0
vhi    hi    0     {vdd}

* ==============================================================================
* Core
* ==============================================================================
* B stays on the dump with its gate closed; its steering to nh and ncmp is off.
xcore  nin nh ncmp dump gh ghb ga gab hi lo in_h in_hb in_d in_db h_d h_db a_h a_hb
+      a_c a_cb a_d a_db lo hi lo hi hi lo vbn vbnc vbpc rng rngb vdd 0 zebsi_core

* ==============================================================================
* Dump and meters
* ==============================================================================
edump  dsrc  0     vmid 0 1
rdump  dsrc  dump  100
* The switch to the first meter is a kit pair of two fingers, half the
* steering switch a_h through which H delivers to A, so H delivers to the
* meter across the larger drop
xmhn   nh    mh    mh1   0    sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xmhp   nh    mhb   mh1   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
vamh   mh2   mh1   0
emeas1 mh2   0     vmid 0 1
vamc   mc2   ncmp  0
emeas2 mc2   0     vmid 0 1

.csparam tclk={tclk} frame={frame} fs={fs}
.tran {tclk/50} {5*frame} 0 {tclk/50}

.control
set num_threads=1
run
let worst = 0
foreach k 0 1 2 3 4
  let t0 = $k * frame
  let a1 = t0 + 2*tclk
  let b1 = t0 + 3*tclk
  let a2 = t0 + 5*tclk
  let b2 = t0 + 6*tclk
  let a3 = t0 + 8.5*tclk
  let b3 = t0 + 9*tclk - 4e-9
  meas tran iinx avg i(vamin) from=$&a1 to=$&b1
  meas tran ihx  avg i(vamh)  from=$&a2 to=$&b2
  meas tran iax  avg i(vamc)  from=$&a3 to=$&b3
  let eh = 100 * (ihx - iinx) / fs
  let ea = 100 * (-iax - ihx) / fs
  echo "frame $k: in $&iinx held_h $&ihx held_a $&iax err_h $&eh err_a $&ea"
  let worst = max(worst, max(abs(eh), abs(ea)))
end
echo "held_error_pct = $&worst"
.endc
.end
