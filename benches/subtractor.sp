zebsi subtractor: full-scale current from iref, with mismatch
* ------------------------------------------------------------------------------
* subtractor.sp    bias generator and subtractor, full-scale error
* ------------------------------------------------------------------------------

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_subtractor.spice

.param hirange=0
.param tclk={hirange ? 62.5n : 250n}
.param fs={hirange ? 40u : 10u}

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
* Bias and subtractor
* ==============================================================================
xbias  iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias
xsub   out out out hi lo lo hi lo hi iref vbnc rng rngb vdd 0 zebsi_subtractor

* Steered to H's node, held at vmid as while H samples
vamo   meter out   0
emeter meter 0     vmid 0 1

.csparam tclk={tclk} fs={fs}
.tran {tclk/50} {8*tclk} 0 {tclk/50}
.save vamo#branch

.control
set num_threads=1
run

let tend = time[length(time)-1]
if tend < 7.9*tclk
  echo "error: transient stopped early"
  quit 1
end

let from = 4*tclk
let to = 8*tclk
meas tran isub avg i(vamo) from=$&from to=$&to
let error = 100 * (isub / fs - 1)
let magnitude = abs(error)
let microamps = 1e6 * isub
echo "subtractor_ua = $&microamps"
echo "fs_error_signed_pct = $&error"
echo "fs_error_pct = $&magnitude"
.endc
.end
