// ============================================================================
// wb_seq_tb.sv    self-checking testbench of the wake-up sequencer
// ============================================================================

// The bench resolves 10 fs. Stimulus lands 0.3 ps past a whole picosecond and
// the analog delays add 0.2 ps, so no input ever changes in the same step as
// a clock edge or as a check, which would make the result hang on the order
// in which the simulator runs its processes.
`timescale 1ns / 10fs

module wb_seq_tb;

    parameter  int  N_OFF       = 4;
    parameter  int  N_CLAMP     = 28;
    parameter  int  N_READY_32  = 12;
    parameter  int  N_READY_64  = 14;
    parameter  int  N_READY_128 = 22;
    localparam real PERIOD      = 1000.0;
    localparam real FIRST_EDGE  = 250.0;
    parameter  int  MAX_CYCLES  = 40000;
    localparam int  SEED        = 20261225;

    // ------------------------------------------------------------------------
    // Clock and device under test
    // ------------------------------------------------------------------------

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       EN;
    logic       BIAS_OK;
    logic [1:0] GAIN;
    logic       BIAS_EN;
    logic       CLAMP;
    logic       READY;
    logic [1:0] GAIN_SEL;

    initial begin
        #(FIRST_EDGE);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    wb_seq #(
        .N_OFF       (N_OFF),
        .N_CLAMP     (N_CLAMP),
        .N_READY_32  (N_READY_32),
        .N_READY_64  (N_READY_64),
        .N_READY_128 (N_READY_128)
    ) dut (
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
    // Analog side
    // ------------------------------------------------------------------------
    // BIAS_OK follows the bias after its start-up time and drops shortly after
    // the bias is switched off or AVDD falls. A change that is undone before
    // its delay has passed never reaches BIAS_OK.

    real  bias_rise_ns   = 21300.0002;
    real  bias_off_ns    = 800.0002;
    real  avdd_drop_ns   = 1500.0002;
    logic avdd_up        = 1'b1;
    logic bias_alive     = 1'b1;
    int   bias_epoch     = 0;

    wire  bias_target = (BIAS_EN === 1'b1) && avdd_up && bias_alive;

    task automatic bias_follow(input logic level, input int epoch, input real delay_ns);
        #(delay_ns);
        if (epoch == bias_epoch) BIAS_OK = level;
    endtask

    always @(bias_target) begin
        bias_epoch = bias_epoch + 1;
        fork
            bias_follow(bias_target, bias_epoch,
                        bias_target ? bias_rise_ns : (avdd_up ? bias_off_ns : avdd_drop_ns));
        join_none
    end

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // The model counts whole cycles spent in each mode and, in BIAS, the run
    // of edges that saw the bias good. Its synchroniser stages are sampled at
    // the same edges as the device's. In OFF, an edge that finds the
    // synchronised GAIN different from the edge before starts the count
    // again, and the gain is latched on the edge that leaves OFF.

    typedef enum int { MODE_OFF, MODE_BIAS, MODE_SETTLE, MODE_READY } mode_t;

    mode_t      mode;
    int         moves[4][4];
    int         spent;
    int         good_run;
    logic       en_first, en_seen;
    logic       ok_first, ok_seen;
    logic [1:0] gain_first, gain_seen, gain_last;
    logic [1:0] gain_held;
    int         gain_latched[4];
    int         gain_holds;

    function automatic logic [2:0] expected_outputs(input mode_t m);
        case (m)
            MODE_OFF:    return 3'b010;
            MODE_BIAS:   return 3'b110;
            MODE_SETTLE: return 3'b100;
            default:     return 3'b101;
        endcase
    endfunction

    function automatic string mode_name(input mode_t m);
        case (m)
            MODE_OFF:    return "OFF";
            MODE_BIAS:   return "BIAS";
            MODE_SETTLE: return "SETTLE";
            default:     return "READY";
        endcase
    endfunction

    // 11 acts as 10
    function automatic logic [1:0] folded(input logic [1:0] code);
        return code[1] ? 2'b10 : code;
    endfunction

    function automatic int ready_cycles(input logic [1:0] selected);
        case (selected)
            2'b01:   return N_READY_64;
            2'b10:   return N_READY_128;
            default: return N_READY_32;
        endcase
    endfunction

    always @(posedge CLK or negedge RST_N) begin
        if (RST_N !== 1'b1) begin
            mode       = MODE_OFF;
            spent      = 0;
            good_run   = 0;
            en_first   = 1'b0;
            en_seen    = 1'b0;
            ok_first   = 1'b0;
            ok_seen    = 1'b0;
            gain_first = 2'b00;
            gain_seen  = 2'b00;
            gain_last  = 2'b00;
            gain_held  = 2'b00;
        end else begin
            mode_t following;

            spent     = spent + 1;
            following = mode;
            case (mode)
                MODE_OFF: begin
                    if (gain_seen != gain_last) begin
                        if (en_seen && spent >= N_OFF) gain_holds = gain_holds + 1;
                        spent = 0;
                    end else if (en_seen && spent >= N_OFF) begin
                        following = MODE_BIAS;
                    end
                end
                MODE_BIAS: begin
                    good_run = ok_seen ? good_run + 1 : 0;
                    if (good_run >= N_CLAMP) following = MODE_SETTLE;
                end
                MODE_SETTLE: begin
                    if (!ok_seen) following = MODE_BIAS;
                    else if (spent >= ready_cycles(gain_held)) following = MODE_READY;
                end
                MODE_READY: begin
                    if (!ok_seen) following = MODE_SETTLE;
                end
            endcase

            // READY is left through SETTLE only, whatever the cause
            if (!en_seen) following = (mode == MODE_READY) ? MODE_SETTLE : MODE_OFF;

            if (following != mode) begin
                moves[mode][following] = moves[mode][following] + 1;
                if (following == MODE_OFF) begin
                    gain_held = 2'b00;
                end else if (mode == MODE_OFF) begin
                    gain_held = folded(gain_seen);
                    gain_latched[gain_seen] = gain_latched[gain_seen] + 1;
                end
                mode     = following;
                spent    = 0;
                good_run = 0;
            end

            en_seen    = en_first;
            en_first   = EN;
            ok_seen    = ok_first;
            ok_first   = BIAS_OK;
            gain_last  = gain_seen;
            gain_seen  = gain_first;
            gain_first = GAIN;
        end
    end

    // ------------------------------------------------------------------------
    // Checking
    // ------------------------------------------------------------------------

    int    checks   = 0;
    int    failures = 0;
    string case_name = "start";

    function automatic void check(input logic pass, input string what);
        checks = checks + 1;
        if (!pass) begin
            failures = failures + 1;
            $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, what);
        end
    endfunction

    function automatic void check_outputs(input string when);
        logic [4:0] want;
        logic [4:0] seen;

        want = {expected_outputs(mode), gain_held};
        seen = {BIAS_EN, CLAMP, READY, GAIN_SEL};
        check(seen === want,
              $sformatf("%s, outputs {BIAS_EN,CLAMP,READY,GAIN_SEL} = %b %b, model in %s wants %b %b",
                        when, seen[4:2], seen[1:0], mode_name(mode), want[4:2], want[1:0]));
    endfunction

    always @(negedge CLK) begin
        #0.0009;
        check_outputs("mid-cycle");
    end

    // ------------------------------------------------------------------------
    // Edge bookkeeping
    // ------------------------------------------------------------------------
    // Each rising edge gets an index. Input changes are dated by the first
    // edge that samples them and output changes by the edge that made them.

    int         cycle = 0;
    int         en_rise_edge, en_fall_edge, ok_rise_edge, ok_fall_edge;
    int         gain_edge;
    int         bias_en_rise_edge, bias_en_fall_edge;
    int         clamp_rise_edge, clamp_fall_edge;
    int         ready_rise_edge, ready_fall_edge;
    int         gain_sel_edge;
    logic       en_last, ok_last, bias_en_last, clamp_last, ready_last;
    logic [1:0] gain_input_last, gain_sel_last;

    always @(posedge CLK) begin
        cycle = cycle + 1;
        if (cycle > MAX_CYCLES) begin
            $display("ERROR watchdog: %0d cycles passed in case %s", cycle, case_name);
            $fatal(1);
        end

        if (EN === 1'b1 && en_last !== 1'b1) en_rise_edge = cycle;
        if (EN === 1'b0 && en_last !== 1'b0) en_fall_edge = cycle;
        if (BIAS_OK === 1'b1 && ok_last !== 1'b1) ok_rise_edge = cycle;
        if (BIAS_OK === 1'b0 && ok_last !== 1'b0) ok_fall_edge = cycle;
        if (GAIN !== gain_input_last) gain_edge = cycle;
        en_last         = EN;
        ok_last         = BIAS_OK;
        gain_input_last = GAIN;

        #0.0108;
        if (BIAS_EN === 1'b1 && bias_en_last !== 1'b1) bias_en_rise_edge = cycle;
        if (BIAS_EN === 1'b0 && bias_en_last !== 1'b0) bias_en_fall_edge = cycle;
        if (CLAMP === 1'b1 && clamp_last !== 1'b1) clamp_rise_edge = cycle;
        if (CLAMP === 1'b0 && clamp_last !== 1'b0) clamp_fall_edge = cycle;
        if (READY === 1'b1 && ready_last !== 1'b1) ready_rise_edge = cycle;
        if (READY === 1'b0 && ready_last !== 1'b0) ready_fall_edge = cycle;
        if (GAIN_SEL !== gain_sel_last) gain_sel_edge = cycle;
        bias_en_last  = BIAS_EN;
        clamp_last    = CLAMP;
        ready_last    = READY;
        gain_sel_last = GAIN_SEL;
    end

    function automatic real edge_time(input int index);
        return FIRST_EDGE + (index - 1) * PERIOD;
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    int seed = SEED;

    function automatic int pick(input int low, input int high);
        int span;
        span = high - low + 1;
        return low + (($random(seed) % span) + span) % span;
    endfunction

    // Any code but the present one
    function automatic logic [1:0] other_gain(input logic [1:0] code);
        return code + 2'(pick(1, 3));
    endfunction

    // Waits for a rising edge, then for a time inside the cycle that never
    // lands on an edge, so no input changes in the same step as CLK.
    task automatic after_edge(input real delay_ns);
        @(posedge CLK);
        #(delay_ns + 0.0003);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge CLK);
        #0.5003;
    endtask

    // Anywhere in the cycle, a third of the time within 0.5 ns of an edge
    task automatic random_phase;
        case (pick(0, 2))
            0:       after_edge(0.001 * pick(1, 500));
            1:       after_edge(PERIOD - 0.001 * pick(1, 500));
            default: after_edge(0.001 * pick(1000, 999000));
        endcase
    endtask

    task automatic wait_for_mode(input mode_t target, input int limit);
        int waited;
        waited = 0;
        while (mode != target && waited < limit) begin
            @(posedge CLK);
            #0.0203;
            waited = waited + 1;
        end
        #0.5;
        check(mode == target, $sformatf("%s not reached within %0d cycles", mode_name(target), limit));
    endtask

    task automatic wait_for_ready;
        wait_for_mode(MODE_READY, 200);
    endtask

    task automatic wait_for_off;
        wait_for_mode(MODE_OFF, 10);
        wait_cycles(N_OFF + 2);
    endtask

    // GAIN set in OFF, early enough that the next EN is not held back
    task automatic set_gain(input logic [1:0] gain);
        if (GAIN !== gain) begin
            random_phase();
            GAIN = gain;
            wait_cycles(N_OFF + 3);
        end
    endtask

    task automatic apply_reset(input int hold_cycles, input real release_phase_ns);
        after_edge(0.001 * pick(1, 999000));
        RST_N = 1'b0;
        #0.001;
        check({BIAS_EN, CLAMP, READY, GAIN_SEL} === 5'b01000,
              $sformatf("reset asserted, outputs = %b, want 01000", {BIAS_EN, CLAMP, READY, GAIN_SEL}));
        EN = 1'b1;
        repeat (hold_cycles) @(posedge CLK);
        #(release_phase_ns);
        check({BIAS_EN, CLAMP, READY, GAIN_SEL} === 5'b01000,
              $sformatf("reset held, outputs = %b, want 01000", {BIAS_EN, CLAMP, READY, GAIN_SEL}));
        RST_N = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Directed cases
    // ------------------------------------------------------------------------

    // BIAS_EN falls on the edge that enters OFF, and GAIN_SEL parks with it
    function automatic void check_parked(input logic [1:0] held);
        check(GAIN_SEL === 2'b00 && (held == 2'b00 || gain_sel_edge == bias_en_fall_edge),
              $sformatf("GAIN_SEL = %b from edge %0d, OFF entered at edge %0d, want 00",
                        GAIN_SEL, gain_sel_edge, bias_en_fall_edge));
    endfunction

    // GAIN_SEL takes the folded code on the edge that leaves OFF
    function automatic void check_latched(input logic [1:0] gain);
        check(GAIN_SEL === folded(gain) && (folded(gain) == 2'b00 || gain_sel_edge == bias_en_rise_edge),
              $sformatf("GAIN_SEL = %b from edge %0d, BIAS_EN rose at edge %0d, GAIN = %b",
                        GAIN_SEL, gain_sel_edge, bias_en_rise_edge, gain));
    endfunction

    // EN rises with the channel long off: BIAS_EN two edges after EN is
    // sampled with GAIN_SEL latched on that edge, CLAMP released N_CLAMP
    // edges after the synchronised BIAS_OK, READY after the count of the gain
    task automatic wake_up(input string name, input logic [1:0] gain);
        case_name = name;
        set_gain(gain);
        random_phase();
        EN = 1'b1;
        wait_for_ready();
        check(bias_en_rise_edge == en_rise_edge + 2,
              $sformatf("BIAS_EN rose at edge %0d, EN sampled at edge %0d", bias_en_rise_edge, en_rise_edge));
        check_latched(gain);
        check(ok_rise_edge > bias_en_rise_edge,
              $sformatf("BIAS_OK sampled at edge %0d, before BIAS_EN at edge %0d", ok_rise_edge, bias_en_rise_edge));
        check(clamp_fall_edge == ok_rise_edge + 1 + N_CLAMP,
              $sformatf("CLAMP fell at edge %0d, BIAS_OK synchronised at edge %0d, want %0d cycles",
                        clamp_fall_edge, ok_rise_edge + 1, N_CLAMP));
        check(ready_rise_edge == clamp_fall_edge + ready_cycles(folded(gain)),
              $sformatf("READY rose at edge %0d, CLAMP fell at edge %0d, want %0d cycles at GAIN = %b",
                        ready_rise_edge, clamp_fall_edge, ready_cycles(folded(gain)), gain));
        wait_cycles(20);
        check(READY === 1'b1 && CLAMP === 1'b0, "READY or CLAMP moved while the channel was ready");
    endtask

    // EN falls in READY: READY falls one edge ahead of CLAMP and BIAS_EN
    task automatic sleep_from_ready(input string name);
        logic [1:0] held;

        case_name = name;
        held = GAIN_SEL;
        random_phase();
        EN = 1'b0;
        wait_for_mode(MODE_OFF, 10);
        wait_cycles(2);
        check(clamp_rise_edge == ready_fall_edge + 1,
              $sformatf("CLAMP rose at edge %0d, READY fell at edge %0d", clamp_rise_edge, ready_fall_edge));
        check(bias_en_fall_edge == clamp_rise_edge,
              $sformatf("BIAS_EN fell at edge %0d, CLAMP rose at edge %0d", bias_en_fall_edge, clamp_rise_edge));
        check(ready_fall_edge == en_fall_edge + 2,
              $sformatf("READY fell at edge %0d, EN sampled low at edge %0d", ready_fall_edge, en_fall_edge));
        check_parked(held);
    endtask

    // EN falls in SETTLE or BIAS: straight back to OFF
    task automatic sleep_from(input string name, input mode_t from, input int cycles_in);
        logic [1:0] held;

        case_name = name;
        wait_for_mode(from, 200);
        wait_cycles(cycles_in);
        check(mode == from, $sformatf("left %s before EN fell", mode_name(from)));
        held = GAIN_SEL;
        random_phase();
        EN = 1'b0;
        wait_for_mode(MODE_OFF, 10);
        wait_cycles(2);
        check(bias_en_fall_edge == en_fall_edge + 2,
              $sformatf("BIAS_EN fell at edge %0d, EN sampled low at edge %0d", bias_en_fall_edge, en_fall_edge));
        check(clamp_rise_edge == bias_en_fall_edge || from == MODE_BIAS,
              $sformatf("CLAMP rose at edge %0d, BIAS_EN fell at edge %0d", clamp_rise_edge, bias_en_fall_edge));
        check_parked(held);
    endtask

    // EN falls in READY and comes back before BIAS_OK has dropped: the clamp
    // count runs from the entry into BIAS
    task automatic back_with_bias_good(input string name);
        case_name = name;
        EN = 1'b1;
        wait_for_ready();
        bias_off_ns = 30000.0002;
        random_phase();
        EN = 1'b0;
        wait_for_mode(MODE_OFF, 10);
        wait_cycles(N_OFF);
        random_phase();
        EN = 1'b1;
        wait_for_mode(MODE_SETTLE, 60);
        check(BIAS_OK === 1'b1, "BIAS_OK fell while the bias was off for a short time");
        check(clamp_fall_edge == bias_en_rise_edge + N_CLAMP,
              $sformatf("CLAMP fell at edge %0d, BIAS entered with BIAS_OK high at edge %0d, want %0d cycles",
                        clamp_fall_edge, bias_en_rise_edge, N_CLAMP));
        bias_off_ns = 800.0002;
        EN = 1'b0;
        wait_for_off();
    endtask

    // EN comes back just after OFF was entered: OFF is held N_OFF cycles
    task automatic off_dwell(input string name);
        int off_edge;

        case_name = name;
        EN = 1'b1;
        wait_for_ready();
        random_phase();
        EN = 1'b0;
        wait_for_mode(MODE_OFF, 10);
        off_edge = bias_en_fall_edge;
        #0.001;
        EN = 1'b1;
        wait_for_mode(MODE_BIAS, 20);
        check(bias_en_rise_edge == off_edge + N_OFF,
              $sformatf("BIAS_EN rose at edge %0d, OFF entered at edge %0d, want %0d cycles",
                        bias_en_rise_edge, off_edge, N_OFF));
        EN = 1'b0;
        wait_for_off();
    endtask

    // EN rises and falls again while OFF still holds: OFF is never left
    task automatic en_fall_in_off(input string name);
        int off_edge;

        case_name = name;
        EN = 1'b1;
        wait_for_mode(MODE_BIAS, 20);
        wait_cycles(3);
        random_phase();
        EN = 1'b0;
        wait_for_mode(MODE_OFF, 10);
        off_edge = bias_en_fall_edge;
        #0.3;
        EN = 1'b1;
        after_edge(PERIOD - 0.002);
        EN = 1'b0;
        wait_cycles(N_OFF + 6);
        check(bias_en_fall_edge == off_edge && BIAS_EN === 1'b0,
              "BIAS_EN rose for an EN that fell before OFF had been held N_OFF cycles");
    endtask

    // EN pulses shorter than a clock
    task automatic short_pulses(input string name);
        int bias_edge;

        case_name = name;
        bias_edge = bias_en_rise_edge;
        after_edge(100.0);
        EN = 1'b1;
        #(PERIOD - 100.002);
        EN = 1'b0;
        wait_cycles(6);
        check(bias_en_rise_edge == bias_edge, "BIAS_EN rose for an EN pulse that no edge sampled");

        // a pulse across an edge is sampled once and gives one cycle of BIAS
        after_edge(700.0);
        EN = 1'b1;
        #(PERIOD * 0.4);
        EN = 1'b0;
        wait_cycles(6);
        check(bias_en_rise_edge == en_rise_edge + 2 && bias_en_fall_edge == bias_en_rise_edge + 1,
              $sformatf("one-edge EN pulse gave BIAS_EN from edge %0d to %0d, EN sampled at edge %0d",
                        bias_en_rise_edge, bias_en_fall_edge, en_rise_edge));
        wait_cycles(30);
        check(BIAS_OK === 1'b0, "BIAS_OK rose after a one-cycle BIAS_EN");
    endtask

    // AVDD drops while the channel is in SETTLE or READY
    task automatic avdd_drop(input string name, input mode_t during, input int drop_cycles);
        case_name = name;
        EN = 1'b1;
        wait_for_mode(during, 200);
        wait_cycles(during == MODE_SETTLE ? 3 : 5);
        random_phase();
        avdd_up = 1'b0;
        wait_for_mode(MODE_BIAS, 10);
        wait_cycles(1);
        if (during == MODE_SETTLE) begin
            check(clamp_rise_edge == ok_fall_edge + 2,
                  $sformatf("CLAMP rose at edge %0d, BIAS_OK sampled low at edge %0d", clamp_rise_edge, ok_fall_edge));
        end else begin
            check(ready_fall_edge == ok_fall_edge + 2 && clamp_rise_edge == ready_fall_edge + 1,
                  $sformatf("READY fell at edge %0d and CLAMP rose at edge %0d, BIAS_OK sampled low at edge %0d",
                            ready_fall_edge, clamp_rise_edge, ok_fall_edge));
        end
        check(BIAS_EN === 1'b1, "BIAS_EN fell when AVDD dropped");
        wait_cycles(drop_cycles);
        random_phase();
        avdd_up = 1'b1;
        wait_for_ready();
        check(clamp_fall_edge == ok_rise_edge + 1 + N_CLAMP,
              $sformatf("after the drop, CLAMP fell at edge %0d, BIAS_OK synchronised at edge %0d",
                        clamp_fall_edge, ok_rise_edge + 1));
        check(ready_rise_edge == clamp_fall_edge + ready_cycles(gain_held),
              $sformatf("after the drop, READY rose at edge %0d, CLAMP fell at edge %0d",
                        ready_rise_edge, clamp_fall_edge));
    endtask

    // The bias never comes up: BIAS holds with the clamp on
    task automatic bias_never_good(input string name);
        int released;

        case_name = name;
        bias_alive = 1'b0;
        released   = 0;
        random_phase();
        EN = 1'b1;
        repeat (150) begin
            @(negedge CLK);
            if (CLAMP !== 1'b1 || READY !== 1'b0) released = released + 1;
        end
        check(released == 0, $sformatf("clamp off or READY high in %0d cycles with no BIAS_OK", released));
        check(BIAS_EN === 1'b1, "BIAS_EN low with EN high and no BIAS_OK");
        EN = 1'b0;
        wait_for_off();
        bias_alive = 1'b1;
    endtask

    // Reset in each mode, released at different phases. In OFF, EN rises
    // while the reset is held.
    task automatic reset_in(input string name, input mode_t during, input real release_phase_ns,
                            input logic [1:0] gain);
        case_name = name;
        GAIN = gain;
        if (during != MODE_OFF) begin
            EN = 1'b1;
            wait_for_mode(during, 200);
        end
        wait_cycles(2);
        check(mode == during, $sformatf("not in %s when the reset was asserted", mode_name(during)));
        apply_reset(3, release_phase_ns);
        wait_cycles(2);
        check(BIAS_EN === 1'b0, "BIAS_EN high two cycles after reset was released");
        EN = 1'b1;
        wait_for_ready();
        check(GAIN_SEL === folded(gain), $sformatf("GAIN_SEL = %b after the reset, GAIN = %b", GAIN_SEL, gain));
    endtask

    // ------------------------------------------------------------------------
    // GAIN cases
    // ------------------------------------------------------------------------

    // GAIN changes with EN high in OFF: each change seen by the synchroniser
    // holds OFF for N_OFF more cycles, and the last one is latched. A change
    // from 10 to 11 counts, although both select gain 128.
    task automatic gain_in_off(input string name, input logic [1:0] from, input logic [1:0] to,
                               input int more_changes);
        logic [1:0] gain;

        case_name = name;
        set_gain(from);
        random_phase();
        gain = to;
        GAIN = gain;
        EN   = 1'b1;
        repeat (more_changes) begin
            repeat (pick(0, N_OFF - 2)) @(posedge CLK);
            random_phase();
            gain = other_gain(GAIN);
            GAIN = gain;
        end
        wait_for_mode(MODE_BIAS, 2 * N_OFF + 4);
        check(bias_en_rise_edge == gain_edge + 2 + N_OFF,
              $sformatf("BIAS_EN rose at edge %0d, last GAIN change sampled at edge %0d, want %0d cycles",
                        bias_en_rise_edge, gain_edge, 2 + N_OFF));
        check_latched(gain);
        wait_for_ready();
        check(ready_rise_edge == clamp_fall_edge + ready_cycles(folded(gain)),
              $sformatf("READY rose at edge %0d, CLAMP fell at edge %0d, GAIN = %b",
                        ready_rise_edge, clamp_fall_edge, gain));
        sleep_from_ready(name);
        wait_for_off();
    endtask

    // GAIN changes within 1 ns of an edge near the one that should leave
    // OFF. A change sampled two edges or more ahead of it is synchronised in
    // time to hold OFF and be latched, and a later one is too late for both.
    task automatic gain_near_exit(input string name, input int edges_ahead, input logic early);
        logic [1:0] first_gain, late_gain, latched;
        int         exit_edge, target_edge, sample_edge, expected_exit;
        real        offset_ns;

        case_name = name;
        set_gain(2'b01);
        first_gain = GAIN;
        late_gain  = 2'b10;

        after_edge(0.5);
        EN          = 1'b1;
        exit_edge   = cycle + 3;
        target_edge = exit_edge - edges_ahead;
        offset_ns   = 0.001 * pick(1, 999) + 0.0003;
        #(edge_time(target_edge) + (early ? -offset_ns : offset_ns) - $realtime);
        GAIN = late_gain;

        sample_edge = early ? target_edge : target_edge + 1;
        if (sample_edge <= exit_edge - 2) begin
            expected_exit = sample_edge + 2 + N_OFF;
            latched       = late_gain;
        end else begin
            expected_exit = exit_edge;
            latched       = first_gain;
        end

        wait_for_ready();
        check(gain_edge == sample_edge,
              $sformatf("GAIN change sampled at edge %0d, placed for edge %0d", gain_edge, sample_edge));
        check(bias_en_rise_edge == expected_exit,
              $sformatf("BIAS_EN rose at edge %0d, want edge %0d for GAIN sampled at edge %0d",
                        bias_en_rise_edge, expected_exit, sample_edge));
        check_latched(latched);
        check(ready_rise_edge == clamp_fall_edge + ready_cycles(latched),
              $sformatf("READY rose at edge %0d, CLAMP fell at edge %0d, want %0d cycles",
                        ready_rise_edge, clamp_fall_edge, ready_cycles(latched)));
        EN = 1'b0;
        wait_for_off();
    endtask

    // GAIN changes in BIAS, SETTLE and READY and across an AVDD dip. The
    // latched gain holds, and so does its READY count.
    task automatic gain_while_on(input string name);
        logic [1:0] latched;

        case_name = name;
        set_gain(2'b01);
        latched = folded(GAIN);
        EN = 1'b1;

        case_name = {name, ", in BIAS"};
        wait_for_mode(MODE_BIAS, 20);
        wait_cycles(pick(1, 10));
        random_phase();
        GAIN = 2'b10;

        case_name = {name, ", in SETTLE"};
        wait_for_mode(MODE_SETTLE, 100);
        wait_cycles(pick(0, N_READY_64 / 2));
        random_phase();
        GAIN = 2'b11;
        wait_for_ready();
        check(ready_rise_edge == clamp_fall_edge + ready_cycles(latched),
              $sformatf("READY rose at edge %0d, CLAMP fell at edge %0d, want %0d cycles",
                        ready_rise_edge, clamp_fall_edge, ready_cycles(latched)));

        case_name = {name, ", in READY"};
        wait_cycles(pick(1, 10));
        random_phase();
        GAIN = 2'b00;
        wait_cycles(10);
        check(GAIN_SEL === latched && READY === 1'b1,
              $sformatf("GAIN_SEL = %b and READY = %b after GAIN changed in READY", GAIN_SEL, READY));

        case_name = {name, ", across an AVDD dip"};
        random_phase();
        avdd_up = 1'b0;
        wait_for_mode(MODE_BIAS, 10);
        GAIN = 2'b10;
        wait_cycles(3);
        random_phase();
        avdd_up = 1'b1;
        wait_for_ready();
        check(GAIN_SEL === latched && ready_rise_edge == clamp_fall_edge + ready_cycles(latched),
              $sformatf("after the dip, GAIN_SEL = %b, READY rose at edge %0d, CLAMP fell at edge %0d",
                        GAIN_SEL, ready_rise_edge, clamp_fall_edge));

        sleep_from_ready(name);
        wait_for_off();
    endtask

    // GAIN moves while the channel sleeps: GAIN_SEL stays parked, and the
    // next wake-up takes the code in force
    task automatic gain_between_wake_ups(input string name);
        case_name = name;
        repeat (pick(3, 6)) begin
            random_phase();
            GAIN = other_gain(GAIN);
            wait_cycles(pick(0, 6));
        end
        check(GAIN_SEL === 2'b00, $sformatf("GAIN_SEL = %b with the channel off", GAIN_SEL));
        wait_cycles(N_OFF + 3);
        wake_up(name, GAIN);
        sleep_from_ready(name);
        wait_for_off();
    endtask

    // ------------------------------------------------------------------------
    // Random sequence
    // ------------------------------------------------------------------------
    // EN changes, GAIN changes, AVDD drops, short pulses and resets at random
    // times, so the model is compared in orders that the directed cases miss.

    task automatic random_sequence(input string name, input int steps);
        case_name = name;
        repeat (steps) begin
            repeat (pick(0, 45)) @(posedge CLK);
            bias_rise_ns = 15000.0002 + 0.001 * pick(0, 12000000);
            random_phase();
            case (pick(0, 12))
                0, 1, 2, 3: EN = ~EN;
                4, 5:       avdd_up = ~avdd_up;
                6: begin
                    EN = 1'b1;
                    #(0.001 * pick(1, 1200000));
                    EN = 1'b0;
                end
                7: begin
                    RST_N = 1'b0;
                    #(0.001 * pick(1, 3000000));
                    RST_N = 1'b1;
                end
                8, 9: GAIN = other_gain(GAIN);
                10: begin
                    GAIN = other_gain(GAIN);
                    EN   = ~EN;
                end
                11: begin
                    GAIN = other_gain(GAIN);
                    #(0.001 * pick(1, 1200000));
                    GAIN = other_gain(GAIN);
                end
                default: ;
            endcase
        end
        avdd_up      = 1'b1;
        bias_rise_ns = 21300.0002;
    endtask

    // ------------------------------------------------------------------------
    // Sequence of cases
    // ------------------------------------------------------------------------

    initial begin
        RST_N   = 1'b0;
        EN      = 1'b0;
        GAIN    = 2'b00;
        BIAS_OK = 1'b0;
        #(FIRST_EDGE + 2.3 * PERIOD);
        RST_N = 1'b1;
        wait_cycles(N_OFF + 3);

        wake_up("wake-up", 2'b00);
        sleep_from_ready("EN falls in READY");
        wait_for_off();

        EN = 1'b1;
        sleep_from("EN falls in BIAS before BIAS_OK", MODE_BIAS, 5);
        wait_for_off();
        EN = 1'b1;
        sleep_from("EN falls in BIAS while counting", MODE_BIAS, 35);
        wait_for_off();
        back_with_bias_good("EN back with BIAS_OK still high");
        EN = 1'b1;
        sleep_from("EN falls in SETTLE", MODE_SETTLE, N_READY_32 / 2);
        wait_for_off();

        off_dwell("EN back after OFF entry");
        en_fall_in_off("EN falls in OFF");
        wait_cycles(30);
        short_pulses("short EN pulses");
        wait_for_off();

        avdd_drop("AVDD drop in SETTLE", MODE_SETTLE, 8);
        avdd_drop("AVDD drop in READY", MODE_READY, 25);
        avdd_drop("AVDD dip in READY", MODE_READY, 0);
        EN = 1'b0;
        wait_for_off();

        bias_never_good("BIAS_OK never rises");
        wait_cycles(40);

        reset_in("reset in OFF", MODE_OFF, PERIOD - 0.002, 2'b11);
        EN = 1'b0;
        wait_for_off();
        reset_in("reset in BIAS", MODE_BIAS, 0.002, 2'b01);
        EN = 1'b0;
        wait_for_off();
        reset_in("reset in SETTLE", MODE_SETTLE, 437.0, 2'b10);
        EN = 1'b0;
        wait_for_off();
        reset_in("reset in READY", MODE_READY, PERIOD - 0.5, 2'b01);
        EN = 1'b0;
        wait_for_off();

        wake_up("wake-up at gain 64", 2'b01);
        sleep_from_ready("EN falls in READY at gain 64");
        wait_for_off();
        wake_up("wake-up at gain 128", 2'b10);
        sleep_from_ready("EN falls in READY at gain 128");
        wait_for_off();
        wake_up("GAIN 11 acts as 10", 2'b11);
        sleep_from_ready("EN falls in READY at GAIN 11");
        wait_for_off();
        EN = 1'b1;
        sleep_from("EN falls in BIAS at gain 128", MODE_BIAS, 5);
        wait_for_off();
        EN = 1'b1;
        sleep_from("EN falls in SETTLE at gain 128", MODE_SETTLE, N_READY_128 / 2);
        wait_for_off();

        gain_in_off("GAIN changes in OFF", 2'b00, 2'b01, 0);
        gain_in_off("GAIN 10 to 11 in OFF", 2'b10, 2'b11, 0);
        gain_in_off("GAIN changes again and again in OFF", 2'b11, 2'b00, 3);
        gain_near_exit("GAIN just before the edge two ahead of leaving OFF", 2, 1'b1);
        gain_near_exit("GAIN just after the edge two ahead of leaving OFF",  2, 1'b0);
        gain_near_exit("GAIN just before the edge one ahead of leaving OFF", 1, 1'b1);
        gain_near_exit("GAIN just after the edge one ahead of leaving OFF",  1, 1'b0);
        gain_near_exit("GAIN just before the edge leaving OFF",              0, 1'b1);
        gain_near_exit("GAIN just after the edge leaving OFF",               0, 1'b0);
        gain_while_on("GAIN changes with the channel on");
        gain_between_wake_ups("GAIN changes between wake-ups");

        random_sequence("random sequence", 400);
        EN = 1'b0;
        wait_for_off();
        wait_cycles(40);
        wake_up("wake-up after the random sequence", 2'b01);

        // every transition of the model must have been taken
        check(moves[MODE_OFF][MODE_BIAS] > 0,      "OFF to BIAS never taken");
        check(moves[MODE_BIAS][MODE_OFF] > 0,      "BIAS to OFF never taken");
        check(moves[MODE_BIAS][MODE_SETTLE] > 0,   "BIAS to SETTLE never taken");
        check(moves[MODE_SETTLE][MODE_BIAS] > 0,   "SETTLE to BIAS never taken");
        check(moves[MODE_SETTLE][MODE_OFF] > 0,    "SETTLE to OFF never taken");
        check(moves[MODE_SETTLE][MODE_READY] > 0,  "SETTLE to READY never taken");
        check(moves[MODE_READY][MODE_SETTLE] > 0,  "READY to SETTLE never taken");

        // and every GAIN code latched, and OFF held by a GAIN change
        for (int code = 0; code < 4; code++) begin
            check(gain_latched[code] > 0, $sformatf("GAIN %b never latched", 2'(code)));
        end
        check(gain_holds > 0, "OFF never held by a GAIN change");

        $display("cycles = %0d", cycle);
        $display("checks = %0d", checks);
        if (checks == 0) begin
            $display("ERROR no check was made");
            $fatal(1);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
