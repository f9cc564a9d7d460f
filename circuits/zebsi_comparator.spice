* ------------------------------------------------------------------------------
* zebsi_comparator.spice    integrating current comparator
* ------------------------------------------------------------------------------
* ncmp and a matched reference node nref are both reset to dump and released
* together, so the dump level at release cancels and nref never carries the
* ncmp current.
* The preamplifier is AC coupled because no input pair fits on vmid at
* ss/1.62 V, and its NMOS loads are memory devices sampled during reset, which
* stores the pair offset.

.subckt zebsi_comparator ncmp dump rst rstb strobe strobeb bit bitb vbn vbnc
+ vbp vmid rng rngb vdd vss

* ==============================================================================
* Reset to dump
* ==============================================================================
* Half-width dummies on the opposite phase take back most channel charge
xs1n   ncmp  rst   dump  vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1p   ncmp  rstb  dump  vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1n   ncmp  rstb  ncmp  vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1p   ncmp  rst   ncmp  vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xs2n   nref  rst   dump  vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p   nref  rstb  dump  vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2n   nref  rstb  nref  vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p   nref  rst   nref  vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ncmp and nref each get 8 pF, so a full-scale current moves ncmp by about
* 0.3 V in a clock and the cells' cascodes stay in saturation. A 0.5 LSB
* input still leaves about 0.6 mV.
xcint  ncmp  vss   sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xcref  nref  vss   sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xcrefl nref  vss   sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ==============================================================================
* Input coupling
* ==============================================================================
xcc1   ncmp  g1    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc2   nref  g2    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xg1    g1    rst   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2    g2    rst   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ==============================================================================
* Preamplifier
* ==============================================================================
xtail  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16   l=2    nf=2
xm1    d1    g1    tail  tail  sky130_fd_pr__pfet_01v8 w=16   l=1    nf=2
xm2    d2    g2    tail  tail  sky130_fd_pr__pfet_01v8 w=16   l=1    nf=2

* A quarter of each load stays a diode to hold the output common mode
xl1    d1    d1    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=2
xk1    d1    mg1   vss   vss   sky130_fd_pr__nfet_01v8 w=3    l=2
xw1    mg1   rst   d1    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh1    mg1   vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

xl2    d2    d2    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=2
xk2    d2    mg2   vss   vss   sky130_fd_pr__nfet_01v8 w=3    l=2
xw2    mg2   rst   d2    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2    mg2   vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ==============================================================================
* Clamp
* ==============================================================================
* A separate small pair senses the coupled gates, so latch kickback on d1 and
* d2 does not reach the clamp. Each clamp turns on only when the side current
* of this pair leaves a band around its rest value, which gives a dead zone
* with no standing current at a zero input.
xctl   ct    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16   l=2    nf=2
xq1    e1    g1    ct    ct    sky130_fd_pr__pfet_01v8 w=4    l=0.5
xq2    e2    g2    ct    ct    sky130_fd_pr__pfet_01v8 w=4    l=0.5
xe1    e1    e1    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1
xe2    e2    e2    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1

* sink side
xms    xs    e1    vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1
xts    xs    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=2
xds    xs    xs    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xcs    ncmp  xs    vss   vss   sky130_fd_pr__nfet_01v8 w=12   l=0.5

* source side
xmp    xp    e1    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1
xtp    xp    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=12   l=2
xdp    xp    xp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xcp    ncmp  xp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=32   l=0.5

* Off copies on nref balance the clamp leakage and capacitance
xcsd   nref  vss   vss   vss   sky130_fd_pr__nfet_01v8 w=12   l=0.5
xcpd   nref  vdd   vdd   vdd   sky130_fd_pr__pfet_01v8 w=32   l=0.5

* ==============================================================================
* Latch
* ==============================================================================
* NMOS-input StrongARM. The preamplifier output sits near 0.75 V at ss,
* 1.62 V and -40 C, where a PMOS input pair would stay off.
xlt    tl    strobe vss  vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15
xli1   p1    d1    tl    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.5
xli2   p2    d2    tl    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.5
xln1   o1    o2    p1    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15
xln2   o2    o1    p2    vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15
xlp1   o1    o2    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15
xlp2   o2    o1    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15

* precharge high while strobe is low
xr1    o1    strobe vdd  vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15
xr2    o2    strobe vdd  vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15
xr3    p1    strobe vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xr4    p2    strobe vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* ==============================================================================
* Output buffers
* ==============================================================================
* Both outputs are low while strobe is low. A positive current into ncmp
* leaves d2 above d1, so o2 falls and bit rises.
xbn1   bit   o2    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15
xbp1   bit   o2    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15
xbn2   bitb  o1    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15
xbp2   bitb  o1    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15
.ends zebsi_comparator
