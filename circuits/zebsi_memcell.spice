* ------------------------------------------------------------------------------
* zebsi_memcell.spice    cascoded second-generation current memory cell
* ------------------------------------------------------------------------------
* jlegs sets J in unit legs of FS: 1 for A and B, 2 for H. The range pin
* switches legs at their cascode gates, so the held gate and its
* capacitance are the same on both ranges.

.subckt zebsi_memcell d sg sgb vbn vbnc vbpc rng rngb vdd vss jlegs=1

* ==============================================================================
* Memory legs
* ==============================================================================
* Wide PMOS in weak inversion (W/L 96) to keep Vsg low for the headroom of
* the NMOS stack; l=1 for output resistance and matching
xm1    x1    g     vdd   vdd  sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8
xm2    x2    g     vdd   vdd  sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8
xm3    x3    g     vdd   vdd  sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8
xm4    x4    g     vdd   vdd  sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8
* Memory and cascode at l=1: with both at l=0.5 the 0.3 V that the node moves
* between sampling and delivering cost 0.25% FS (memcell bench, high, tt);
* a wider cascode took the loop to 37 degrees, so W/L of the cascode is 24.
xmc1   d     vbpc  x1    vdd  sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2
xmc2   d     pc    x2    vdd  sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2
xmc3   d     pc    x3    vdd  sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2
xmc4   d     pc    x4    vdd  sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2

* ==============================================================================
* J legs
* ==============================================================================
xj1    y1    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w={16*jlegs} l=1 nf={2*jlegs}
xj2    y2    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w={16*jlegs} l=1 nf={2*jlegs}
xj3    y3    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w={16*jlegs} l=1 nf={2*jlegs}
xj4    y4    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w={16*jlegs} l=1 nf={2*jlegs}
xjc1   d     vbnc  y1    vss  sky130_fd_pr__nfet_01v8 w={16*jlegs} l=1 nf={2*jlegs}
xjc2   d     nc    y2    vss  sky130_fd_pr__nfet_01v8 w={16*jlegs} l=1 nf={2*jlegs}
xjc3   d     nc    y3    vss  sky130_fd_pr__nfet_01v8 w={16*jlegs} l=1 nf={2*jlegs}
xjc4   d     nc    y4    vss  sky130_fd_pr__nfet_01v8 w={16*jlegs} l=1 nf={2*jlegs}

* ==============================================================================
* Range legs
* ==============================================================================
* Legs 2 to 4 get their cascode bias on the high range and are cut at the
* cascode gate on the low range. At ss, 1.62 V and -40 C the NMOS that passes
* vbnc is barely on, and a narrow one let the drain swing kick nc for
* microseconds, so it is 8.4 um wide.
xpcn   pc    rng   vbpc  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpcp   pc    rngb  vbpc  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpcu   pc    rng   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xncn   nc    rng   vbnc  vss  sky130_fd_pr__nfet_01v8 w=8.4  l=0.15
xncp   nc    rngb  vbnc  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xncd   nc    rngb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* ==============================================================================
* Gate switch and dummies
* ==============================================================================
* The NMOS pair is low-threshold, because at tt the held gate sits near
* 0.78 V, where a standard NMOS keeps about 90 mV of overdrive. The PMOS
* pair stays standard, since the kit's low-threshold PMOS needs l=0.35.
* Two unit fingers a device; each dummy is one identical finger, shorted,
* on the opposite phase. The shared middle diffusion faces the held gate.
* 1.16 um fingers: at ss, 125 C and 1.62 V both halves keep only about
* 160 mV of overdrive, and with 0.42 um fingers the on-resistance into the
* drain node left the high range's sampling loop 36 degrees and one clock
* 0.82% FS short of settled; 1.05 um fingers still left 0.014% FS. Wider
* fingers inject more: 1.26 um took the core bench, whose phases switch
* with their complements at once, to 0.17% FS at ss_cold.
xsn    d     sg    g     vss  sky130_fd_pr__nfet_01v8_lvt w=2.32 l=0.15 nf=2 ad=0.673 as=0.336 pd=5.8 ps=2.9
xsp    d     sgb   g     vdd  sky130_fd_pr__pfet_01v8 w=2.32 l=0.15 nf=2 ad=0.673 as=0.336 pd=5.8 ps=2.9
xdn    g     sgb   g     vss  sky130_fd_pr__nfet_01v8_lvt w=1.16 l=0.15 ad=0.336 as=0.336 pd=2.9 ps=2.9
xdp    g     sg    g     vdd  sky130_fd_pr__pfet_01v8 w=1.16 l=0.15 ad=0.336 as=0.336 pd=2.9 ps=2.9

* ==============================================================================
* Hold capacitance
* ==============================================================================
* MIM to vdd, the memory source, plus the gates of four 96 x 1 um legs
xch    g     vdd   sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends zebsi_memcell
