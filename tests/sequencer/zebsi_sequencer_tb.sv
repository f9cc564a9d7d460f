// -----------------------------------------------------------------------------
// zebsi_sequencer_tb.sv    self-checking testbench of the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module zebsi_sequencer_tb;

    localparam int FRAME        = 80;
    localparam int WAITING      = -1;
    localparam int CLOCK_LIMIT  = 3 * FRAME;
    localparam int REPORT_LIMIT = 20;

    // =========================================================================
    // Reference model
    // =========================================================================

    // Masks over the nine clocks of a bit cycle, c1 in bit 0
    localparam logic [8:0] CYCLE_GA     = 9'b000000001;
    localparam logic [8:0] CYCLE_GB     = 9'b000000100;
    localparam logic [8:0] CYCLE_GH     = 9'b010000000;
    localparam logic [8:0] CYCLE_H_D    = 9'b001110000;
    localparam logic [8:0] CYCLE_A_H    = 9'b110000011;
    localparam logic [8:0] CYCLE_A_C    = 9'b001110000;
    localparam logic [8:0] CYCLE_A_D    = 9'b000001100;
    localparam logic [8:0] CYCLE_B_H    = 9'b110001100;
    localparam logic [8:0] CYCLE_B_C    = 9'b001110000;
    localparam logic [8:0] CYCLE_B_D    = 9'b000000011;
    localparam logic [8:0] CYCLE_S_C    = 9'b001110000;
    localparam logic [8:0] CYCLE_S_D    = 9'b000001111;
    localparam logic [8:0] CYCLE_RESULT = 9'b110000000;
    localparam logic [8:0] CYCLE_RST    = 9'b111011111;
    // The strobe moves on the falling edge: high from the middle of c6 to
    // the middle of c7, so after a rising edge it is high in c7 only
    localparam logic [8:0] CYCLE_STROBE      = 9'b001000000;
    localparam logic [8:0] CYCLE_STROBE_FALL = 9'b000100000;

    // Controls for frame clock n (WAITING between frames), given the bit
    // decided in this bit cycle
    function automatic logic [16:0] reference(input int n, input logic decided);
        logic [16:0] value;
        int          step;

        value = '0;

        // strobe, rst, s_d s_c s_h, b_d b_c b_h, a_d a_c a_h, h_d, gb, ga, gh, in_d in_h
        if (n >= 0 && n < 4) begin
            value = {1'b0, 1'b1, 3'b100, 3'b100, 3'b100, 1'b0, 1'b0, 1'b0, n != 3, 2'b01};
        end else if (n >= 4 && n < 76) begin
            step = (n - 4) % 9;
            value[0]  = 1'b0;
            value[1]  = 1'b1;
            value[2]  = CYCLE_GH[step];
            value[3]  = CYCLE_GA[step];
            value[4]  = CYCLE_GB[step];
            value[5]  = CYCLE_H_D[step];
            value[6]  = CYCLE_A_H[step];
            value[7]  = CYCLE_A_C[step];
            value[8]  = CYCLE_A_D[step];
            value[9]  = CYCLE_B_H[step];
            value[10] = CYCLE_B_C[step];
            value[11] = CYCLE_B_D[step];
            value[12] = CYCLE_RESULT[step] && decided;
            value[13] = CYCLE_S_C[step];
            value[14] = CYCLE_S_D[step] || (CYCLE_RESULT[step] && !decided);
            value[15] = CYCLE_RST[step];
            value[16] = CYCLE_STROBE[step];
        end else begin
            value = {1'b0, 1'b1, 3'b100, 3'b100, 3'b100, 1'b1, 1'b0, 1'b0, 1'b0, 2'b10};
        end

        return value;
    endfunction

    // Idle levels with A and B diode-connected on the dump
    localparam logic [16:0] RESET_CONTROLS = {1'b0, 1'b1, 3'b100, 3'b100, 3'b100, 1'b1, 1'b1, 1'b1, 1'b0, 2'b10};

    function automatic logic strobe_after_fall(input int n);
        if (n < 4 || n >= 76)
            return 1'b0;
        return CYCLE_STROBE_FALL[(n - 4) % 9];
    endfunction

    // =========================================================================
    // Device under test
    // =========================================================================

    logic        clk           = 1'b0;
    logic        rst_n         = 1'b0;
    logic        start         = 1'b0;
    logic        range_request = 1'b0;
    logic        decision      = 1'b0;
    logic [16:0] controls;
    logic        hirange;
    logic [7:0]  code;
    logic        valid;
    logic        busy;

    zebsi_sequencer dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .range_request (range_request),
        .decision      (decision),
        .controls      (controls),
        .hirange       (hirange),
        .code          (code),
        .valid         (valid),
        .busy          (busy)
    );

    always #5 clk = !clk;

    // Decision source, x^16 + x^14 + x^13 + x^11 + 1
    logic [15:0] lfsr = 16'hACE1;

    always @(negedge clk) begin
        lfsr     <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        decision <= lfsr[15];
    end

    // =========================================================================
    // Model state
    // =========================================================================

    // frame_clock is the frame clock that the last rising edge opened.
    // release_edges counts rising edges after rst_n rose, up to the two
    // that the reset synchroniser takes.
    int          frame_clock;
    int          release_edges;
    logic        in_reset;
    logic [7:0]  decided_bits;
    logic        decided;
    logic [7:0]  expected_code;
    logic        expected_valid;
    logic        expected_hirange;

    task automatic model_reset();
        in_reset         = 1'b1;
        release_edges    = 0;
        frame_clock      = WAITING;
        decided_bits     = '0;
        decided          = 1'b0;
        expected_code    = '0;
        expected_valid   = 1'b0;
        expected_hirange = 1'b0;
    endtask

    // One rising edge, with the inputs as the edge samples them
    task automatic model_edge(input logic sampled_start, input logic sampled_range,
                              input logic sampled_decision);
        int cycle;

        if (!rst_n) begin
            model_reset();
            return;
        end
        if (release_edges < 2) begin
            release_edges++;
            return;
        end
        in_reset = 1'b0;

        // Frame position
        if (frame_clock == WAITING || frame_clock == FRAME - 1)
            frame_clock = sampled_start ? 0 : WAITING;
        else
            frame_clock++;

        // Bit decided on the edge that opens c7, steering in c8 and c9
        decided = 1'b0;
        if (frame_clock >= 4 && frame_clock < 76) begin
            cycle = (frame_clock - 4) / 9;
            case ((frame_clock - 4) % 9)
                6:       decided_bits[7 - cycle] = sampled_decision;
                7, 8:    decided = decided_bits[7 - cycle];
                default: ;
            endcase
        end

        // Code and valid
        if (frame_clock == 75)
            expected_valid = 1'b0;
        if (frame_clock == 76) begin
            expected_code  = decided_bits;
            expected_valid = 1'b1;
        end

        // Range taken at the frame start and while waiting
        if (frame_clock == 0 || frame_clock == WAITING)
            expected_hirange = sampled_range;
    endtask

    // =========================================================================
    // Checks
    // =========================================================================

    int          passed       = 0;
    int          failures     = 0;
    logic [27:0] unknown_mask = '0;

    task automatic check(input logic condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %0t frame clock %0d: %s (controls=%b hirange=%b code=%h valid=%b busy=%b)",
                         $time, frame_clock, what, controls, hirange, code, valid, busy);
        end
    endtask

    function automatic logic [27:0] outputs();
        return {hirange, busy, valid, code, controls};
    endfunction

    task automatic check_known();
        logic [27:0] now;
        logic [27:0] unknown;

        now = outputs();
        for (int i = 0; i < 28; i++)
            unknown[i] = (now[i] !== 1'b0) && (now[i] !== 1'b1);
        unknown_mask |= unknown;
        check(unknown == '0, $sformatf("unknown outputs %b", unknown));
    endtask

    task automatic check_steering();
        check(controls[1] === !controls[0],                          "in_d is not the inverse of in_h");
        check($countones(controls[8:6])   == 1,                      "A steering not exactly one");
        check($countones(controls[11:9])  == 1,                      "B steering not exactly one");
        check($countones(controls[14:12]) == 1,                      "subtractor steering not exactly one");
        check(!(controls[6] && controls[7]) && !(controls[9] && controls[10]), "nh joined to ncmp");
        if (!in_reset)
            check(!(controls[3] && controls[8]) && !(controls[4] && controls[11]), "A or B gate closed on the dump");
    endtask

    task automatic check_outputs();
        logic [16:0] expected_controls;

        expected_controls = in_reset ? RESET_CONTROLS : reference(frame_clock, decided);

        check_known();
        check(controls === expected_controls, $sformatf("controls expected %b", expected_controls));
        check(busy === (!in_reset && frame_clock != WAITING), "busy");
        check(valid === expected_valid, $sformatf("valid expected %b", expected_valid));
        check(code === expected_code, $sformatf("code expected %h", expected_code));
        // In reset the pin follows the request itself
        if (in_reset)
            check(hirange === range_request, "hirange does not follow range_request in reset");
        else
            check(hirange === expected_hirange, $sformatf("hirange expected %b", expected_hirange));
        check_steering();
    endtask

    // =========================================================================
    // Clocks
    // =========================================================================

    logic [27:0] snapshot;

    task automatic rise();
        @(posedge clk);
        model_edge(start, range_request, decision);
        #1 check_outputs();
        snapshot = outputs();
    endtask

    // Outputs other than the strobe move only just after the rising edge
    task automatic fall();
        logic [27:0] now;

        @(negedge clk);
        #1 now = outputs();
        check({now[27:17], now[15:0]} === {snapshot[27:17], snapshot[15:0]},
              "outputs changed away from the rising edge");
        check(controls[16] === (!in_reset && strobe_after_fall(frame_clock)), "strobe after the falling edge");
    endtask

    task automatic run(input int clocks);
        repeat (clocks) begin
            rise();
            fall();
        end
    endtask

    // Runs until the model opens the given frame clock (or WAITING)
    task automatic run_until(input int target);
        int clocks;

        clocks = 0;
        do begin
            run(1);
            clocks++;
        end while (frame_clock != target && clocks < CLOCK_LIMIT);
        check(frame_clock == target, $sformatf("frame clock %0d not reached", target));
    endtask

    // Inputs change just after a falling edge, away from the rising edge
    task automatic pulse_start();
        start = 1'b1;
        run(1);
        start = 1'b0;
    endtask

    // Reset asserted and released at a falling edge
    task automatic hold_reset(input int clocks);
        rst_n = 1'b0;
        model_reset();
        run(clocks);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Reset asserted after_rise past a rising edge, held for clocks, and
    // released release_after past a later rising edge
    task automatic reset_off_edge(input int clocks, input realtime after_rise, input realtime release_after);
        rise();
        #(after_rise - 1.0);
        rst_n = 1'b0;
        model_reset();
        #0.1 check_outputs();
        snapshot = outputs();
        fall();
        run(clocks);
        rise();
        #(release_after - 1.0);
        rst_n = 1'b1;
        fall();
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================

    initial begin
        $timeformat(-9, 1, " ns", 0);
        model_reset();

        // Power-on reset with start held: frames back to back
        start = 1'b1;
        hold_reset(3);
        run_until(0);
        run_until(FRAME - 1);

        // Range request changed inside a frame, taken at the next frame
        run_until(30);
        range_request = 1'b1;
        run_until(0);
        run_until(35);
        range_request = 1'b0;
        run(5);
        range_request = 1'b1;
        run_until(0);
        run_until(20);
        range_request = 1'b0;
        run_until(0);

        // Start released in mid conversion; code and valid held while waiting
        run_until(10);
        start = 1'b0;
        run_until(WAITING);
        run(40);

        // Range follows the request while waiting
        range_request = 1'b1;
        run(3);
        range_request = 1'b0;
        run(3);
        range_request = 1'b1;
        run(1);
        range_request = 1'b0;
        run(3);

        // Single pulses; one inside a conversion is ignored
        pulse_start();
        run_until(40);
        pulse_start();
        run_until(WAITING);
        run(7);

        // Pulse held across the edge that ends a frame starts the next
        pulse_start();
        run_until(FRAME - 1);
        pulse_start();
        run_until(WAITING);
        run(5);

        // Reset in mid conversion, asserted and released off the clock edge
        start         = 1'b1;
        range_request = 1'b1;
        run_until(45);
        reset_off_edge(2, 2.5, 3.7);
        run_until(0);
        run_until(FRAME - 1);
        start = 1'b0;
        run_until(WAITING);
        run(4);

        // Reset with start low: the sequencer waits
        hold_reset(2);
        run(12);
        pulse_start();
        run_until(WAITING);
        run(3);

        // In reset the pin follows the request and keeps it at release
        start         = 1'b0;
        range_request = 1'b0;
        rst_n         = 1'b0;
        model_reset();
        run(2);
        range_request = 1'b1;
        run(2);
        @(negedge clk);
        rst_n = 1'b1;
        run(6);

        // Reset during the first clocks of a frame, released at once
        start = 1'b1;
        run_until(2);
        reset_off_edge(0, 4.2, 1.6);
        run_until(0);
        run(10);

        $display("sequencer failures = %0d", failures);
        $display("sequencer unknown_outputs = %0d", $countones(unknown_mask));
        $display("%0d passed, %0d failed", passed, failures);

        // The figures above are the verdict: run.sh fails make test on them,
        // and signoff judges them, so the testbench ends normally either way
        $finish;
    end

endmodule
