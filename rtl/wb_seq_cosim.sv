// ============================================================================
// wb_seq_cosim.sv    wb_seq with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first node of each bracketed list to the most
// significant bit, so the instance lists read [CLK RST_N EN BIAS_OK] and
// [BIAS_EN CLAMP READY] in this order.

module wb_seq_cosim (
    input  logic [3:0] inputs,
    output logic [2:0] outputs
);

    wb_seq sequencer (
        .CLK     (inputs[3]),
        .RST_N   (inputs[2]),
        .EN      (inputs[1]),
        .BIAS_OK (inputs[0]),
        .BIAS_EN (outputs[2]),
        .CLAMP   (outputs[1]),
        .READY   (outputs[0])
    );

endmodule
