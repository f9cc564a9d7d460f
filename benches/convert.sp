zebsi convert: eight conversions through the whole converter
* ------------------------------------------------------------------------------
* convert.sp    whole converter with the sequencer in the loop
* ------------------------------------------------------------------------------

.include ../circuits/zebsi_bias.spice
.include ../circuits/zebsi_dump.spice
.include ../circuits/zebsi_drivers.spice
.include ../circuits/zebsi_memcell.spice
.include ../circuits/zebsi_core.spice
.include ../circuits/zebsi_subtractor.spice
.include ../circuits/zebsi_comparator.spice
.include ../circuits/zebsi_analog.spice

* ==============================================================================
* Parameters
* ==============================================================================
* inputs selects the set of input currents, in LSB:
*   0  the test inputs (k + 0.5) for k = 2, 37, 73, 109, 146, 182, 218, 253
*   1  either side of the major transitions
*   2  2.5 LSB either side of the thresholds of the first two bits
*   3  mid-scale, 128.5 LSB, every time
* count conversions are made, of the first count inputs of the set.
.param hirange=0
.param inputs=0
.param count=8
.param tclk={hirange ? 62.5n : 250n}
.param fs={hirange ? 40u : 10u}
.param lsb={fs/256}
.param conv={80*tclk}
.param tstart={2*tclk}
.param in0={inputs == 0 ?   2.5 : inputs == 1 ?  63.875 : inputs == 2 ?   2.5 : 128.5}
.param in1={inputs == 0 ?  37.5 : inputs == 1 ?  64.125 : inputs == 2 ?  61.5 : 128.5}
.param in2={inputs == 0 ?  73.5 : inputs == 1 ?  127.75 : inputs == 2 ?  66.5 : 128.5}
.param in3={inputs == 0 ? 109.5 : inputs == 1 ?  128.25 : inputs == 2 ? 125.5 : 128.5}
.param in4={inputs == 0 ? 146.5 : inputs == 1 ?  31.875 : inputs == 2 ? 130.5 : 128.5}
.param in5={inputs == 0 ? 182.5 : inputs == 1 ?  32.125 : inputs == 2 ? 189.5 : 128.5}
.param in6={inputs == 0 ? 218.5 : inputs == 1 ? 191.875 : inputs == 2 ? 194.5 : 128.5}
.param in7={inputs == 0 ? 253.5 : inputs == 1 ? 192.125 : inputs == 2 ? 253.5 : 128.5}

* ==============================================================================
* Supply, reference, range
* ==============================================================================
vdd    vdd   0     {vdd}
iref   vdd   iref  10u
vrng   rsrc  0     {hirange*vdd}
rrng   rsrc  hirange 50

* ==============================================================================
* Input
* ==============================================================================
* Each value is set half a conversion ahead of the frame that samples it,
* a quarter clock away from any clock edge
.param tin={tstart+0.5*conv+0.25*tclk}
iin    0     isrc  pwl(0 {in0*lsb}
+  {tin+0*conv} {in0*lsb} {tin+0*conv+10n} {in1*lsb}
+  {tin+1*conv} {in1*lsb} {tin+1*conv+10n} {in2*lsb}
+  {tin+2*conv} {in2*lsb} {tin+2*conv+10n} {in3*lsb}
+  {tin+3*conv} {in3*lsb} {tin+3*conv+10n} {in4*lsb}
+  {tin+4*conv} {in4*lsb} {tin+4*conv+10n} {in5*lsb}
+  {tin+5*conv} {in5*lsb} {tin+5*conv+10n} {in6*lsb}
+  {tin+6*conv} {in6*lsb} {tin+6*conv+10n} {in7*lsb})
rin    isrc  0     20meg
cin    isrc  0     0.5p
vamin  isrc  iin   0

* ==============================================================================
* Sequencer
* ==============================================================================
* d_cosim lists vector bits MSB first. Icarus cannot step back in time, so
* every event that reaches the sequencer comes at a time fixed before the
* run: the clock is a digital source read from a file that the control
* section writes, and the comparator's bit is taken by a flip-flop on a
* second file clock that rises three quarters into every clock, a quarter
* clock after the strobe and a quarter clock before the sequencer reads
* it. An event made inside an analog time step, which ngspice may reject
* and retry from an earlier time, makes the Icarus shim report a time
* reversal.
aclk   [d_clk] clock_source
* Analog breakpoints 60 and 40 ps before every clock edge, and 40 and 20 ps
* before every capture edge, keep the last time step into an edge short, so
* that ngspice rarely rejects a step after the sequencer has seen the edge
vbpd   bpn   0     pulse(0 1 {tclk/2-60p} 20p 20p {tclk/4} {tclk/2})
rbpd   bpn   0     1k
acap   [d_cap] capture_source
aadc   [bit] [d_bitraw] adc_edge
abit   d_bitraw d_cap NULL NULL d_bit NULL bit_capture
adut   [d_bit d_clk]
+      [d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+       d_strobe d_rst d_s_d d_s_c d_s_h d_b_d d_b_c d_b_h d_a_d d_a_c d_a_h
+       d_h_d d_gb d_ga d_gh d_in_d d_in_h] zebsi_sequencer
adac   [d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+       d_strobe d_rst d_s_d d_s_c d_s_h d_b_d d_b_c d_b_h d_a_d d_a_c d_a_h
+       d_h_d d_gb d_ga d_gh d_in_d d_in_h]
+      [valid code7 code6 code5 code4 code3 code2 code1 code0
+       l_strobe l_rst l_s_d l_s_c l_s_h l_b_d l_b_c l_b_h l_a_d l_a_c l_a_h
+       l_h_d l_gb l_ga l_gh l_in_d l_in_h] dac_edge
.model zebsi_sequencer d_cosim(delay=100p simulation="ivlng" sim_args=["$ROOT/build/rtl/zebsi_cosim.vvp"])
.model adc_edge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model clock_source d_source(input_file="zebsi_clock.txt")
.model capture_source d_source(input_file="zebsi_capture.txt")
.model bit_capture d_dff(clk_delay=100p rise_delay=1p fall_delay=1p ic=0)
.model dac_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* ==============================================================================
* Converter
* ==============================================================================
xdut   iin iref hirange l_in_h l_in_d l_h_d l_a_h l_a_c l_a_d l_b_h l_b_c l_b_d
+      l_s_h l_s_c l_s_d l_gh l_ga l_gb l_rst l_strobe bit bitb vdd 0 zebsi_analog
* Comparator output load: the bridge input and about 20 fF of wire
xcbit  bit   0     sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save i(vdd) v(xdut.dump) v(xdut.vpark)
.csparam tclk={tclk} conv={conv} tstart={tstart} vddv={vdd} count={count}
.csparam in0={in0} in1={in1} in2={in2} in3={in3} in4={in4} in5={in5} in6={in6} in7={in7}
.tran 0.5n {tstart+count*conv+tclk}

.control
set num_threads=1
* The bench clock: one line an edge, rising at whole clocks. The capture
* clock is the same a quarter clock later, and rises at its falling edges.
let edges = 2 * (tstart/tclk + count*80 + 2)
echo "* bench clock, written by convert.sp" > zebsi_clock.txt
echo "* bit capture clock, written by convert.sp" > zebsi_capture.txt
echo "0 1s" >> zebsi_capture.txt
let k = 0
while k < edges
  let te = k * tclk / 2
  let tc = te + tclk / 4
  if k - 2*floor(k/2) eq 0
    echo "$&te 1s" >> zebsi_clock.txt
    echo "$&tc 0s" >> zebsi_capture.txt
  else
    echo "$&te 0s" >> zebsi_clock.txt
    echo "$&tc 1s" >> zebsi_capture.txt
  end
  let k = k + 1
end
run
let inputs = vector(8)
let inputs[0] = in0
let inputs[1] = in1
let inputs[2] = in2
let inputs[3] = in3
let inputs[4] = in4
let inputs[5] = in5
let inputs[6] = in6
let inputs[7] = in7
let worst = 0
let k = 0
while k < count
  let at = tstart + k * conv + 78.5 * tclk
  let code = 0
  let weight = 128
  foreach b 7 6 5 4 3 2 1 0
    meas tran level find v(code$b) at=$&at
    let code = code + weight * (level gt vddv/2)
    let weight = weight / 2
  end
  meas tran ready find v(valid) at=$&at
  if ready lt vddv/2
    echo "Error: no valid code in conversion $&k"
    quit 1
  end
  let input = inputs[k]
  let ideal = floor(input)
  let error = code - ideal
  echo "conversion $&k: input $&input LSB code $&code ideal $&ideal error $&error"
  echo "code$&k = $&code"
  echo "ideal$&k = $&ideal"
  let worst = max(worst, abs(error))
  let k = k + 1
end
echo "max_error_lsb = $&worst"

let t1 = tstart + conv
let t2 = tstart + count*conv
meas tran isupply avg i(vdd) from=$&t1 to=$&t2
let power = -isupply * vddv * 1000
echo "power_mw = $&power"

let excursion = 1000 * abs(v(xdut.dump) - v(xdut.vpark))
meas tran dump_mv max excursion from=$&t1 to=$&t2
echo "dump_excursion_mv = $&dump_mv"
.endc
.end
