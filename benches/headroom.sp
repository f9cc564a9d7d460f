zebsi headroom: stack margins and gate-switch overdrive of the memory cell
* ------------------------------------------------------------------------------
* headroom.sp    saturation margins and switch overdrive while sampling
* ------------------------------------------------------------------------------
* Four cells sample DC currents, H and A each at 0.75 and 2.25 FS carried.
* They are instantiated on their own, outside zebsi_core, because the drawn
* core's extracted devices have no names to probe, so the figures are those
* of the cell's schematic.

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_memcell.spice

.param hirange=0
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
xbias  iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd 0 zebsi_bias

* ==============================================================================
* Sampling cells
* ==============================================================================
* A cell carries J less the current into its node: H has J = 2 FS, A 1 FS
xh1    dh1   hi    lo    vbn   vbnc  vbpc  rng   rngb  vdd   0  zebsi_memcell jlegs=2
xh2    dh2   hi    lo    vbn   vbnc  vbpc  rng   rngb  vdd   0  zebsi_memcell jlegs=2
xa1    da1   hi    lo    vbn   vbnc  vbpc  rng   rngb  vdd   0  zebsi_memcell jlegs=1
xa2    da2   hi    lo    vbn   vbnc  vbpc  rng   rngb  vdd   0  zebsi_memcell jlegs=1
ih1    0     dh1   dc {1.25*fs}
ih2    0     dh2   dc {-0.25*fs}
ia1    0     da1   dc {0.25*fs}
ia2    0     da2   dc {-1.25*fs}

.csparam fs={fs}

.control
set num_threads=1

* The bias filter settles in microseconds, so the figures are read at the
* end of a short transient rather than from an operating point alone
tran 10n 6u 0 10n
let tend = time[length(time)-1]
if tend < 5.99e-6
  echo "error: transient stopped early"
  quit 1
end

* ==============================================================================
* Margins of leg 1 and the gate switch of each cell
* ==============================================================================
let margin = 1e6
let overdrive = 1e6

let m  = 1000*(abs(@m.xh1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh1.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let c  = 1000*(abs(@m.xh1.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh1.xmc1.msky130_fd_pr__pfet_01v8[vdsat]))
let j  = 1000*(abs(@m.xh1.xj1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xh1.xj1.msky130_fd_pr__nfet_01v8[vdsat]))
let jc = 1000*(abs(@m.xh1.xjc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xh1.xjc1.msky130_fd_pr__nfet_01v8[vdsat]))
let sn = 1000*(@m.xh1.xsn.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xh1.xsn.msky130_fd_pr__nfet_01v8_lvt[vth])
let sp = 1000*(@m.xh1.xsp.msky130_fd_pr__pfet_01v8[vgs] - @m.xh1.xsp.msky130_fd_pr__pfet_01v8[vth])
echo "xh1: vds-vdsat memory $&m cascode $&c source $&j jcascode $&jc mV; overdrive nmos $&sn pmos $&sp mV"
let margin = min(margin, min(min(m, c), min(j, jc)))
let overdrive = min(overdrive, max(sn, sp))

let m  = 1000*(abs(@m.xh2.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh2.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let c  = 1000*(abs(@m.xh2.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xh2.xmc1.msky130_fd_pr__pfet_01v8[vdsat]))
let j  = 1000*(abs(@m.xh2.xj1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xh2.xj1.msky130_fd_pr__nfet_01v8[vdsat]))
let jc = 1000*(abs(@m.xh2.xjc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xh2.xjc1.msky130_fd_pr__nfet_01v8[vdsat]))
let sn = 1000*(@m.xh2.xsn.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xh2.xsn.msky130_fd_pr__nfet_01v8_lvt[vth])
let sp = 1000*(@m.xh2.xsp.msky130_fd_pr__pfet_01v8[vgs] - @m.xh2.xsp.msky130_fd_pr__pfet_01v8[vth])
echo "xh2: vds-vdsat memory $&m cascode $&c source $&j jcascode $&jc mV; overdrive nmos $&sn pmos $&sp mV"
let margin = min(margin, min(min(m, c), min(j, jc)))
let overdrive = min(overdrive, max(sn, sp))

let m  = 1000*(abs(@m.xa1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa1.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let c  = 1000*(abs(@m.xa1.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa1.xmc1.msky130_fd_pr__pfet_01v8[vdsat]))
let j  = 1000*(abs(@m.xa1.xj1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa1.xj1.msky130_fd_pr__nfet_01v8[vdsat]))
let jc = 1000*(abs(@m.xa1.xjc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa1.xjc1.msky130_fd_pr__nfet_01v8[vdsat]))
let sn = 1000*(@m.xa1.xsn.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xa1.xsn.msky130_fd_pr__nfet_01v8_lvt[vth])
let sp = 1000*(@m.xa1.xsp.msky130_fd_pr__pfet_01v8[vgs] - @m.xa1.xsp.msky130_fd_pr__pfet_01v8[vth])
echo "xa1: vds-vdsat memory $&m cascode $&c source $&j jcascode $&jc mV; overdrive nmos $&sn pmos $&sp mV"
let margin = min(margin, min(min(m, c), min(j, jc)))
let overdrive = min(overdrive, max(sn, sp))

let m  = 1000*(abs(@m.xa2.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa2.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let c  = 1000*(abs(@m.xa2.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa2.xmc1.msky130_fd_pr__pfet_01v8[vdsat]))
let j  = 1000*(abs(@m.xa2.xj1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa2.xj1.msky130_fd_pr__nfet_01v8[vdsat]))
let jc = 1000*(abs(@m.xa2.xjc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa2.xjc1.msky130_fd_pr__nfet_01v8[vdsat]))
let sn = 1000*(@m.xa2.xsn.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xa2.xsn.msky130_fd_pr__nfet_01v8_lvt[vth])
let sp = 1000*(@m.xa2.xsp.msky130_fd_pr__pfet_01v8[vgs] - @m.xa2.xsp.msky130_fd_pr__pfet_01v8[vth])
echo "xa2: vds-vdsat memory $&m cascode $&c source $&j jcascode $&jc mV; overdrive nmos $&sn pmos $&sp mV"
let margin = min(margin, min(min(m, c), min(j, jc)))
let overdrive = min(overdrive, max(sn, sp))
echo "min_vdsat_margin_mv = $&margin"
echo "min_switch_overdrive_mv = $&overdrive"
.endc
.end
