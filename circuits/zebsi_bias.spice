* ------------------------------------------------------------------------------
* zebsi_bias.spice    cascode bias from the bench reference
* ------------------------------------------------------------------------------
* The bias voltages are the same on both ranges. Each block scales its own
* current by switching unit legs, so only the range levels come out of here.

.subckt zebsi_bias iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd vss

* ==============================================================================
* Reference diode (sets FS)
* ==============================================================================
* Low-voltage cascode diode of the subtractor's own unit device, so the
* subtractor legs copy iref at equal drain voltage.
xrefc  iref  vbnc  nref  vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
xref   nref  iref  vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4
xdecs  iref  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ==============================================================================
* Cascode gate
* ==============================================================================
* Narrow long diode: one Vgs of the cascode plus about 0.2 V for the unit device.
* Eight narrow fingers at eight unit currents keep that level at an eighth of
* the impedance, because every drain step of a cell kicks this line; with
* four, A held a current set 0.03% FS away from its settled one after a
* one-clock sampling at ss, 125 C and 1.62 V (high range).
xnc    vbnc  vbnc  vss   vss  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8
xpnc   vbnc  vbpf  vdd   vdd  sky130_fd_pr__pfet_01v8 w=128 l=2 nf=16
* Every cascode gate of the converter hangs on this line
xdecc  vbnc  vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ==============================================================================
* PMOS mirror
* ==============================================================================
* vbp biases the comparator, the dump holder and the vbnc diode. Its leg has
* no cascode, because a cascode on vbnc would close a loop through vbnc and
* vbp that also rests at zero current.
xsp1   vbp   iref  vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4
xpd    vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2

* The vbnc diode takes its current through a filtered copy of vbp, and the
* J mirror below has a filter of its own. The comparator and the dump holder
* kick vbp at every comparator reset; unfiltered, vbn followed by a quarter
* of a millivolt and moved H's J by 2 LSB between sampling and delivering
* (high range, tt).
* Four long NMOS with their gates at vdd and 1.8 pF, sized for a time
* constant of microseconds (estimated, not measured); the filtered node
* drives gates only, so it carries no DC current.
xfb1   vbp   vdd   fb1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8
xfb2   fb1   vdd   fb2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8
xfb3   fb2   vdd   fb3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8
xfb4   fb3   vdd   vbpf  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8
xcfb   vbpf  vdd   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ==============================================================================
* J gate mirror
* ==============================================================================
* J has its own PMOS mirror, away from the kicked vbp line. The NMOS leg is
* a copy of the reference diode under a cascode at its drain voltage, with
* the cascode gate on a quiet copy of vbnc. Both PMOS sides sit under
* cascodes with their gates at ground, so the diode and the vbn output work
* at the same source-drain voltage on every corner. A cascode gate line of
* its own, kicked by vbn through xpnk, moved the held current by up to
* 0.006% FS.
xjrc   vbpj  vbncq njr   vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
xjr    njr   iref  vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4
xjdc   vbpj  vss   pj    vdd  sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4
xjd    pj    vbpj  vdd   vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2

* Quiet copy of vbnc: one finger of its diode at one unit current. Kicks
* on vbnc reached J through xjrc when its gate sat on vbnc itself.
xncq   vbncq vbncq vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
xpncq  vbncq vbpf  vdd   vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2
xdecq  vbncq vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* The output side takes its gate through a filter of its own
xfj1   vbpj  vdd   fj1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8
xfj2   fj1   vdd   vbpjf vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8
xcfj   vbpjf vdd   sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* At power-up vbpjf starts at vdd, where the filter devices barely conduct.
* Until vbn is up, xfs joins vbpjf to vbpj. At the working point its gate
* sits near ground and both its ends are at one voltage.
xfsu1  fsu1  vss   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8
xfsu2  fsg   vss   fsu1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8
xfsn   fsg   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2
xfs    vbpjf fsg   vbpj  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5

* ==============================================================================
* J unit-leg gate
* ==============================================================================
* Two unit legs, for half the impedance of one
xpnk   vbn   vss   pn    vdd  sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8
xpn    pn    vbpjf vdd   vdd  sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4
xnjc   vbn   vbnc  nj    vss  sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4
xnj    nj    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4
xdecn  vbn   vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ==============================================================================
* Memory cascode gate
* ==============================================================================
* Narrow diode leaves the memory device about 0.25 V of drain-source voltage
* at 2.25 FS carried, at every corner. Four fingers at four unit currents
* keep that level at a quarter of one finger's impedance.
* The line has no capacitor. Every sampling step kicks it through the
* cascodes, and a cell that samples for one clock holds what is left of the
* tail, so the line is made fast rather than stiff.
* Two devices of two fingers, because the kit's binned PMOS model stops on
* a parameter check at w=6 l=1 nf=4 (tests/cases/run_tolerance.sh)
xpcb1  vbpc  vbpc  vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=1 nf=2
xpcb2  vbpc  vbpc  vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=1 nf=2
xnpcc  vbpc  vbnc  npc   vss  sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8
xnpc   npc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8

* ==============================================================================
* Mid-scale node replica
* ==============================================================================
* One memory leg sampling 1.5 unit currents, gate tied to its cascode drain
xmm    xm    vmid  vdd   vdd  sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8
xmc    vmid  vbpc  xm    vdd  sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2
xmjc   vmid  vbnc  ym    vss  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3
xmj    ym    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3

* ==============================================================================
* Parking level
* ==============================================================================
* ncmp and the dump node must keep the NMOS cascodes on them (gate vbnc) in
* saturation and the NMOS halves of the steering switches (gate vdd) on. The
* PMOS halves are off at these levels at ss/1.62 V, and the PMOS memory
* cascodes leave saturation only higher up. Followers of an NMOS cascode and
* of a switch give the two edges, and two equal NMOS diodes split the span.
* Each diode has its body on its own source (an isolated p-well in deep
* n-well), so body effect does not pull the split low. At ss_cold the diodes
* carry only picoamps, so vpark drives gates only and has its own capacitor.
xkn    vdd   vbnc  kl    vss  sky130_fd_pr__nfet_01v8 w=4    l=1
xknb   kl    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=1
xks    vdd   vdd   kh    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15
xksb   kh    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=1

xsplit1 kh    kh    vpark vpark sky130_fd_pr__nfet_01v8 w=2 l=0.5
xsplit2 vpark vpark kl    kl    sky130_fd_pr__nfet_01v8 w=2 l=0.5
xdecv  vpark vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ==============================================================================
* Range levels
* ==============================================================================
xi1n   rngb  hirange vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xi1p   rngb  hirange vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xi2n   rng   rngb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi2p   rng   rngb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends zebsi_bias
