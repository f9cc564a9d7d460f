// -----------------------------------------------------------------------------
// zebsi_sequencer.sv    conversion sequencer of the cyclic converter
// -----------------------------------------------------------------------------

module zebsi_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        range_request,
    input  logic        decision,
    output logic [16:0] controls,
    output logic        hirange,
    output logic [7:0]  code,
    output logic        valid,
    output logic        busy
);

    // =========================================================================
    // Control bit positions
    // =========================================================================

    localparam int IN_H   = 0;
    localparam int IN_D   = 1;
    localparam int GH     = 2;
    localparam int GA     = 3;
    localparam int GB     = 4;
    localparam int H_D    = 5;
    localparam int A_H    = 6;
    localparam int A_C    = 7;
    localparam int A_D    = 8;
    localparam int B_H    = 9;
    localparam int B_C    = 10;
    localparam int B_D    = 11;
    localparam int S_H    = 12;
    localparam int S_C    = 13;
    localparam int S_D    = 14;
    localparam int RST    = 15;
    localparam int STROBE = 16;

    // A and B sit on the dump with their gates open, as held sources, because
    // a closed gate pulls the dump toward the cell's own diode level. Only
    // reset closes them there, so the cells leave reset at a defined gate.
    localparam logic [15:0] IDLE_CONTROLS  = (16'd1 << IN_D) | (16'd1 << H_D) | (16'd1 << A_D)
                                           | (16'd1 << B_D)  | (16'd1 << S_D) | (16'd1 << RST);
    localparam logic [15:0] RESET_CONTROLS = IDLE_CONTROLS | (16'd1 << GA) | (16'd1 << GB);

    typedef enum logic [1:0] {
        SAMPLE  = 2'd0,
        CONVERT = 2'd1,
        IDLE    = 2'd2,
        WAIT    = 2'd3
    } phase_t;

    // =========================================================================
    // Reset synchroniser
    // =========================================================================

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // =========================================================================
    // Frame position
    // =========================================================================

    phase_t      phase,      phase_next;
    logic [3:0]  step,       step_next;
    logic [2:0]  bit_count,  bit_count_next;
    logic [7:0]  result;

    // start is sampled only at the edge that ends a frame and while waiting,
    // so a conversion always runs its whole 80 clocks
    always_comb begin
        phase_next     = phase;
        step_next      = step + 4'd1;
        bit_count_next = bit_count;

        case (phase)
            SAMPLE: begin
                if (step == 4'd3) begin
                    phase_next = CONVERT;
                    step_next  = 4'd0;
                end
            end
            CONVERT: begin
                if (step == 4'd8) begin
                    step_next      = 4'd0;
                    bit_count_next = bit_count + 3'd1;
                    if (bit_count == 3'd7)
                        phase_next = IDLE;
                end
            end
            IDLE: begin
                if (step == 4'd3) begin
                    phase_next = WAIT;
                    step_next  = 4'd0;
                    if (start)
                        phase_next = SAMPLE;
                end
            end
            default: begin
                phase_next = WAIT;
                step_next  = 4'd0;
                if (start)
                    phase_next = SAMPLE;
            end
        endcase
    end

    // =========================================================================
    // Control decode for the coming clock
    // =========================================================================

    // The edge that opens c7 registers the bit; c8 and c9 steer the subtractor with it
    logic        deciding;
    logic        frame_open;
    logic [15:0] controls_next;

    assign deciding   = (phase_next == CONVERT) && (step_next == 4'd6);
    assign frame_open = (phase_next == SAMPLE) && (step_next == 4'd0);

    always_comb begin
        controls_next = '0;

        case (phase_next)
            SAMPLE: begin
                controls_next[IN_H] = 1'b1;
                controls_next[GH]   = (step_next != 4'd3);
                controls_next[A_D]  = 1'b1;
                controls_next[B_D]  = 1'b1;
                controls_next[S_D]  = 1'b1;
                controls_next[RST]  = 1'b1;
            end

            CONVERT: begin
                controls_next[IN_D] = 1'b1;
                controls_next[RST]  = 1'b1;

                case (step_next)
                    4'd0: begin
                        controls_next[GA]  = 1'b1;
                        controls_next[A_H] = 1'b1;
                        controls_next[B_D] = 1'b1;
                        controls_next[S_D] = 1'b1;
                    end
                    4'd1: begin
                        controls_next[A_H] = 1'b1;
                        controls_next[B_D] = 1'b1;
                        controls_next[S_D] = 1'b1;
                    end
                    4'd2: begin
                        controls_next[A_D] = 1'b1;
                        controls_next[GB]  = 1'b1;
                        controls_next[B_H] = 1'b1;
                        controls_next[S_D] = 1'b1;
                    end
                    4'd3: begin
                        controls_next[A_D] = 1'b1;
                        controls_next[B_H] = 1'b1;
                        controls_next[S_D] = 1'b1;
                    end
                    4'd4, 4'd5, 4'd6: begin
                        controls_next[H_D] = 1'b1;
                        controls_next[A_C] = 1'b1;
                        controls_next[B_C] = 1'b1;
                        controls_next[S_C] = 1'b1;
                        controls_next[RST] = (step_next != 4'd5);
                    end
                    default: begin
                        controls_next[GH]  = (step_next == 4'd7);
                        controls_next[A_H] = 1'b1;
                        controls_next[B_H] = 1'b1;
                        controls_next[S_H] = result[0];
                        controls_next[S_D] = !result[0];
                    end
                endcase
            end

            default: controls_next = IDLE_CONTROLS;
        endcase
    end

    // =========================================================================
    // Registers
    // =========================================================================

    logic [15:0] levels;
    logic        strobe_window;
    logic        strobe_armed;
    logic        strobe_late;

    assign controls = {strobe_late && strobe_window, levels};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase         <= WAIT;
            step          <= 4'd0;
            bit_count     <= 3'd0;
            result        <= 8'd0;
            levels        <= RESET_CONTROLS;
            strobe_window <= 1'b0;
            strobe_armed  <= 1'b0;
            code          <= 8'd0;
            valid         <= 1'b0;
            busy          <= 1'b0;
        end else begin
            phase         <= phase_next;
            step          <= step_next;
            bit_count     <= bit_count_next;
            levels        <= controls_next;
            strobe_window <= (phase_next == CONVERT) && (step_next == 4'd5 || step_next == 4'd6);
            strobe_armed  <= (phase_next == CONVERT) && (step_next == 4'd5);
            busy          <= (phase_next != WAIT);

            if (deciding)
                result <= {result[6:0], decision};

            // valid is low for the last bit cycle clock before a new code,
            // so that every code starts with a rising edge of valid
            if (phase_next == CONVERT && bit_count_next == 3'd7 && step_next == 4'd8)
                valid <= 1'b0;

            if (phase_next == IDLE && step_next == 4'd0) begin
                code  <= result;
                valid <= 1'b1;
            end

        end
    end

    // =========================================================================
    // Range
    // =========================================================================
    // The range moves only between frames, never inside a conversion. In
    // reset the pin follows range_request, so the bias lines settle on the
    // asked-for range before the first frame and the converter's operating
    // point is already on it.
    logic hirange_held;

    always_ff @(posedge clk)
        if (!reset_n || frame_open || phase_next == WAIT)
            hirange_held <= range_request;

    assign hirange = reset_n ? hirange_held : range_request;

    // The latch is strobed half way through c6 and released half way
    // through c7, so the bit is held across the edge that registers it.
    // strobe_late takes no reset: it copies a reset register one falling
    // edge later, and strobe_window keeps it off the outputs until then.
    // A reset on it would fire on the clock input's first transition in
    // d_cosim and send an undefined output vector.
    always_ff @(negedge clk)
        strobe_late <= strobe_armed;

endmodule
