// ============================================================================
// wb_channel.va    behavioural model of the wickbridge channel
// ============================================================================

`include "disciplines.vams"

module wb_channel(INP, INN, OUT, VREF);
    inout INP, INN, OUT, VREF;
    electrical INP, INN, OUT, VREF;
    electrical noise_in, state1, state2, state3;

    // DC transfer
    parameter real gain       = 32.0;
    parameter real offset     = 0.0;
    parameter real curve2     = 0.0;
    parameter real curve3     = 0.0;
    parameter real limit_high = 0.8   from (0:inf);
    parameter real limit_low  = -0.8  from (-inf:0);
    parameter real sharpness  = 8.0   from [2:inf);

    // Small-signal response, D(s) = 1 + a1 sT + a2 (sT)^2 + a3 (sT)^3
    parameter real tscale     = 1.0e-6 from (0:inf);
    parameter real a1         = 0.0;
    parameter real a2         = 0.0;
    parameter real a3         = 0.0;
    parameter real b1         = 0.0;
    parameter real b2         = 0.0;

    // Output
    parameter real ro         = 200.0e3 from (0:inf);
    parameter real co         = 0.0     from [0:inf);

    // Input-referred noise, V^2/Hz
    parameter real noise_white   = 0.0 from [0:inf);
    parameter real noise_flicker = 0.0 from [0:inf);
    parameter real flicker_exp   = 1.0 from (0:2];

    real u, w, v, y;

    analog begin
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
