// ============================================================================
// wb_seq.sv    wake-up sequencer of the channel
// ============================================================================

`timescale 1ns / 1ps

module wb_seq #(
    parameter int N_OFF   = 4,
    parameter int N_CLAMP = 28,
    parameter int N_READY = 12
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic BIAS_OK,
    output logic BIAS_EN,
    output logic CLAMP,
    output logic READY
);

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------
    // Each state is encoded as its own output word {BIAS_EN, CLAMP, READY},
    // so the outputs come straight from flops and never glitch.

    typedef enum logic [2:0] {
        STATE_OFF    = 3'b010,
        STATE_BIAS   = 3'b110,
        STATE_SETTLE = 3'b100,
        STATE_READY  = 3'b101
    } state_t;

    localparam int LONGEST = (N_OFF > N_CLAMP)
                             ? ((N_OFF > N_READY) ? N_OFF : N_READY)
                             : ((N_CLAMP > N_READY) ? N_CLAMP : N_READY);
    localparam int WIDTH   = $clog2(LONGEST + 1);

    typedef logic [WIDTH-1:0] count_t;

    localparam count_t LAST_OFF   = count_t'(N_OFF - 1);
    localparam count_t LAST_CLAMP = count_t'(N_CLAMP - 1);
    localparam count_t LAST_READY = count_t'(N_READY - 1);

    state_t state, state_next;
    count_t count, count_next;

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] en_sync;
    logic [1:0] ok_sync;
    logic       enable;
    logic       bias_good;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            en_sync <= 2'b00;
            ok_sync <= 2'b00;
        end else begin
            en_sync <= {en_sync[0], EN};
            ok_sync <= {ok_sync[0], BIAS_OK};
        end
    end

    assign enable    = en_sync[1];
    assign bias_good = ok_sync[1];

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    // The count restarts at every change of state. In BIAS it is also held
    // at zero while BIAS_OK is low, so the clamp interval runs from the
    // moment the bias is good rather than from BIAS_EN.

    always_comb begin
        state_next = state;

        case (state)
            STATE_OFF:    if (enable && count >= LAST_OFF) state_next = STATE_BIAS;
            STATE_BIAS:   if (bias_good && count >= LAST_CLAMP) state_next = STATE_SETTLE;
            STATE_SETTLE: if (!bias_good) state_next = STATE_BIAS;
                          else if (count >= LAST_READY) state_next = STATE_READY;
            STATE_READY:  if (!bias_good) state_next = STATE_BIAS;
            default:      state_next = STATE_OFF;
        endcase

        if (!enable) begin
            state_next = STATE_OFF;
        end

        // READY always falls one clock before the clamp engages, so a hub
        // that samples OUT on the falling edge of READY still reads it.
        if (state == STATE_READY && state_next != STATE_READY) begin
            state_next = STATE_SETTLE;
        end

        if (state_next != state || (state == STATE_BIAS && !bias_good)) begin
            count_next = '0;
        end else if (count == count_t'(LONGEST)) begin
            count_next = count;
        end else begin
            count_next = count + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // State registers
    // ------------------------------------------------------------------------

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= STATE_OFF;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    assign BIAS_EN = state[2];
    assign CLAMP   = state[1];
    assign READY   = state[0];

endmodule
