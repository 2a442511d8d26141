// ============================================================================
// wb_seq_reset_tb.sv    reset test of the sequencer for unknown outputs
// ============================================================================

`timescale 1ns / 1ps

module wb_seq_reset_tb;

    localparam real PERIOD      = 1000.0;
    localparam int  HELD_CYCLES = 5;
    localparam int  RUN_CYCLES  = 300;

    // ------------------------------------------------------------------------
    // Inputs unknown or undriven until the reset is released
    // ------------------------------------------------------------------------

    logic       CLK     = 1'bx;
    logic       RST_N;
    logic       EN      = 1'bx;
    logic       BIAS_OK = 1'bz;
    logic [1:0] GAIN    = 2'bxx;
    logic       BIAS_EN;
    logic       CLAMP;
    logic       READY;
    logic [1:0] GAIN_SEL;

    wb_seq dut (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .EN       (EN),
        .BIAS_OK  (BIAS_OK),
        .GAIN     (GAIN),
        .BIAS_EN  (BIAS_EN),
        .CLAMP    (CLAMP),
        .READY    (READY),
        .GAIN_SEL (GAIN_SEL)
    );

    // ------------------------------------------------------------------------
    // Checking
    // ------------------------------------------------------------------------

    int unknown_outputs = 0;
    int samples         = 0;

    function automatic void sample(input string when);
        samples = samples + 1;
        if ((^{BIAS_EN, CLAMP, READY, GAIN_SEL}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("FAIL %s at %0.3f ns: {BIAS_EN,CLAMP,READY,GAIN_SEL} = %b",
                     when, $realtime, {BIAS_EN, CLAMP, READY, GAIN_SEL});
        end
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // The clock stays unknown for the first 300 ns and then runs while the
    // reset is still held. After release, EN wakes the channel at gain 64
    // and the bias answers two cycles after BIAS_EN, so every state is passed
    // through.

    // A declaration value raises no event, so the reset is driven from an
    // initial block for the flops to see its falling edge at time zero.
    initial begin
        RST_N = 1'b0;
        #1.0;
        sample("reset applied, clock unknown");
        #299.0;
        CLK = 1'b0;
        repeat (HELD_CYCLES) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 4) sample("reset held");
            #(PERIOD / 4) CLK = 1'b0;
        end

        EN      = 1'b0;
        BIAS_OK = 1'b0;
        GAIN    = 2'b01;
        #(PERIOD / 4);
        RST_N = 1'b1;

        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            #(PERIOD / 4) CLK = 1'b1;
            #(PERIOD / 4) sample("after release");
            #(PERIOD / 4) CLK = 1'b0;
            EN      = (cycle >= 10 && cycle < 200);
            BIAS_OK = EN && BIAS_EN && cycle >= 20 && cycle < 120 || EN && BIAS_EN && cycle >= 140;
            #(PERIOD / 4);
        end

        $display("reset_samples = %0d", samples);
        if (samples != 1 + HELD_CYCLES + RUN_CYCLES) begin
            $display("ERROR %0d samples, expected %0d", samples, 1 + HELD_CYCLES + RUN_CYCLES);
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
