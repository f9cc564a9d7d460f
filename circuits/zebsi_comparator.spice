* ------------------------------------------------------------------------------
* zebsi_comparator.spice    integrating current comparator
* ------------------------------------------------------------------------------
* ncmp integrates on its own small capacitance, about 0.2 pF with the cells
* and the subtractor joined. It and a matched
* reference node nref are reset to dump and released together, so the dump
* level and the switch charge cancel between them.
* The preamplifier and the clamp sense ncmp through coupling capacitors whose
* far plates are zeroed to vss while the cells are away from ncmp (join low).
* The clamp holds ncmp inside the saturation window of the stacks on it: an
* NMOS follower from vdd sources current into ncmp when it falls, and an NMOS
* switch to dump sinks current when it rises. Both have their own ncmp as a
* terminal, so the loop through the sense pair only sharpens a path that
* already holds the node, and no gate has to slew from a rail before the
* clamp acts.

.subckt zebsi_comparator ncmp dump rst rstb join strobe strobeb bit bitb vbp vdd vss

* ==============================================================================
* Reset to dump
* ==============================================================================
* Weak on purpose: 3 to 10 kohm, so in clock 5 the clamp takes over any
* current above a few uA before release. At 0.5 LSB ncmp moves under 1 mV.
* The join reset below holds the node while the cells join.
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
* Sense pair on the coupled gates, resistive loads of about 33 kohm. e1 falls
* and e2 rises as ncmp rises above nref.
xctl   ct    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=48   l=2    nf=6
xq1    e1    g1    ct    ct    sky130_fd_pr__pfet_01v8 w=8    l=0.5
xq2    e2    g2    ct    ct    sky130_fd_pr__pfet_01v8 w=8    l=0.5
xre1   e1    vss   vss   sky130_fd_pr__res_high_po_0p35 l=33
xre2   e2    vss   vss   sky130_fd_pr__res_high_po_0p35 l=33

* Follower into ncmp and switch from ncmp to dump
xfo    vdd   fg    ncmp  vss   sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=4  ad=10.44 as=6.96 pd=37.7 ps=26.3
xsk    ncmp  sg    dump  vss   sky130_fd_pr__nfet_01v8     w=32 l=0.15 nf=2  ad=4.64  as=9.28 pd=32.6 ps=33.2
xcfo   e1    fg    sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcsk   e2    sg    sky130_fd_pr__cap_mim_m3_1 w=9  l=9

* Copies on nref, gates held at their idle levels
xfor   vdd   fgr   nref  vss   sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=4  ad=10.44 as=6.96 pd=37.7 ps=26.3
xskr   nref  sgr   dump  vss   sky130_fd_pr__nfet_01v8     w=32 l=0.15 nf=2  ad=4.64  as=9.28 pd=32.6 ps=33.2
xcfor  fgr   vss   sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcskr  sgr   vss   sky130_fd_pr__cap_mim_m3_1 w=9  l=9

* Gates zeroed to the replica levels
xzbn   zerob zero  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xzbp   zerob zero  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xwfn   fg    zero  frep  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xwfp   fg    zerob frep  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xwsn   sg    zero  srep  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xwsp   sg    zerob srep  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xwfrn  fgr   zero  frep  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xwfrp  fgr   zerob frep  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xwsrn  sgr   zero  srep  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xwsrp  sgr   zerob srep  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* Replicas at about 0.6 uA, each with the finger width of its device
xfrep  frep  frep  dump  vss   sky130_fd_pr__nfet_01v8_lvt w=132 l=0.35 nf=11
xifr   frep  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=1.7
xcfr   frep  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsrep  srep  srep  dump  vss   sky130_fd_pr__nfet_01v8     w=4.2 l=0.15 nf=5
xisr   srep  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=1.7
xcsr   srep  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Kick to the idle levels
* When the join ends the zero phase, all four gates are pulled down through
* an RC of about 5 ns, so the clamp still conducts while the cells join and
* is off before release. The kick falls from vdd to one NMOS Vgs, so it grows
* with the supply and as the thresholds fall, roughly as the subthreshold
* slope that it has to cover.
xkdp   kd    zerob vdd   vdd   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xkdn   kd    zerob kf    vss   sky130_fd_pr__nfet_01v8 w=4.2  l=0.15
xkf    kf    kf    vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15
xikf   kf    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=1.7
xrk    kd    kick  vss   sky130_fd_pr__res_high_po_0p35 l=27
xck    kick  vss   sky130_fd_pr__cap_mim_m3_1 w=8   l=8
xkfo   kick  fg    sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xksk   kick  sg    sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xkfor  kick  fgr   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xkskr  kick  sgr   sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* Join reset
* A strong switch to dump fades over about 30 ns after the join, so the cells'
* current reaches the clamp gradually and ncmp does not jump when they join.
xrj    zero  jr    vss   sky130_fd_pr__res_high_po_0p35 l=180
xcj    jr    vss   sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xs3    ncmp  jr    dump  vss   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs4    nref  jr    dump  vss   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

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
