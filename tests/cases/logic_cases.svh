task automatic run_cases();
    real errors [0:5];
    real gains [0:1];
    real gains_bound [0:4];
    int  seed;

    // COLD START, one parameter set a corner. The divider has no restart input yet, so the first div64
    // rise is taken as 30 DCO cycles after a latency of 0 to 1.4 ns from restart's fall. A latency of
    // 400 ps puts it on the aligned clk_ref2 rise.
    case_cold("cold_tt", 0, 101, 1.0, 800.0);
    case_cold("cold_ss_hot", 1, 102, 1.0, 1000.0);
    case_cold("cold_ff_cold", 2, 103, 1.0, 600.0);
    case_cold("cold_tt_restart_aligned", 0, 104, 1.0, 400.0);
    case_cold("cold_tt_restart_early", 0, 105, 1.0, 0.0);
    case_cold("cold_ss_hot_restart_late", 1, 106, 1.0, 1400.0);

    // TRIM (R1) with half an LSB of residue, entered at +-2 steps; S4 with one LSB at s = 2
    case_trim("trim_g005", 201, 0.05, 0.5, 2.0, 1'b0);
    case_trim("trim_g013", 202, 0.13, -0.5, -2.0, 1'b0);
    case_trim("trim_g026", 203, 0.26, 0.5, -2.0, 1'b0);
    case_trim("trim_fail_g002", 204, 0.02, 0.5, 2.0, 1'b1);
    case_trim("trim_fail_g050", 205, 0.5, -0.5, 2.0, 1'b1);
    case_trim("s4_residue_1lsb", 206, 0.26, 1.0, 2.0, 1'b0);
    case_trim("s4_residue_1lsb_g013", 207, 0.13, -1.0, -2.0, 1'b0);

    // TRIM with the held code's residue near the entry's bound, at the tt (G = 0.14) and ff_cold (G = 0.21) loop gains
    case_trim("trim_g014_residue_minus1p2", 224, 0.14, -1.2, 2.0, 1'b0);
    case_trim("trim_g014_residue_minus1p4", 226, 0.14, -1.4, -2.0, 1'b0);
    case_trim("trim_g014_residue_plus1p4", 227, 0.14, 1.4, 2.0, 1'b0);
    case_trim("trim_g021_residue_plus1p5", 222, 0.21, 1.5, 2.0, 1'b0);
    case_trim("trim_g021_residue_minus1p5", 228, 0.21, -1.5, -2.0, 1'b0);

    // TRIM with the held code at the entry's bound, 0.25/G LSB from the lock code either side
    gains_bound = '{0.05, 0.09, 0.14, 0.21, 0.26};
    seed        = 230;
    for (int g = 0; g < 5; g++)
        for (int side = 0; side < 2; side++) begin
            seed++;
            case_trim_held($sformatf("trim_bound_g%02d_%s", $rtoi(gains_bound[g] * 100.0 + 0.5), side ? "below" : "above"),
                           seed, gains_bound[g], (side ? -0.25 : 0.25) / gains_bound[g], side ? -2.0 : 2.0);
        end

    // R3: start phase x start error x G
    errors = '{10.0e6, -10.0e6, 25.0e6, -25.0e6, 40.0e6, -40.0e6};
    gains  = '{0.05, 0.26};
    seed   = 1000;
    for (int g = 0; g < 2; g++)
        for (int e = 0; e < 6; e++)
            for (int p = 0; p < 16; p++) begin
                seed++;
                case_sweep($sformatf("r3_g%0d_%0dmhz_p%0d", $rtoi(gains[g] * 100.0 + 0.5), $rtoi(errors[e] * 1.0e-6), p),
                           seed, gains[g], errors[e], p * 800.0);
            end

    // R4
    case_carry("r4_carry", 301);
    case_dead("r4_dead_dco", 302);
    case_band_edge("r4_band_edge_move", 303, -75.0e6, 1'b0);
    case_band_edge("r4_band_edge_move_down", 304, 75.0e6, 1'b0);
    case_band_edge("r4_band_edge_twice", 305, -100.0e6, 1'b1);
    case_dco_stop("dco_stop_in_lock", 306);

    // LOSS OF LOCK
    case_loss("loss_step_plus20", 307, 20.0e6);
    case_loss("loss_step_minus20", 308, -20.0e6);

    // S2, S3, S5
    case_residual("s2_residual_plus40_early", 401, 40.0e6, 0.0);
    case_residual("s2_residual_plus40_aligned", 407, 40.0e6, 400.0);
    case_residual("s2_residual_plus40_late", 408, 40.0e6, 800.0);
    case_residual("s2_residual_plus40_later", 409, 40.0e6, 1400.0);
    case_residual("s2_residual_minus40_early", 402, -40.0e6, 0.0);
    case_residual("s2_residual_minus40_aligned", 410, -40.0e6, 400.0);
    case_residual("s2_residual_minus40_late", 411, -40.0e6, 800.0);
    case_residual("s2_residual_minus40_later", 412, -40.0e6, 1400.0);
    case_exact_64("s3_exact_64", 403);
    case_dropout("s5_dropout_band", 405);

    // T1, T2, T5
    case_dither("t1_dither_plus", 501, 2.3, 1'b1);
    case_dither("t1_dither_minus", 502, -0.6, 1'b1);
    case_dither("t1_dither_near", 506, 0.3, 1'b1);
    case_dither("t1_dither_off", 507, 2.3, 1'b0);
    case_restart_edge("t2_restart_edge", 503);
    case_restart_ref_loss("t2_reference_lost_in_restart", 504);
    case_reference_loss("t5_reference_loss", 505);

    // MONITOR
    case_monitor("monitor_plus005", 601, 0.0005);
    case_monitor("monitor_minus005", 602, -0.0005);
    case_monitor("monitor_plus03", 603, 0.003);
    case_monitor("monitor_minus03", 604, -0.003);

    // FINE-CODE SIGMA-DELTA, the last case with it off for comparison
    case_sigma_delta("sd_tt_0p30", 801, 0, 0.30, 1'b1);
    case_sigma_delta("sd_ss_hot_0p50", 802, 1, 0.50, 1'b1);
    case_sigma_delta("sd_ff_cold_0p80", 803, 2, 0.80, 1'b1);
    case_sigma_delta("sd_tt_0p03", 804, 0, 0.03, 1'b1);
    case_sigma_delta("sd_off_tt_0p50", 805, 0, 0.50, 1'b0);

    // REGISTERS
    case_registers("registers_in_run", 701);
endtask
