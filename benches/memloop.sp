zebsi memloop: phase margin of the memory cell's sampling loop
* ------------------------------------------------------------------------------
* memloop.sp    stability of the sampling loop of A on H's node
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
.param carried=0.75

* ==============================================================================
* Supply, reference, range
* ==============================================================================
vdd    vdd   0     {vdd}
iref   vdd   iref  10u
vrng   rsrc  0     {hirange*vdd}
rrng   rsrc  hirange 50
vlo    lo    0     0
vhi    hi    0     {vdd}

* ==============================================================================
* Residue pulled from the node
* ==============================================================================
* A carries J + r, so r = (carried - 1) FS sets the end of the signal range.
* A samples on the comparator node here, which carries nothing else, because
* on H's node the held cell's floating gate leaves no operating point.
iin    ncmp  0     dc {-0.25*fs} ac -1

* ==============================================================================
* A sampling, H and B sampling the dump, subtractor on the dump
* ==============================================================================
xbias  iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias
xdump  dump vmid vbn vbnc vbp rng rngb vdd 0 zebsi_dump
xcore  nin nh ncmp dump hi lo hi lo hi lo lo hi hi lo hi lo
+      lo hi hi lo lo hi lo hi lo hi hi lo vbn vbnc vbpc rng rngb vdd 0 zebsi_core
xsub   nh ncmp dump lo hi lo hi hi lo iref vbnc rng rngb vdd 0 zebsi_subtractor

.csparam fs={fs}
.ac dec 40 1k 100g

.control
set num_threads=1
let worst = 180
foreach carried 0.75 2.25
  let r = ($carried - 1) * fs
  alter iin dc = $&r
  run
  let h = v(xcore.xa.g)
  let phase = 180 / pi * cph(h)
  let magnitude = mag(h)
  meas ac f90 when phase=-90
  meas ac m90 find magnitude at=$&f90
  meas ac m0 find magnitude at=1e3
  let zeta = m0 / (2 * m90)
  let margin = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
  echo "carried $carried FS: zeta $&zeta margin $&margin deg at $&f90 Hz"
  let worst = min(worst, margin)
end
echo "phase_margin_deg = $&worst"
.endc
.end
