* cosim_smoke.sp    sequencer in ngspice through d_cosim
* -----------------------------------------------------------------------------

* =============================================================================
* Stimulus
* =============================================================================

.param vdd    = 1.8
.param period = 62.5n

vclk      clk       0  pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
vdecision decision  0  dc {vdd}

* =============================================================================
* Sequencer
* =============================================================================

* d_cosim joins the node lists MSB first, so the first input node is
* inputs[3] and the first output node is outputs[27].
aadc   [decision clk] [d_decision d_clk] adc_edge
astart [d_start] start_source
arange [d_range] range_source

adut [d_range d_start d_decision d_clk]
+    [d_hirange d_busy d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+     d_strobe d_rst d_s_d d_s_c d_s_h d_b_d d_b_c d_b_h d_a_d d_a_c d_a_h
+     d_h_d d_gb d_ga d_gh d_in_d d_in_h] zebsi_sequencer

adac [d_hirange d_busy d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+     d_strobe d_rst d_s_d d_s_c d_s_h d_b_d d_b_c d_b_h d_a_d d_a_c d_a_h
+     d_h_d d_gb d_ga d_gh d_in_d d_in_h]
+    [hirange busy valid code7 code6 code5 code4 code3 code2 code1 code0
+     strobe rst s_d s_c s_h b_d b_c b_h a_d a_c a_h
+     h_d gb ga gh in_d in_h] dac_edge

.model zebsi_sequencer d_cosim(delay=100p simulation="ivlng" sim_args=["$ROOT/build/rtl/zebsi_cosim.vvp"])
.model start_source d_source(input_file="smoke_start.txt")
.model range_source d_source(input_file="smoke_range.txt")
.model adc_edge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)
.model dac_edge dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n)

* =============================================================================
* Run and checks
* =============================================================================

* The wrapper holds reset for two clock edges and the sequencer's reset
* synchroniser for two more, so frame clock 0 opens on the fifth edge (250
* ns plus the bridge and cosim delays). start is high from the beginning
* and falls in clock 20 of the second frame, which still runs to its end.
* range_request rises in clock 30 of the first frame and reaches hirange
* at the second frame.

.control
set num_threads=1

echo "* start, written by cosim_smoke.sp" > smoke_start.txt
echo "0 1s" >> smoke_start.txt
echo "6.53125e-06 0s" >> smoke_start.txt
echo "* range request, written by cosim_smoke.sp" > smoke_range.txt
echo "0 0s" >> smoke_range.txt
echo "2.15625e-06 1s" >> smoke_range.txt

tran 0.5n 11.5u

* A failed measurement leaves its vector alone, so start each one invalid.
foreach name frame_start strobe_first decide_first valid_first valid_end valid_second busy_rise busy_fall hirange_rise
  let $name = -1
end

meas tran frame_start  when v(in_h)=0.9    rise=1
meas tran strobe_first when v(strobe)=0.9  rise=1
meas tran decide_first when v(s_h)=0.9     rise=1
meas tran valid_first  when v(valid)=0.9   rise=1
meas tran valid_end    when v(valid)=0.9   fall=1
meas tran valid_second when v(valid)=0.9   rise=2
meas tran busy_rise    when v(busy)=0.9    rise=1
meas tran busy_fall    when v(busy)=0.9    fall=1
meas tran hirange_rise when v(hirange)=0.9 rise=1

* No third frame after start has fallen
let late_in_h = 2
meas tran late_in_h max v(in_h) from=10.5u to=11.5u

* Codes read in the first valid window and while waiting after the second
let waiting_busy = 2
let waiting_valid = -1
meas tran waiting_busy  find v(busy)  at=11.4u
meas tran waiting_valid find v(valid) at=11.4u

foreach window first waiting
  let code_$window = 0
end
let weight = 128
foreach bit 7 6 5 4 3 2 1 0
  let level = -1
  meas tran level find v(code$bit) at=7.5u
  let code_first = code_first + weight * (level gt 0.9)
  let level = -1
  meas tran level find v(code$bit) at=11.4u
  let code_waiting = code_waiting + weight * (level gt 0.9)
  let weight = weight / 2
end

let strobe_clocks  = (strobe_first - frame_start) / 62.5n
let decide_clocks  = (decide_first - frame_start) / 62.5n
let valid_clocks   = (valid_first  - frame_start) / 62.5n
let valid_width    = (valid_end    - valid_first) / 62.5n
let frame_clocks   = (valid_second - valid_first) / 62.5n
let busy_clocks    = (busy_rise    - frame_start) / 62.5n
let busy_width     = (busy_fall    - busy_rise)   / 62.5n
let hirange_clocks = (hirange_rise - frame_start) / 62.5n

* expected values
let smoke_errors = 0
if (frame_start lt 250n) or (frame_start gt 255n)
  let smoke_errors = smoke_errors + 1
end
if abs(strobe_clocks - 9.5) gt 0.01
  let smoke_errors = smoke_errors + 1
end
if abs(decide_clocks - 11) gt 0.01
  let smoke_errors = smoke_errors + 1
end
if abs(valid_clocks - 76) gt 0.01
  let smoke_errors = smoke_errors + 1
end
if abs(valid_width - 79) gt 0.01
  let smoke_errors = smoke_errors + 1
end
if abs(frame_clocks - 80) gt 0.01
  let smoke_errors = smoke_errors + 1
end
if abs(busy_clocks) gt 0.01
  let smoke_errors = smoke_errors + 1
end
if abs(busy_width - 160) gt 0.01
  let smoke_errors = smoke_errors + 1
end
if abs(hirange_clocks - 80) gt 0.01
  let smoke_errors = smoke_errors + 1
end
if (late_in_h gt 0.9) or (late_in_h lt 0)
  let smoke_errors = smoke_errors + 1
end
if (waiting_busy gt 0.9) or (waiting_valid lt 0.9)
  let smoke_errors = smoke_errors + 1
end
if (code_first ne 255) or (code_waiting ne 255)
  let smoke_errors = smoke_errors + 1
end

echo "frame_start = $&frame_start"
echo "strobe_clocks = $&strobe_clocks"
echo "decide_clocks = $&decide_clocks"
echo "valid_clocks = $&valid_clocks"
echo "valid_width = $&valid_width"
echo "frame_clocks = $&frame_clocks"
echo "busy_clocks = $&busy_clocks"
echo "busy_width = $&busy_width"
echo "hirange_clocks = $&hirange_clocks"
echo "late_in_h = $&late_in_h"
echo "waiting_busy = $&waiting_busy"
echo "waiting_valid = $&waiting_valid"
echo "code_first = $&code_first"
echo "code_waiting = $&code_waiting"
echo "smoke_errors = $&smoke_errors"
.endc

.end
