// Tank capacitance that follows the bank code and a tanh negative conductance, across the coil model.
`include "disciplines.vams"
`include "constants.vams"

module dco_tank(tank_p, tank_n, ib, c0, c1, c2, c3, c4, c5, f0, f1, f2, f3, f4, f5, f6, f7, en, vdd, vss);
    inout tank_p, tank_n, ib;
    input c0, c1, c2, c3, c4, c5, f0, f1, f2, f3, f4, f5, f6, f7, en;
    inout vdd, vss;
    electrical tank_p, tank_n, ib, c0, c1, c2, c3, c4, c5, f0, f1, f2, f3, f4, f5, f6, f7, en, vdd, vss;

    // TANK
    parameter real c_max = 1.05e-12;                     // differential C, every bit 0
    parameter real c_coarse = 6.0e-15;                   // coarse LSB, differential
    parameter real c_fine = 0.25e-15;                    // fine LSB, differential

    // per-bit capacitance removed by a bit at 1; a negative value selects the binary weight
    parameter real dc_c0 = -1, dc_c1 = -1, dc_c2 = -1, dc_c3 = -1, dc_c4 = -1, dc_c5 = -1;
    parameter real dc_f0 = -1, dc_f1 = -1, dc_f2 = -1, dc_f3 = -1;
    parameter real dc_f4 = -1, dc_f5 = -1, dc_f6 = -1, dc_f7 = -1;

    // ACTIVE PAIR
    parameter real i_max = 2.8e-3;                       // limited differential current
    parameter real v_lin = 0.28;                         // linear range of the pair
    parameter real v_cm = 0.6;                           // tank common mode
    parameter real r_cm = 1e3;
    parameter real v_edge = 0.05;                        // code bit threshold width
    parameter real r_ib = 5e3;                           // bias input, diode-like load

    real c_tank, level, enable;

    analog function real weight;
        input given, unit, k;
        real given, unit, k;
        begin
            weight = (given < 0) ? unit * pow(2, k) : given;
        end
    endfunction

    analog begin
        level = V(vdd, vss) / 2;
        enable = 0.5 * (1 + tanh((V(en, vss) - level) / v_edge));

        // bank: a bit at 1 lowers the tank capacitance
        c_tank = c_max
            - weight(dc_c0, c_coarse, 0) * 0.5 * (1 + tanh((V(c0, vss) - level) / v_edge))
            - weight(dc_c1, c_coarse, 1) * 0.5 * (1 + tanh((V(c1, vss) - level) / v_edge))
            - weight(dc_c2, c_coarse, 2) * 0.5 * (1 + tanh((V(c2, vss) - level) / v_edge))
            - weight(dc_c3, c_coarse, 3) * 0.5 * (1 + tanh((V(c3, vss) - level) / v_edge))
            - weight(dc_c4, c_coarse, 4) * 0.5 * (1 + tanh((V(c4, vss) - level) / v_edge))
            - weight(dc_c5, c_coarse, 5) * 0.5 * (1 + tanh((V(c5, vss) - level) / v_edge))
            - weight(dc_f0, c_fine, 0) * 0.5 * (1 + tanh((V(f0, vss) - level) / v_edge))
            - weight(dc_f1, c_fine, 1) * 0.5 * (1 + tanh((V(f1, vss) - level) / v_edge))
            - weight(dc_f2, c_fine, 2) * 0.5 * (1 + tanh((V(f2, vss) - level) / v_edge))
            - weight(dc_f3, c_fine, 3) * 0.5 * (1 + tanh((V(f3, vss) - level) / v_edge))
            - weight(dc_f4, c_fine, 4) * 0.5 * (1 + tanh((V(f4, vss) - level) / v_edge))
            - weight(dc_f5, c_fine, 5) * 0.5 * (1 + tanh((V(f5, vss) - level) / v_edge))
            - weight(dc_f6, c_fine, 6) * 0.5 * (1 + tanh((V(f6, vss) - level) / v_edge))
            - weight(dc_f7, c_fine, 7) * 0.5 * (1 + tanh((V(f7, vss) - level) / v_edge));

        // bank and negative conductance
        I(tank_p, tank_n) <+ c_tank * ddt(V(tank_p, tank_n));
        I(tank_p, tank_n) <+ -enable * i_max * tanh(V(tank_p, tank_n) / v_lin);

        // common mode
        I(tank_p, vss) <+ (V(tank_p, vss) - v_cm) / r_cm;
        I(tank_n, vss) <+ (V(tank_n, vss) - v_cm) / r_cm;
        I(ib, vss) <+ V(ib, vss) / r_ib;
    end
endmodule
