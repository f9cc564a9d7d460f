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
*   5  146.5 LSB while vdd ramps from 0 in 10 us with the clock running
*   6  146.5 LSB of each range, one low-range frame, three high and two low
.param inputs=0
.param count={inputs == 2 ? 1 : inputs == 5 ? (hirange ? 6 : 4) : inputs > 2 ? 6 : 8}

* The sign-off rows name the range hirange; the deck passes it to the
* sequencer as range_request, which the sequencer puts on the hirange pin.
.param hirange=0
.param range_request={hirange}
.param tclk={range_request ? 62.5n : 250n}
.param fs={range_request ? 40u : 10u}
.param lsb={fs/256}
.param conv={80*tclk}

* The operating point is taken on the low range, because the sequencer's
* outputs are low until the first step of the transient. The sequencer puts
* range_request on the hirange pin while in reset, so the bias lines follow
* a high-range request from the first nanosecond and the first frame opens
* on the fifth clock edge.
.param tstart={4*tclk}
.param in0={inputs == 0 ?   2.5 : inputs == 1 ?  63.875 : inputs == 3 ?  61.5 : inputs == 4 ?   0.5 : inputs > 4 ? 146.5 : 128.5}
.param in1={inputs == 0 ?  37.5 : inputs == 1 ?  64.125 : inputs == 3 ?  66.5 : inputs > 4 ? 146.5 : 128.5}
.param in2={inputs == 0 ?  73.5 : inputs == 1 ?  127.75 : inputs == 3 ? 125.5 : inputs == 4 ? 255.5 : inputs > 4 ? 146.5 : 128.5}
.param in3={inputs == 0 ? 109.5 : inputs == 1 ?  128.25 : inputs == 3 ? 130.5 : inputs > 4 ? 146.5 : 128.5}
.param in4={inputs == 0 ? 146.5 : inputs == 1 ?  31.875 : inputs == 3 ? 189.5 : inputs == 4 ?    -5 : inputs > 4 ? 146.5 : 128.5}
.param in5={inputs == 0 ? 182.5 : inputs == 1 ?  32.125 : inputs == 3 ? 194.5 : inputs > 4 ? 146.5 : 128.5}
.param in6={inputs == 0 ? 218.5 : inputs == 1 ? 191.875 : 128.5}
.param in7={inputs == 0 ? 253.5 : inputs == 1 ? 192.125 : 128.5}

* Frames: range, clock and start of each. The range-change set asks for
* the high range in frame 0 and for the low range in frame 3; the bench
* clock changes with the range at the frame that takes the request.
.param r0={range_request}
.param r1={inputs == 6 ? 1 : range_request}
.param r2={inputs == 6 ? 1 : range_request}
.param r3={inputs == 6 ? 1 : range_request}
.param r4={inputs == 6 ? 0 : range_request}
.param r5={inputs == 6 ? 0 : range_request}
.param r6={range_request}
.param r7={range_request}
.param p0={r0 ? 62.5n : 250n}
.param p1={r1 ? 62.5n : 250n}
.param p2={r2 ? 62.5n : 250n}
.param p3={r3 ? 62.5n : 250n}
.param p4={r4 ? 62.5n : 250n}
.param p5={r5 ? 62.5n : 250n}
.param p6={r6 ? 62.5n : 250n}
.param p7={r7 ? 62.5n : 250n}
.param f0={tstart}
.param f1={f0 + 80*p0}
.param f2={f1 + 80*p1}
.param f3={f2 + 80*p2}
.param f4={f3 + 80*p3}
.param f5={f4 + 80*p4}
.param f6={f5 + 80*p5}
.param f7={f6 + 80*p6}

* Breakpoints follow the fastest clock of the run; every low-range edge
* falls on the high range's grid
.param tgrid={inputs == 6 ? 62.5n : tclk}

* Supply ramp of the start-up set
.param tramp=10u

* The source resistance returns to the input node's own voltage at tt
* (sampling into H), so it takes no current there; vreturn=0 returns it to
* ground instead.
.param vreturn=0.76

* ==============================================================================
* Supply, reference, range
* ==============================================================================
vdd    vdd   0     pwl(0 {inputs == 5 ? 0 : vdd} {tramp} {vdd})
* The reference has about 0.1 V of compliance, like a mirror output, so it
* carries nothing while the supply is below the reference node
biref  vdd   iref  i = 10u * tanh(max(v(vdd, iref), 0) / 0.1)

* ==============================================================================
* Input
* ==============================================================================
* Each value is set half a conversion ahead of the frame that samples it,
* a quarter clock away from any clock edge, in LSB of that frame's range
.param c0={in0*(r0 ? 40u : 10u)/256}
.param c1={in1*(r1 ? 40u : 10u)/256}
.param c2={in2*(r2 ? 40u : 10u)/256}
.param c3={in3*(r3 ? 40u : 10u)/256}
.param c4={in4*(r4 ? 40u : 10u)/256}
.param c5={in5*(r5 ? 40u : 10u)/256}
.param c6={in6*(r6 ? 40u : 10u)/256}
.param c7={in7*(r7 ? 40u : 10u)/256}
iin    0     isrc  pwl(0 {c0}
+  {f0+40.25*p0} {c0}  {f0+40.25*p0+10n} {c1}
+  {f1+40.25*p1} {c1}  {f1+40.25*p1+10n} {c2}
+  {f2+40.25*p2} {c2}  {f2+40.25*p2+10n} {c3}
+  {f3+40.25*p3} {c3}  {f3+40.25*p3+10n} {c4}
+  {f4+40.25*p4} {c4}  {f4+40.25*p4+10n} {c5}
+  {f5+40.25*p5} {c5}  {f5+40.25*p5+10n} {c6}
+  {f6+40.25*p6} {c6}  {f6+40.25*p6+10n} {c7})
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
* Analog breakpoints 40 ps before every clock edge and every capture edge
* keep the last time step into an edge short, so that ngspice rarely
* rejects a step after the sequencer has seen the edge. A repeated PWL puts
* no other breakpoint in the clock.
vbpd   bpn   0     pwl(0 0 {tgrid/2-40p} 1 {0.75*tgrid-40p} 0 {tgrid-40p} 1 {tgrid} 0) r=0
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
.csparam tclk={tclk} conv={conv} tstart={tstart} vddv={vdd} count={count} set={inputs}
.csparam in0={in0} in1={in1} in2={in2} in3={in3} in4={in4} in5={in5} in6={in6} in7={in7}
.csparam r0={r0} r1={r1} r2={r2} r3={r3} r4={r4} r5={r5} r6={r6} r7={r7}
.csparam f0={f0} f1={f1} f2={f2} f3={f3} f4={f4} f5={f5} f6={f6} f7={f7}
.csparam tgrid={tgrid} tramp={tramp}

.control
set num_threads=1

* ==============================================================================
* Bench clock
* ==============================================================================
let starts = 0 * vector(8)
let ranges = 0 * vector(8)
let k = 0
foreach value $&f0 $&f1 $&f2 $&f3 $&f4 $&f5 $&f6 $&f7
  let starts[k] = $value
  let k = k + 1
end
let k = 0
foreach value $&r0 $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 $&r7
  let ranges[k] = $value
  let k = k + 1
end
let periods = 250n - 187.5n * ranges
let finish = starts[count-1] + 80 * periods[count-1]

* One line an edge, rising at whole clocks: the first frame's clock up to
* its start, each frame's own 80 clocks, and two clocks after the last. The
* capture clock is the same a quarter clock later, and rises at its
* falling edges.
echo "* bench clock, written by convert.sp" > zebsi_clock.txt
echo "* bit capture clock, written by convert.sp" > zebsi_capture.txt
echo "0 1s" >> zebsi_capture.txt
let part = 0
while part < count + 2
  if part eq 0
    let t0 = 0
    let period = periods[0]
    let clocks = floor(starts[0] / periods[0] + 0.5)
  else
    if part le count
      let t0 = starts[part-1]
      let period = periods[part-1]
      let clocks = 80
    else
      let t0 = finish
      let period = periods[count-1]
      let clocks = 2
    end
  end
  let k = 0
  while k < 2 * clocks
    let te = t0 + k * period / 2
    let tc = te + period / 4
    if k - 2*floor(k/2) eq 0
      echo "$&te 1s" >> zebsi_clock.txt
      echo "$&tc 0s" >> zebsi_capture.txt
    else
      echo "$&te 0s" >> zebsi_clock.txt
      echo "$&tc 1s" >> zebsi_capture.txt
    end
    let k = k + 1
  end
  let part = part + 1
end

* start rises half a clock before the edge that opens the first frame and
* stays high, so the frames run back to back. A new range is asked for half
* way through the frame before the one that takes it, on a falling edge.
let tup = tstart - periods[0] / 2
echo "* start, written by convert.sp" > zebsi_start.txt
echo "0 0s" >> zebsi_start.txt
echo "$&tup 1s" >> zebsi_start.txt
echo "* range request, written by convert.sp" > zebsi_range.txt
if ranges[0] gt 0.5
  echo "0 1s" >> zebsi_range.txt
else
  echo "0 0s" >> zebsi_range.txt
end
let k = 1
while k < count
  if ranges[k] ne ranges[k-1]
    let tr = starts[k-1] + 40.5 * periods[k-1]
    if ranges[k] gt 0.5
      echo "$&tr 1s" >> zebsi_range.txt
    else
      echo "$&tr 0s" >> zebsi_range.txt
    end
  end
  let k = k + 1
end

* The step argument and the largest step are a 25th of the fastest clock,
* so the idle stretches cost little; the edges set their own steps.
let tstep = tgrid / 25
let tstop = finish + periods[count-1]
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
  let at = starts[k] + 78.5 * periods[k]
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

* A conversion is good within the convert limit of 2 LSB. Each figure
* counts the frames from the first that opens on the new supply or range
* up to the first good one after which every frame is good; a run that
* never settles prints one more than the frames it had.
let good = errors le 2

if set eq 5
  let settled = count
  let k = count - 1
  while k ge 0
    if good[k] gt 0.5
      let settled = k
    else
      let k = 0
    end
    let k = k - 1
  end
  let frames = 0
  let k = 0
  while k le min(settled, count - 1)
    if starts[k] ge tramp
      let frames = frames + 1
    end
    let k = k + 1
  end
  if settled ge count
    let frames = frames + 1
    echo "startup: no good conversion that stays good in $&count frames"
  else
    let wake_us = 1e6 * (starts[settled] + 80 * periods[settled])
    echo "wake_up_us = $&wake_us"
  end
  echo "startup_conversions = $&frames"
end

if set eq 6
  foreach change 1 4
    let last = count - 1
    if $change eq 1
      let last = 3
    end
    let settled = last + 1
    let k = last
    while k ge $change
      if good[k] gt 0.5
        let settled = k
      else
        let k = $change
      end
      let k = k - 1
    end
    let frames = settled - $change + 1
    if $change eq 1
      echo "to_high_conversions = $&frames"
    else
      echo "to_low_conversions = $&frames"
    end
  end
end
.endc
.end
