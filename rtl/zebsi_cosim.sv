// -----------------------------------------------------------------------------
// zebsi_cosim.sv    d_cosim wrapper of the conversion sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module zebsi_cosim (
    input  [3:0]  inputs,
    output [27:0] outputs
);

    wire        clk           = inputs[0];
    wire        decision      = inputs[1];
    wire        start         = inputs[2];
    wire        range_request = inputs[3];
    wire [16:0] controls;
    wire        hirange;
    wire [7:0]  code;
    wire        valid;
    wire        busy;

    // Power-on reset
    // The initialised count is allowed here only because this wrapper is a
    // simulation adapter, never product logic.
    reg  [1:0]  count = 2'd0;
    wire        rst_n = (count == 2'd2);

    always @(posedge clk)
        if (count != 2'd2)
            count <= count + 2'd1;

    zebsi_sequencer sequencer (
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

    assign outputs = {hirange, busy, valid, code, controls};

endmodule
