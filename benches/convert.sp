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
*   1  an eighth and a quarter of an LSB either side of the major transitions
*   2  mid-scale, 128.5 LSB, once
*   3  2.5 LSB either side of the thresholds of the first two bits
*   4  mid-scale after 0.5, 255.5 and -5 LSB
.param inputs=0
.param count={inputs == 2 ? 1 : inputs > 2 ? 6 : 8}

* The sign-off rows name the range hirange; the deck passes it to the
* sequencer as range_request, which the sequencer puts on the hirange pin.
.param hirange=0
.param range_request={hirange}
.param tclk={range_request ? 62.5n : 250n}
.param fs={range_request ? 40u : 10u}
.param lsb={fs/256}
.param conv={80*tclk}

* The operating point is taken on the low range, because the sequencer's
* outputs are low until its first clock. It leaves reset on the fourth
* clock edge and raises hirange on the fifth, and the bias lines then
* recover from the range change with a time constant near 2.6 us (tt). On
* the high range start waits 160 clocks (10 us), which leaves every bias
* line within 0.1 mV of its settled level; a frame started with hirange
* came out 1 LSB high at mid-scale.
.param settle_clocks={range_request ? 160 : 0}
.param tstart={(4 + settle_clocks)*tclk}
.param in0={inputs == 0 ?   2.5 : inputs == 1 ?  63.875 : inputs == 3 ?  61.5 : inputs == 4 ?   0.5 : 128.5}
.param in1={inputs == 0 ?  37.5 : inputs == 1 ?  64.125 : inputs == 3 ?  66.5 : 128.5}
.param in2={inputs == 0 ?  73.5 : inputs == 1 ?  127.75 : inputs == 3 ? 125.5 : inputs == 4 ? 255.5 : 128.5}
.param in3={inputs == 0 ? 109.5 : inputs == 1 ?  128.25 : inputs == 3 ? 130.5 : 128.5}
.param in4={inputs == 0 ? 146.5 : inputs == 1 ?  31.875 : inputs == 3 ? 189.5 : inputs == 4 ?    -5 : 128.5}
.param in5={inputs == 0 ? 182.5 : inputs == 1 ?  32.125 : inputs == 3 ? 194.5 : 128.5}
.param in6={inputs == 0 ? 218.5 : inputs == 1 ? 191.875 : 128.5}
.param in7={inputs == 0 ? 253.5 : inputs == 1 ? 192.125 : 128.5}

* The source resistance returns to the input node's own voltage at tt
* (sampling into H), so it takes no current there; vreturn=0 returns it to
* ground instead.
.param vreturn=0.76

* ==============================================================================
* Supply, reference, range
* ==============================================================================
vdd    vdd   0     {vdd}
iref   vdd   iref  10u

* ==============================================================================
* Input
* ==============================================================================
* Each value is set half a conversion ahead of the frame that samples it,
* a quarter clock away from any clock edge
.param tin={tstart+0.5*conv+0.25*tclk}
iin    0     isrc  pwl(0 {in0*lsb}
+  {tin+ 0*conv} {in0*lsb}  {tin+ 0*conv+10n} {in1*lsb}
+  {tin+ 1*conv} {in1*lsb}  {tin+ 1*conv+10n} {in2*lsb}
+  {tin+ 2*conv} {in2*lsb}  {tin+ 2*conv+10n} {in3*lsb}
+  {tin+ 3*conv} {in3*lsb}  {tin+ 3*conv+10n} {in4*lsb}
+  {tin+ 4*conv} {in4*lsb}  {tin+ 4*conv+10n} {in5*lsb}
+  {tin+ 5*conv} {in5*lsb}  {tin+ 5*conv+10n} {in6*lsb}
+  {tin+ 6*conv} {in6*lsb}  {tin+ 6*conv+10n} {in7*lsb})
rin    isrc  ret   20meg
vret   ret   0     {vreturn}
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
* reversal. start and range_request are file sources too, and change only
* on falling clock edges.
aclk   [d_clk] clock_source
astart [d_start] start_source
arange [d_range] range_source
* Analog breakpoints 60 and 40 ps before every clock edge and every capture
* edge keep the last time step into an edge short, so that ngspice rarely
* rejects a step after the sequencer has seen the edge. A repeated PWL puts
* no other breakpoint in the clock.
vbpd   bpn   0     pwl(0 0.5 {tclk/2-60p} 0 {tclk/2-40p} 1 {0.75*tclk-60p} 0 {0.75*tclk-40p} 1
+                      {tclk-60p} 0 {tclk-40p} 1 {tclk} 0.5) r=0
rbpd   bpn   0     1k
acap   [d_cap] capture_source
aadc   [bit] [d_bitraw] adc_edge
abit   d_bitraw d_cap NULL NULL d_bit NULL bit_capture
adut   [d_range d_start d_bit d_clk]
+      [d_hirange d_busy d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+       d_strobe d_rst d_s_d d_s_c d_s_h d_b_d d_b_c d_b_h d_a_d d_a_c d_a_h
+       d_h_d d_gb d_ga d_gh d_in_d d_in_h] zebsi_sequencer
adac   [d_hirange d_busy d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+       d_strobe d_rst d_s_d d_s_c d_s_h d_b_d d_b_c d_b_h d_a_d d_a_c d_a_h
+       d_h_d d_gb d_ga d_gh d_in_d d_in_h]
+      [l_hirange busy valid code7 code6 code5 code4 code3 code2 code1 code0
+       l_strobe l_rst l_s_d l_s_c l_s_h l_b_d l_b_c l_b_h l_a_d l_a_c l_a_h
+       l_h_d l_gb l_ga l_gh l_in_d l_in_h] dac_edge
.model zebsi_sequencer d_cosim(delay=100p simulation="ivlng" sim_args=["$ROOT/build/rtl/zebsi_cosim.vvp"])
.model adc_edge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model clock_source d_source(input_file="zebsi_clock.txt")
.model capture_source d_source(input_file="zebsi_capture.txt")
.model start_source d_source(input_file="zebsi_start.txt")
.model range_source d_source(input_file="zebsi_range.txt")
.model bit_capture d_dff(clk_delay=100p rise_delay=1p fall_delay=1p ic=0)
.model dac_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* ==============================================================================
* Converter
* ==============================================================================
* The range pin keeps the 50 ohm of the bench source it replaced
rrng   l_hirange hirange 50
xdut   iin iref hirange l_in_h l_in_d l_h_d l_a_h l_a_c l_a_d l_b_h l_b_c l_b_d
+      l_s_h l_s_c l_s_d l_gh l_ga l_gb l_rst l_strobe bit bitb vdd 0 zebsi_analog
* Comparator output load: the bridge input and about 20 fF of wire
xcbit  bit   0     sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save i(vdd) v(xdut.dump) v(xdut.vpark) v(iin) v(hirange) v(busy)
.csparam tclk={tclk} conv={conv} tstart={tstart} vddv={vdd} count={count} set={inputs} range={range_request} settle={settle_clocks}
.csparam in0={in0} in1={in1} in2={in2} in3={in3} in4={in4} in5={in5} in6={in6} in7={in7}

.control
set num_threads=1

* ==============================================================================
* Bench clock
* ==============================================================================
* One line an edge, rising at whole clocks. The capture clock is the same a
* quarter clock later, and rises at its falling edges.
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

* start rises half a clock before the edge that opens the first frame and
* stays high, so the frames run back to back
let tup = tstart - tclk / 2
echo "* start, written by convert.sp" > zebsi_start.txt
echo "0 0s" >> zebsi_start.txt
echo "$&tup 1s" >> zebsi_start.txt
echo "* range request, written by convert.sp" > zebsi_range.txt
if range gt 0.5
  echo "0 1s" >> zebsi_range.txt
else
  echo "0 0s" >> zebsi_range.txt
end

* The step argument and the largest step are a fiftieth of a clock, so the
* idle stretches cost little; the edges set their own steps.
let tstep = tclk / 50
let tstop = tstart + count*conv + tclk
tran $&tstep $&tstop 0 $&tstep

* ==============================================================================
* Codes
* ==============================================================================
let inputs = 0 * vector(8)
let k = 0
foreach value $&in0 $&in1 $&in2 $&in3 $&in4 $&in5 $&in6 $&in7
  let inputs[k] = $value
  let k = k + 1
end
let codes = 0 * vector(8)
let errors = 0 * vector(8)
let k = 0
while k < count
  let at = tstart + k * conv + 78.5 * tclk
  let code = 0
  let weight = 128
  foreach b 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(code$b) at=$&at
    if level < 0
      echo "Error: no code bit $b in conversion $&k"
      quit 1
    end
    let code = code + weight * (level gt vddv/2)
    let weight = weight / 2
  end
  let ready = -1
  meas tran ready find v(valid) at=$&at
  if ready lt vddv/2
    echo "Error: no valid code in conversion $&k"
    quit 1
  end
  let input = inputs[k]
  let ideal = min(255, max(0, floor(input)))
  let codes[k] = code
  let errors[k] = abs(code - ideal)
  echo "conversion $&k: input $&input LSB code $&code ideal $&ideal"
  echo "code$&k = $&code"
  echo "ideal$&k = $&ideal"
  let k = k + 1
end

* ==============================================================================
* Figures
* ==============================================================================
let worst = vecmax(errors)

if set eq 0
  echo "max_error_lsb = $&worst"

  * From the second conversion on, so the start from the operating point
  * is left out
  let t1 = tstart + conv * (count gt 1)
  let t2 = tstart + count*conv
  let isupply = 1
  meas tran isupply avg i(vdd) from=$&t1 to=$&t2
  if isupply ge 0
    echo "Error: no supply current"
    quit 1
  end
  let power = -isupply * vddv * 1000
  echo "power_mw = $&power"

  let excursion = 1000 * abs(v(xdut.dump) - v(xdut.vpark))
  let dump_mv = -1
  meas tran dump_mv max excursion from=$&t1 to=$&t2
  if dump_mv < 0
    echo "Error: no dump excursion"
    quit 1
  end
  echo "dump_excursion_mv = $&dump_mv"

  * Input node while H samples, frame clocks 1 to 3 of the second conversion
  let t1 = tstart + conv + tclk
  let t2 = tstart + conv + 3*tclk
  let node = -1
  meas tran node avg v(iin) from=$&t1 to=$&t2
  if node < 0
    echo "Error: no input node voltage"
    quit 1
  end
  let node_mv = 1000 * node
  echo "input_node_mv = $&node_mv"
end

if set eq 1
  echo "thresholds_error_lsb = $&worst"
end

if set eq 3
  echo "margin_error_lsb = $&worst"
end

if set eq 4
  let low = min(codes[1], min(codes[3], codes[5]))
  let high = max(codes[1], max(codes[3], codes[5]))
  let spread = high - low
  echo "repeat_spread_lsb = $&spread"
end
.endc
.end
