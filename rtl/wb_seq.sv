// ============================================================================
// wb_seq.sv    wake-up sequencer of the channel
// ============================================================================

`timescale 1ns / 1ps

module wb_seq #(
    parameter int N_OFF       = 4,
    parameter int N_CLAMP     = 28,
    parameter int N_READY_32  = 12,
    parameter int N_READY_64  = 14,
    parameter int N_READY_128 = 22
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       BIAS_OK,
    input  logic [1:0] GAIN,
    output logic       BIAS_EN,
    output logic       CLAMP,
    output logic       READY,
    output logic [1:0] GAIN_SEL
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

    localparam logic [1:0] GAIN_32  = 2'b00;
    localparam logic [1:0] GAIN_64  = 2'b01;
    localparam logic [1:0] GAIN_128 = 2'b10;

    localparam int LONGEST_READY = (N_READY_32 > N_READY_64)
                                   ? ((N_READY_32 > N_READY_128) ? N_READY_32 : N_READY_128)
                                   : ((N_READY_64 > N_READY_128) ? N_READY_64 : N_READY_128);
    localparam int LONGEST = (N_OFF > N_CLAMP)
                             ? ((N_OFF > LONGEST_READY) ? N_OFF : LONGEST_READY)
                             : ((N_CLAMP > LONGEST_READY) ? N_CLAMP : LONGEST_READY);
    localparam int WIDTH   = $clog2(LONGEST + 1);

    typedef logic [WIDTH-1:0] count_t;

    localparam count_t LAST_OFF       = count_t'(N_OFF - 1);
    localparam count_t LAST_CLAMP     = count_t'(N_CLAMP - 1);
    localparam count_t LAST_READY_32  = count_t'(N_READY_32 - 1);
    localparam count_t LAST_READY_64  = count_t'(N_READY_64 - 1);
    localparam count_t LAST_READY_128 = count_t'(N_READY_128 - 1);

    state_t     state, state_next;
    count_t     count, count_next;
    logic [1:0] gain_held, gain_held_next;
    count_t     last_ready;

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] en_sync;
    logic [1:0] ok_sync;
    logic [1:0] gain_meta;
    logic [1:0] gain_sync;
    logic [1:0] gain_last;
    logic       enable;
    logic       bias_good;
    logic [1:0] gain_asked;
    logic       gain_moved;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            en_sync   <= 2'b00;
            ok_sync   <= 2'b00;
            gain_meta <= 2'b00;
            gain_sync <= 2'b00;
            gain_last <= 2'b00;
        end else begin
            en_sync   <= {en_sync[0], EN};
            ok_sync   <= {ok_sync[0], BIAS_OK};
            gain_meta <= GAIN;
            gain_sync <= gain_meta;
            gain_last <= gain_sync;
        end
    end

    assign enable     = en_sync[1];
    assign bias_good  = ok_sync[1];
    assign gain_moved = gain_sync != gain_last;

    // 11 selects the highest gain, as 10 does
    assign gain_asked = gain_sync[1] ? GAIN_128 : gain_sync;

    // ------------------------------------------------------------------------
    // READY count of the latched gain
    // ------------------------------------------------------------------------

    always_comb begin
        case (gain_held)
            GAIN_64:  last_ready = LAST_READY_64;
            GAIN_128: last_ready = LAST_READY_128;
            default:  last_ready = LAST_READY_32;
        endcase
    end

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    // The count restarts at every change of state. In BIAS it is also held
    // at zero while BIAS_OK is low, so the clamp interval runs from the
    // moment the bias is good rather than from BIAS_EN. In OFF a change of
    // the synchronised GAIN restarts it too, so the gain that is latched on
    // leaving OFF has been steady for N_OFF cycles.

    always_comb begin
        state_next = state;

        case (state)
            STATE_OFF:    if (enable && !gain_moved && count >= LAST_OFF) state_next = STATE_BIAS;
            STATE_BIAS:   if (bias_good && count >= LAST_CLAMP) state_next = STATE_SETTLE;
            STATE_SETTLE: if (!bias_good) state_next = STATE_BIAS;
                          else if (count >= last_ready) state_next = STATE_READY;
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

        if (state_next != state || (state == STATE_BIAS && !bias_good)
            || (state == STATE_OFF && gain_moved)) begin
            count_next = '0;
        end else if (count == count_t'(LONGEST)) begin
            count_next = count;
        end else begin
            count_next = count + 1'b1;
        end

        // Latched on leaving OFF, parked at 32 in OFF
        if (state_next == STATE_OFF) begin
            gain_held_next = GAIN_32;
        end else if (state == STATE_OFF) begin
            gain_held_next = gain_asked;
        end else begin
            gain_held_next = gain_held;
        end
    end

    // ------------------------------------------------------------------------
    // State registers
    // ------------------------------------------------------------------------

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state     <= STATE_OFF;
            count     <= '0;
            gain_held <= GAIN_32;
        end else begin
            state     <= state_next;
            count     <= count_next;
            gain_held <= gain_held_next;
        end
    end

    assign BIAS_EN  = state[2];
    assign CLAMP    = state[1];
    assign READY    = state[0];
    assign GAIN_SEL = gain_held;

endmodule
