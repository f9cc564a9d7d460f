* ------------------------------------------------------------------------------
* zebsi_subtractor.spice    steered full-scale current sink
* ------------------------------------------------------------------------------
* The current is always steered to one of three nodes and never switched
* off, so the cascode node never collapses.

.subckt zebsi_subtractor out_h out_c out_d s_h s_hb s_c s_cb s_d s_db iref vbnc rng rngb vdd vss

* ==============================================================================
* Mirror legs
* ==============================================================================
* Same device and drain voltage as the reference diode in zebsi_bias. The
* large area keeps the FS mirror error near 0.1% for one sigma.
xm1    y1    iref  vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4
xm2    y2    iref  vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4
xm3    y3    iref  vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4
xm4    y4    iref  vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4
xc1    o     vbnc  y1    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
xc2    o2    vbnc  y2    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
xc3    o2    vbnc  y3    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
xc4    o2    vbnc  y4    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2

* ==============================================================================
* Range legs
* ==============================================================================
* Legs 2 to 4 always conduct and are steered at their drains: to o on the
* high range, to vdd on the low range. Cut at the cascode gate, their mirror
* devices fell into triode, and the channel charge that they took back from
* iref at a range change kicked vbp and the J mirror by 20 mV, which the
* bias filters then held for microseconds.
xjn    o2    rng   o     vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xjp    o2    rngb  o     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xpark  o2    rng   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84

* ==============================================================================
* Steering
* ==============================================================================
* Complementary pairs, because the outputs sit anywhere from 0.45 V to 1.2 V
xhn    o     s_h   out_h vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xhp    o     s_hb  out_h vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xcn    o     s_c   out_c vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xcp    o     s_cb  out_c vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xdn    o     s_d   out_d vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xdp    o     s_db  out_d vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
.ends zebsi_subtractor
