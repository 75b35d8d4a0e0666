// Six divide-by-2 stages of continuous master-slave latches from the differential tank to div32 and div64.
`include "disciplines.vams"

module divider_chain(inp, inn, ib, en, div32, div64, vdd, vss);
    input inp, inn, en;
    inout ib;
    output div32, div64;
    inout vdd, vss;
    electrical inp, inn, ib, en, div32, div64, vdd, vss;

    // latch states, 0 to 1 V
    electrical m1, s1, m2, s2, m3, s3, m4, s4, m5, s5, m6, s6;

    parameter real tau_first = 10e-12;                   // tracking time constant, first stage
    parameter real tau = 30e-12;                         // later stages
    parameter real v_clock = 0.05;                       // input threshold width, tank
    parameter real v_sharp = 0.05;                       // latch decision width
    parameter real r_out = 200;                          // output drive
    parameter real r_ib = 5e3;                           // bias input, diode-like load
    parameter real t_start = 0.3e-9;                     // latches held clear until then
    parameter real g_leak = 1e-6;                        // keeps a closed latch's node defined at DC

    real clock, g_high, g_low, enable;

    analog function real sharp;
        input x, w;
        real x, w;
        begin
            sharp = 0.5 * (1 + tanh((x - 0.5) / w));
        end
    endfunction

    analog begin
        // en low, and the first t_start of a transient, clear every latch, so each run starts
        // from the same state once the tank swings
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / v_clock))
            * 0.5 * (1 + tanh(($abstime - t_start) / 5e-12));
        I(m1) <+ (1 - enable) * V(m1);
        I(s1) <+ (1 - enable) * V(s1);
        I(m2) <+ (1 - enable) * V(m2);
        I(s2) <+ (1 - enable) * V(s2);
        I(m3) <+ (1 - enable) * V(m3);
        I(s3) <+ (1 - enable) * V(s3);
        I(m4) <+ (1 - enable) * V(m4);
        I(s4) <+ (1 - enable) * V(s4);
        I(m5) <+ (1 - enable) * V(m5);
        I(s5) <+ (1 - enable) * V(s5);
        I(m6) <+ (1 - enable) * V(m6);
        I(s6) <+ (1 - enable) * V(s6);

        // first stage on the tank
        clock = V(inp, inn);
        g_high = 0.5 * (1 + tanh(clock / v_clock)) + g_leak;
        g_low = 1 - g_high + 2 * g_leak;
        I(m1) <+ tau_first * ddt(V(m1)) - enable * g_low * (sharp(1 - V(s1), v_sharp) - V(m1));
        I(s1) <+ tau_first * ddt(V(s1)) - enable * g_high * (sharp(V(m1), v_sharp) - V(s1));

        g_high = sharp(V(s1), v_sharp) + g_leak; g_low = 1 - g_high + 2 * g_leak;
        I(m2) <+ tau * ddt(V(m2)) - enable * g_low * (sharp(1 - V(s2), v_sharp) - V(m2));
        I(s2) <+ tau * ddt(V(s2)) - enable * g_high * (sharp(V(m2), v_sharp) - V(s2));

        g_high = sharp(V(s2), v_sharp) + g_leak; g_low = 1 - g_high + 2 * g_leak;
        I(m3) <+ tau * ddt(V(m3)) - enable * g_low * (sharp(1 - V(s3), v_sharp) - V(m3));
        I(s3) <+ tau * ddt(V(s3)) - enable * g_high * (sharp(V(m3), v_sharp) - V(s3));

        g_high = sharp(V(s3), v_sharp) + g_leak; g_low = 1 - g_high + 2 * g_leak;
        I(m4) <+ tau * ddt(V(m4)) - enable * g_low * (sharp(1 - V(s4), v_sharp) - V(m4));
        I(s4) <+ tau * ddt(V(s4)) - enable * g_high * (sharp(V(m4), v_sharp) - V(s4));

        g_high = sharp(V(s4), v_sharp) + g_leak; g_low = 1 - g_high + 2 * g_leak;
        I(m5) <+ tau * ddt(V(m5)) - enable * g_low * (sharp(1 - V(s5), v_sharp) - V(m5));
        I(s5) <+ tau * ddt(V(s5)) - enable * g_high * (sharp(V(m5), v_sharp) - V(s5));

        g_high = sharp(V(s5), v_sharp) + g_leak; g_low = 1 - g_high + 2 * g_leak;
        I(m6) <+ tau * ddt(V(m6)) - enable * g_low * (sharp(1 - V(s6), v_sharp) - V(m6));
        I(s6) <+ tau * ddt(V(s6)) - enable * g_high * (sharp(V(m6), v_sharp) - V(s6));

        I(ib, vss) <+ V(ib, vss) / r_ib;

        // rail-to-rail outputs
        I(div32, vss) <+ (V(div32, vss) - V(vdd, vss) * sharp(V(s5), v_sharp)) / r_out;
        I(div64, vss) <+ (V(div64, vss) - V(vdd, vss) * sharp(V(s6), v_sharp)) / r_out;
    end
endmodule
