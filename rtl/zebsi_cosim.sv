// -----------------------------------------------------------------------------
// zebsi_cosim.sv    d_cosim wrapper of the conversion sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module zebsi_cosim (
    input  [1:0]  inputs,
    output [25:0] outputs
);

    wire        clk      = inputs[0];
    wire        decision = inputs[1];
    wire [16:0] controls;
    wire [7:0]  code;
    wire        valid;

    // Power-on reset
    // The initialised count is allowed here only because this wrapper is a
    // simulation adapter, never product logic.
    reg  [1:0]  count = 2'd0;
    wire        rst_n = (count == 2'd2);

    always @(posedge clk)
        if (count != 2'd2)
            count <= count + 2'd1;

    zebsi_sequencer sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .decision (decision),
        .controls (controls),
        .code     (code),
        .valid    (valid)
    );

    assign outputs = {valid, code, controls};

endmodule
