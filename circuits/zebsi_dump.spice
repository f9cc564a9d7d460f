* ------------------------------------------------------------------------------
* zebsi_dump.spice    dump-node holder at the parking level
* ------------------------------------------------------------------------------
* A shunt regulator. The sense pair compares dump with level (vpark from
* zebsi_bias, the middle of the saturation window of the stacks on ncmp), and
* a current mirror with a gain of 16 (low range) or 64 (high range) drives the
* shunt sink. The dump node is the loop's dominant pole.

.subckt zebsi_dump dump level vbn vbnc vbp rng rngb vdd vss

* ==============================================================================
* Standing source
* ==============================================================================
* 1.5 FS on each range, so the sink keeps 0.5 FS when the load draws FS
xsrc    dump    vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6
xsrch   srchi   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=72 l=2 nf=18
xsrchs  dump    rngb    srchi   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2

* ==============================================================================
* Sense pair
* ==============================================================================
* PMOS pair on a tail from vbp. At ss/1.62 V the tail sits in triode and the
* sources ride near vdd; at ff_hot, where level leaves the pair far more
* overdrive, the tail caps its current at 10 uA.
xtail   pa      vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2
xsense  sense   dump    pa      vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.5
xref    ctl     level   pa      vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.5

* Second half on the high range only. PMOS switches, because an NMOS one
* barely conducts at ss/-40 C with its source near 0.75 V.
xsenseh sensehi dump    pa      vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.5
xsensep sense   rngb    sensehi vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
xrefh   refhi   level   pa      vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.5
xrefp   ctl     rngb    refhi   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15

* Fold into ctl
xfold   sense   sense   vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=1
xfoldm  ctl     sense   vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=1

* Sets the shunt standing current at zero load (about 1 uA, 1/64 of 1.5 FS high)
xbase   ctl     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=2

* ==============================================================================
* Shunt sink
* ==============================================================================
* Gain 16 from the diode to xsink, 64 with xsinkh switched in. The diode then
* carries about 1 uA on both ranges, which keeps the ctl pole at the same place.
xdiode  ctl     ctl     vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xsink   dump    ctl     vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16
xsinkh  dump    ctl     sinkhi  vss  sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=48
xsinkhs sinkhi  rng     vss     vss  sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4

* ==============================================================================
* Dump capacitance
* ==============================================================================
* The loop's crossover is gain over this capacitance. About 7.4 pF on the low
* range and 22 pF on the high range keep the phase margin above 45 degrees,
* and the low-range part also takes the charge that ncmp returns at each
* reset (up to about 0.12 pC after a full-scale decision).
xcap    dump    vss     sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xcaph   dump    caphi   sky130_fd_pr__cap_mim_m3_1 w=85 l=85
xcaphs  caphi   rng     vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends zebsi_dump
