// -----------------------------------------------------------------------------
// zebsi_sequencer_tb.sv    self-checking testbench of the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module zebsi_sequencer_tb;

    localparam int FRAME        = 80;
    localparam int FIRST_RUN    = 5 * FRAME + 37;
    localparam int SECOND_RUN   = 4 * FRAME + 5;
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

    // Controls for frame clock n, given the bit decided in this bit cycle
    function automatic logic [16:0] reference(input int n, input logic decided);
        logic [16:0] value;
        int          step;

        value = '0;

        // strobe, rst, s_d s_c s_h, b_d b_c b_h, a_d a_c a_h, h_d, gb, ga, gh, in_d in_h
        if (n < 4) begin
            value = {1'b0, 1'b1, 3'b100, 3'b100, 3'b100, 1'b0, 1'b0, 1'b0, n != 3, 2'b01};
        end else if (n < 76) begin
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

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b0;
    logic        decision = 1'b0;
    logic [16:0] controls;
    logic [7:0]  code;
    logic        valid;

    zebsi_sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .decision (decision),
        .controls (controls),
        .code     (code),
        .valid    (valid)
    );

    always #5 clk = !clk;

    // Decision source, x^16 + x^14 + x^13 + x^11 + 1
    logic [15:0] lfsr = 16'hACE1;

    always @(negedge clk) begin
        lfsr     <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        decision <= lfsr[15];
    end

    // =========================================================================
    // Checks
    // =========================================================================

    int          passed       = 0;
    int          failures     = 0;
    logic [25:0] unknown_mask = '0;

    int          frame_clock;
    logic [7:0]  decided_bits;
    logic [7:0]  expected_code;
    logic        code_known;

    task automatic check(input logic condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %0t ns frame clock %0d: %s (controls=%b code=%h valid=%b)",
                         $time, frame_clock, what, controls, code, valid);
        end
    endtask

    task automatic check_known();
        logic [25:0] outputs;
        logic [25:0] unknown;

        outputs = {valid, code, controls};
        for (int i = 0; i < 26; i++)
            unknown[i] = (outputs[i] !== 1'b0) && (outputs[i] !== 1'b1);
        unknown_mask |= unknown;
        check(unknown == '0, $sformatf("unknown outputs %b", unknown));
    endtask

    task automatic check_steering();
        check(controls[1] === !controls[0],                          "in_d is not the inverse of in_h");
        check($countones(controls[8:6])   == 1,                      "A steering not exactly one");
        check($countones(controls[11:9])  == 1,                      "B steering not exactly one");
        check($countones(controls[14:12]) == 1,                      "subtractor steering not exactly one");
        check(!(controls[6] && controls[7]) && !(controls[9] && controls[10]), "nh joined to ncmp");
        check(!(controls[3] && controls[8]) && !(controls[4] && controls[11]), "A or B gate closed on the dump");
    endtask

    // One clock of normal operation, model updated on the edge
    task automatic run_clock();
        logic        sampled;
        logic        decided;
        logic [25:0] snapshot;
        int          cycle;

        @(posedge clk);
        sampled = decision;
        cycle   = (frame_clock - 4) / 9;
        decided = 1'b0;

        if (frame_clock >= 4 && frame_clock < 76) begin
            case ((frame_clock - 4) % 9)
                6: decided_bits[7 - cycle] = sampled;
                7, 8: decided = decided_bits[7 - cycle];
                default: ;
            endcase
        end

        if (frame_clock == 76) begin
            expected_code = decided_bits;
            code_known    = 1'b1;
        end

        #1;
        check_known();
        check(controls === reference(frame_clock, decided),
              $sformatf("controls expected %b", reference(frame_clock, decided)));
        check(valid === (frame_clock >= 76), "valid");
        if (code_known)
            check(code === expected_code, $sformatf("code expected %h", expected_code));
        check_steering();

        // Outputs other than the strobe move only just after the rising edge
        snapshot = {valid, code, controls};
        @(negedge clk);
        #1;
        check({valid, code, controls[15:0]} === {snapshot[25:17], snapshot[15:0]},
              "outputs changed away from the rising edge");
        check(controls[16] === strobe_after_fall(frame_clock), "strobe after the falling edge");

        frame_clock = (frame_clock + 1) % FRAME;
    endtask

    task automatic hold_reset(input int clocks);
        rst_n = 1'b0;
        repeat (clocks) begin
            @(posedge clk);
            #1 check_known();
            check(controls === RESET_CONTROLS, $sformatf("reset controls expected %b", RESET_CONTROLS));
            check(valid === 1'b0 && code === 8'd0, "valid or code out of reset");
        end
        @(negedge clk);
        rst_n         = 1'b1;
        frame_clock   = 0;
        decided_bits  = '0;
        expected_code = '0;
        code_known    = 1'b0;
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================

    initial begin
        frame_clock = 0;

        // Power-on reset, then conversions with a reset in the middle of one
        hold_reset(3);
        repeat (FIRST_RUN) run_clock();

        hold_reset(2);
        repeat (SECOND_RUN) run_clock();

        $display("sequencer failures = %0d", failures);
        $display("sequencer unknown_outputs = %0d", $countones(unknown_mask));
        $display("%0d passed, %0d failed", passed, failures);

        if (failures != 0 || unknown_mask != '0)
            $fatal(1, "sequencer testbench failed");
        $finish;
    end

endmodule
