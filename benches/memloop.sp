zebsi memloop: phase margin of the memory cell's sampling loop
* ------------------------------------------------------------------------------
* memloop.sp    sampling-loop stability of H on nh and A on ncmp
* ------------------------------------------------------------------------------
* The loop closes inside the cell (drain node, gate switch, held gate), so it
* cannot be cut from outside. It is judged from its closed-loop response
* instead: the gate voltage per unit current into the node is second order,
* vg/i = 1/(gm + s(Cd + Cg) + s^2 Ron Cd Cg). Where its phase crosses -90
* degrees, |vg/i| = 1/(2 zeta gm), and the phase margin of the equivalent
* second-order loop follows from zeta.

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_dump.spice
.include ../circuits/zebsi_memcell.spice
.include ../circuits/zebsi_core.spice
.include ../circuits/zebsi_subtractor.spice

.param hirange=0
.param fs={hirange ? 40u : 10u}

* ==============================================================================
* Supply, range
* ==============================================================================
vdd    vdd   0     {vdd}
vrng   rsrc  0     {hirange*vdd}
rrng   rsrc  hirange 50
vlo    lo    0     0
vhi    hi    0     {vdd}

* ==============================================================================
* A sampling on ncmp
* ==============================================================================
* A carries J + r, so r = (carried - 1) FS pulled from ncmp sets the end of
* its signal range. ncmp carries nothing else. H and B sample the dump, and
* the subtractor sits on it.
irefa  vdd   irefa 10u
iina   ncmp  0     dc {-0.25*fs} ac -1

xbiasa irefa hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias
xdumpa dump vmid vbn vbnc vbp rng rngb vdd 0 zebsi_dump
xcore  nin nh ncmp dump hi lo hi lo hi lo lo hi hi lo hi lo
+      lo hi hi lo lo hi lo hi lo hi hi lo vbn vbnc vbpc rng rngb vdd 0 zebsi_core
xsuba  nh ncmp dump lo hi lo hi hi lo irefa vbnc rng rngb vdd 0 zebsi_subtractor

* ==============================================================================
* H sampling on nh
* ==============================================================================
* As in clock 8 of a bit cycle with bit = 1: A and B hold on nh, the
* subtractor sinks FS from nh, and the input, ncmp and the dump switch of H
* are off. A copy of its own, so that neither response reaches the other.
* Held gates have no operating point of their own, so each is tied to vmid
* (1.5 FS carried) through 1 Mohm. That pole sits near 45 kHz, far below
* the loop, and the resistor outweighs the off switches' leakage at 125 C.
* A and B then push 0.5 FS each, the subtractor takes FS, and H carries
* J + r for r pulled from nh.
irefh  vdd   irefh 10u
iinh   nhh   0     dc {-1.25*fs} ac -1

xbiash irefh hirange vbnh vbnch vbph vbpch vmidh vparkh rngh rngbh vdd 0 zebsi_bias
xdumph dumph vmidh vbnh vbnch vbph rngh rngbh vdd 0 zebsi_dump
xcoreh ninh nhh ncmph dumph hi lo lo hi lo hi lo hi hi lo lo hi
+      hi lo lo hi lo hi hi lo lo hi lo hi vbnh vbnch vbpch rngh rngbh vdd 0 zebsi_core
xsubh  nhh ncmph dumph hi lo lo hi lo hi irefh vbnch rngh rngbh vdd 0 zebsi_subtractor
rholda xcoreh.xa.g vmidh 1meg
rholdb xcoreh.xb.g vmidh 1meg
* ncmp is reset to the dump node in the converter while H samples
rcmph  ncmph dumph 10k

.csparam fs={fs}
.ac dec 40 1k 100g

.control
set num_threads=1
let worst = 180
foreach carried 0.75 2.25
  let ra = ($carried - 1) * fs
  let rh = ($carried - 2) * fs
  alter iina dc = $&ra
  alter iinh dc = $&rh
  run
  foreach index 1 2
    if $index eq 1
      set cell = A
      let h = v(xcore.xa.g)
    else
      set cell = H
      let h = v(xcoreh.xh.g)
    end
    let phase = 180 / pi * cph(h)
    let magnitude = mag(h)
    meas ac f90 when phase=-90
    meas ac m90 find magnitude at=$&f90
    meas ac m0 find magnitude at=1e3
    let zeta = m0 / (2 * m90)
    let margin = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
    echo "$cell carried $carried FS: zeta $&zeta margin $&margin deg at $&f90 Hz"
    let worst = min(worst, margin)
  end
end
echo "phase_margin_deg = $&worst"
.endc
.end
