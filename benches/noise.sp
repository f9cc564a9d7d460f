zebsi noise: held-gate noise of a memory cell at the end of sampling
* ------------------------------------------------------------------------------
* noise.sp    noise held by a sampling memory cell
* ------------------------------------------------------------------------------

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_memcell.spice

.param hirange=0
.param fs={hirange ? 40u : 10u}
.param lsb={fs/256}
* Current into the drain node while the cell samples, in FS
.param carried=0.5
* Unit legs of J: 2 for H, 1 for A and B
.param jlegs=2

* ==============================================================================
* Supply, reference, range
* ==============================================================================
vdd    vdd   0     {vdd}
iref   vdd   iref  10u
vrng   rsrc  0     {hirange*vdd}
rrng   rsrc  hirange 50
xbias  iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias

* ==============================================================================
* Cell sampling, gate switch closed
* ==============================================================================
vsg    sg    0     {vdd}
vsgb   sgb   0     0
iin    0     d     dc {carried*fs} ac 1
xcell  d     sg    sgb   vbn   vbnc  vbpc  rng   rngb  vdd   0  zebsi_memcell jlegs={jlegs}

.csparam lsb={lsb} fs={fs}

.control
set num_threads=1

* The switch opens on the whole noise of the held gate, so the spectrum is
* integrated far beyond the loop's bandwidth. The second run leaves out the
* flicker noise below 1 MHz, which stays nearly the same from one transfer
* to the next.
noise v(xcell.g) iin dec 20 1 1e11
noise v(xcell.g) iin dec 20 1e6 1e11

let transfer = abs(noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0])
let gate_uv = 1e6*noise2.onoise_total
let held_lsb = noise2.onoise_total/transfer/lsb
let fast_lsb = noise4.onoise_total/transfer/lsb
echo "gate_noise_uv = $&gate_uv"
echo "held_noise_lsb = $&held_lsb"
echo "held_noise_above_1mhz_lsb = $&fast_lsb"
.endc
.end
