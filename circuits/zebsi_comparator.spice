* ------------------------------------------------------------------------------
* zebsi_comparator.spice    integrating current comparator
* ------------------------------------------------------------------------------
* ncmp integrates on its own small capacitance, about 0.2 pF with the cells
* and the subtractor joined. It and a matched
* reference node nref are reset to dump and released together, so the dump
* level and the switch charge cancel between them.
* The preamplifier and the clamp sense ncmp through coupling capacitors whose
* far plates are zeroed to vss while the cells are away from ncmp (join low).
* The clamp is therefore already active in clock 5, when the cells join ncmp
* and the weak reset switch lets ncmp move, and it holds the cells' current
* before the reset is released.

.subckt zebsi_comparator ncmp dump rst rstb join strobe strobeb bit bitb vbp vdd vss

* ==============================================================================
* Reset to dump
* ==============================================================================
* Weak on purpose: 3 to 10 kohm, so in clock 5 the clamp takes over any
* current above a few uA before release. At 0.5 LSB ncmp moves under 1 mV.
xs1n   ncmp  rst   dump  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1p   ncmp  rstb  dump  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2n   nref  rst   dump  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p   nref  rstb  dump  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Stands in for the outputs of A, B and the subtractor
xcref  nref  vss   sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ==============================================================================
* Zero phase
* ==============================================================================
* zero = rst and not join
xzp1   zn    rstb  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15
xzp2   zero  join  zn    vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15
xzn1   zero  rstb  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xzn2   zero  join  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ==============================================================================
* Input coupling
* ==============================================================================
xcc1   ncmp  g1    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcc2   nref  g2    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xg1    g1    zero  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2    g2    zero  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ==============================================================================
* Preamplifier
* ==============================================================================
xtail  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16   l=2    nf=2
xm1    d1    g1    tail  tail  sky130_fd_pr__pfet_01v8 w=4    l=0.5
xm2    d2    g2    tail  tail  sky130_fd_pr__pfet_01v8 w=4    l=0.5

* An eighth of each load stays a diode to hold the output common mode. The
* rest is a memory device sampled in the zero phase, which stores the pair
* offset.
xl1    d1    d1    vss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=2
xk1    d1    mg1   vss   vss   sky130_fd_pr__nfet_01v8 w=3.5  l=2
xw1    mg1   zero  d1    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh1    mg1   vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

xl2    d2    d2    vss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=2
xk2    d2    mg2   vss   vss   sky130_fd_pr__nfet_01v8 w=3.5  l=2
xw2    mg2   zero  d2    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2    mg2   vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ==============================================================================
* Clamp
* ==============================================================================
* A second pair senses the coupled gates, so latch kickback on d1 and d2
* does not reach the clamp. The sink turns on when e1 carries less than a
* third of the tail, the source when it carries more than two thirds. In
* between neither output conducts. The gain of the pair and the mirrors of
* 17 make the knee sharp, and up to 6.7 uA slews each output gate.
xctl   ct    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16   l=2    nf=2
xq1    e1    g1    ct    ct    sky130_fd_pr__pfet_01v8 w=4    l=0.5
xq2    e2    g2    ct    ct    sky130_fd_pr__pfet_01v8 w=4    l=0.5
xe1    e1    e1    vss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=1
xe2    e2    e2    vss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=1

* sink side
xms    xs    e1    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1
xts    xs    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=10.7 l=2
xds    xs    xs    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xcs    ncmp  xs    vss   vss   sky130_fd_pr__nfet_01v8 w=7    l=0.35 nf=2 ad=1.02 as=2.03 pd=7.6 ps=8.2

* source side
xmp    xp    e1    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1
xtp    xp    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=21.3 l=2    nf=2
xdp    xp    xp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xcp    ncmp  xp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=7    l=0.35 nf=2 ad=1.02 as=2.03 pd=7.6 ps=8.2

* Lead from ncmp straight to both output gates
xff1   ncmp  xs    sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xff2   ncmp  xp    sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* Off copies on nref. Their gates sit at the idle levels of xs and xp,
* copied by a replica of one clamp side at the pair's balance current, so
* that they leak as much as the real outputs at ff_hot.
xcsd   nref  xsr   vss   vss   sky130_fd_pr__nfet_01v8 w=7    l=0.35 nf=2 ad=1.02 as=2.03 pd=7.6 ps=8.2
xcpd   nref  xpr   vdd   vdd   sky130_fd_pr__pfet_01v8 w=7    l=0.35 nf=2 ad=1.02 as=2.03 pd=7.6 ps=8.2

xer0   er    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8    l=2
xer    er    er    vss   vss   sky130_fd_pr__nfet_01v8 w=0.5  l=1
xmsr   xsr   er    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1
xtsr   xsr   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=10.7 l=2
xdsr   xsr   xsr   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xmpr   xpr   er    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=1
xtpr   xpr   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=21.3 l=2    nf=2
xdpr   xpr   xpr   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.35

* ==============================================================================
* Sink flag
* ==============================================================================
* At small positive currents the sink side of the clamp runs in a limit
* cycle after release, and ncmp can sit below nref at the strobe. Any sink
* conduction after release is a positive input, so a copy of the sink
* mirror discharges sinkb, and sunk then forces the latch to a one.
xfpre  sinkb rstb  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xfcopy sinkb xs    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xfn    sunk  sinkb vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xfp    sunk  sinkb vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* ==============================================================================
* Latch
* ==============================================================================
* NMOS-input StrongARM. The preamplifier output sits near 0.75 V at ss,
* 1.62 V and -40 C, where a PMOS input pair would stay off.
xlt    tl    strobe vss  vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15
xli1   p1    d1    tl    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.5
xli2   p2    d2    tl    vss   sky130_fd_pr__nfet_01v8 w=4    l=0.5
xlf2   p2    sunk  tl    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15
xlf1   p1    vss   tl    vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15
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
