// ============================================================================
// wb_channel.va    behavioural model of the wickbridge channel
// ============================================================================

`include "disciplines.vams"

module wb_channel(INP, INN, OUT, VREF, GAIN_SEL1, GAIN_SEL0);
    inout INP, INN, OUT, VREF;
    input GAIN_SEL1, GAIN_SEL0;
    electrical INP, INN, OUT, VREF, GAIN_SEL1, GAIN_SEL0;
    electrical noise_in, state1, state2, state3;

    // Gain select bits, read against half the logic supply
    parameter real vlogic         = 1.8      from (0:inf);

    // DC transfer
    parameter real gain_32        = 32.0;
    parameter real gain_64        = 64.0;
    parameter real gain_128       = 128.0;
    parameter real offset_32      = 0.0;
    parameter real offset_64      = 0.0;
    parameter real offset_128     = 0.0;
    parameter real curve2_32      = 0.0;
    parameter real curve2_64      = 0.0;
    parameter real curve2_128     = 0.0;
    parameter real curve3_32      = 0.0;
    parameter real curve3_64      = 0.0;
    parameter real curve3_128     = 0.0;
    parameter real limit_high_32  = 0.8      from (0:inf);
    parameter real limit_high_64  = 0.8      from (0:inf);
    parameter real limit_high_128 = 0.8      from (0:inf);
    parameter real limit_low_32   = -0.8     from (-inf:0);
    parameter real limit_low_64   = -0.8     from (-inf:0);
    parameter real limit_low_128  = -0.8     from (-inf:0);
    parameter real sharpness_32   = 8.0      from [2:inf);
    parameter real sharpness_64   = 8.0      from [2:inf);
    parameter real sharpness_128  = 8.0      from [2:inf);

    // Small-signal response, D(s) = 1 + a1 sT + a2 (sT)^2 + a3 (sT)^3, the
    // same at every gain
    parameter real tscale         = 1.0e-6   from (0:inf);
    parameter real a1             = 0.0;
    parameter real a2             = 0.0;
    parameter real a3             = 0.0;
    parameter real b1             = 0.0;
    parameter real b2             = 0.0;

    // Output at the selected Ro tap
    parameter real ro_32          = 200.0e3  from (0:inf);
    parameter real ro_64          = 400.0e3  from (0:inf);
    parameter real ro_128         = 800.0e3  from (0:inf);
    parameter real co_32          = 0.0      from [0:inf);
    parameter real co_64          = 0.0      from [0:inf);
    parameter real co_128         = 0.0      from [0:inf);

    // Input-referred noise, V^2/Hz, the same at every gain
    parameter real noise_white    = 0.0      from [0:inf);
    parameter real noise_flicker  = 0.0      from [0:inf);
    parameter real flicker_exp    = 1.0      from (0:2];

    integer tap16, tap8;
    real gain, offset, curve2, curve3, limit_high, limit_low, sharpness, ro, co;
    real u, w, v, y;

    analog begin
        // Gain setting, where 11 selects the 16-unit tap as 10 does
        tap16 = V(GAIN_SEL1) > vlogic / 2;
        tap8  = !tap16 && V(GAIN_SEL0) > vlogic / 2;

        gain       = tap16 ? gain_128       : tap8 ? gain_64       : gain_32;
        offset     = tap16 ? offset_128     : tap8 ? offset_64     : offset_32;
        curve2     = tap16 ? curve2_128     : tap8 ? curve2_64     : curve2_32;
        curve3     = tap16 ? curve3_128     : tap8 ? curve3_64     : curve3_32;
        limit_high = tap16 ? limit_high_128 : tap8 ? limit_high_64 : limit_high_32;
        limit_low  = tap16 ? limit_low_128  : tap8 ? limit_low_64  : limit_low_32;
        sharpness  = tap16 ? sharpness_128  : tap8 ? sharpness_64  : sharpness_32;
        ro         = tap16 ? ro_128         : tap8 ? ro_64         : ro_32;
        co         = tap16 ? co_128         : tap8 ? co_64         : co_32;

        // Input noise on a unit node
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(noise_white, "white");
        I(noise_in) <+ flicker_noise(noise_flicker, flicker_exp, "flicker");

        u = V(INP, INN) + offset + V(noise_in);

        // Loop response in controllable canonical form
        I(state1) <+ tscale * ddt(V(state1)) - V(state2);
        I(state2) <+ tscale * ddt(V(state2)) - V(state3);
        I(state3) <+ a3 * tscale * ddt(V(state3))
                     + V(state1) + a1 * V(state2) + a2 * V(state3) - u;
        w = V(state1) + b1 * V(state2) + b2 * V(state3);

        // Curvature and soft output limit
        v = gain * w * (1.0 + curve2 * w + curve3 * w * w);
        if (v >= 0.0)
            y = v / pow(1.0 + pow(v / limit_high, sharpness), 1.0 / sharpness);
        else
            y = v / pow(1.0 + pow(v / limit_low, sharpness), 1.0 / sharpness);

        // Norton output into Ro
        I(OUT, VREF) <+ (V(OUT, VREF) - y) / ro;
        I(OUT, VREF) <+ co * ddt(V(OUT, VREF));
    end
endmodule
