// ============================================================================
// wb_seq_cosim.sv    wb_seq with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first node of each bracketed list to the most
// significant bit, so the instance lists read [CLK RST_N EN BIAS_OK GAIN1
// GAIN0] and [BIAS_EN CLAMP READY GAIN_SEL1 GAIN_SEL0] in this order.

module wb_seq_cosim (
    input  logic [5:0] inputs,
    output logic [4:0] outputs
);

    wb_seq sequencer (
        .CLK      (inputs[5]),
        .RST_N    (inputs[4]),
        .EN       (inputs[3]),
        .BIAS_OK  (inputs[2]),
        .GAIN     (inputs[1:0]),
        .BIAS_EN  (outputs[4]),
        .CLAMP    (outputs[3]),
        .READY    (outputs[2]),
        .GAIN_SEL (outputs[1:0])
    );

endmodule
