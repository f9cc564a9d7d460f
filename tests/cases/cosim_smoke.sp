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
* inputs[1] and the first output node is outputs[25].
aadc [decision clk] [d_decision d_clk] adc_edge

adut [d_decision d_clk]
+    [d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+     d_strobe d_rst d_s_d d_s_c d_s_h d_b_d d_b_c d_b_h d_a_d d_a_c d_a_h
+     d_h_d d_gb d_ga d_gh d_in_d d_in_h] zebsi_sequencer

adac [d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+     d_strobe d_rst d_s_d d_s_c d_s_h d_b_d d_b_c d_b_h d_a_d d_a_c d_a_h
+     d_h_d d_gb d_ga d_gh d_in_d d_in_h]
+    [valid code7 code6 code5 code4 code3 code2 code1 code0
+     strobe rst s_d s_c s_h b_d b_c b_h a_d a_c a_h
+     h_d gb ga gh in_d in_h] dac_edge

.model zebsi_sequencer d_cosim(delay=100p simulation="ivlng" sim_args=["$ROOT/build/rtl/zebsi_cosim.vvp"])
.model adc_edge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)
.model dac_edge dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n)

* =============================================================================
* Run and checks
* =============================================================================

* The wrapper holds reset for two clock edges, so frame clock 0 opens on the
* third edge (125 ns plus the bridge and cosim delays). Later events are
* checked against that start.

.control
set num_threads=1
tran 0.5n 10.2u

* A failed measurement leaves its vector alone, so start each one invalid.
foreach name frame_start strobe_first decide_first valid_first valid_end valid_second
  let $name = -1
end

meas tran frame_start  when v(in_h)=0.9   rise=1
meas tran strobe_first when v(strobe)=0.9 rise=1
meas tran decide_first when v(s_h)=0.9    rise=1
meas tran valid_first  when v(valid)=0.9  rise=1
meas tran valid_end    when v(valid)=0.9  fall=1
meas tran valid_second when v(valid)=0.9  rise=2

* code read in the middle of the first valid window
let code_value = 0
let weight     = 128
foreach bit 7 6 5 4 3 2 1 0
  let level = -1
  meas tran level find v(code$bit) at=5u
  let code_value = code_value + weight * (level gt 0.9)
  let weight     = weight / 2
end

let strobe_clocks = (strobe_first - frame_start) / 62.5n
let decide_clocks = (decide_first - frame_start) / 62.5n
let valid_clocks  = (valid_first  - frame_start) / 62.5n
let valid_width   = (valid_end    - valid_first) / 62.5n
let frame_clocks  = (valid_second - valid_first) / 62.5n

* expected values
let smoke_errors = 0
if (frame_start lt 125n) or (frame_start gt 130n)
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
if abs(valid_width - 4) gt 0.01
  let smoke_errors = smoke_errors + 1
end
if abs(frame_clocks - 80) gt 0.01
  let smoke_errors = smoke_errors + 1
end
if code_value ne 255
  let smoke_errors = smoke_errors + 1
end

echo "frame_start = $&frame_start"
echo "strobe_clocks = $&strobe_clocks"
echo "decide_clocks = $&decide_clocks"
echo "valid_clocks = $&valid_clocks"
echo "valid_width = $&valid_width"
echo "frame_clocks = $&frame_clocks"
echo "code_value = $&code_value"
echo "smoke_errors = $&smoke_errors"
.endc

.end
