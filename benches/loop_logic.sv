// txclk_ctrl in the loop bench: one input and one output vector for d_cosim, presets loaded as reset ends.
`timescale 1ps / 1fs
module loop_logic (
    input  logic [16:0] pins_in,     // clk_ref2, rst_n, div32, div64, lead, q[11:0]
    output logic [17:0] pins_out     // coarse[5:0], fine[7:0], div_restart, dither[1:0], lock
);

    localparam logic [3:0] TRACK  = 4'd6;
    localparam logic [3:0] MANUAL = 4'd8;

    int          coarse_preset;
    int          fine_preset;
    int          gain;                // loop gain per update G, 15 fractional bits as the trim's
    int          dither_at;           // ps
    int          restart_at;          // ps
    logic [15:0] kp;
    logic [15:0] ki;
    bit          track;

    // register port idle; enables, status and monitor open
    txclk_ctrl control (
        .clk_ref2     (pins_in[16]),
        .rst_n        (pins_in[15]),
        .div32        (pins_in[14]),
        .div64        (pins_in[13]),
        .lead         (pins_in[12]),
        .q            (pins_in[11:0]),
        .reg_addr     (4'd0),
        .reg_wdata    (16'd0),
        .reg_we       (1'b0),
        .reg_rdata    (),
        .coarse       (pins_out[17:12]),
        .fine         (pins_out[11:4]),
        .div_restart  (pins_out[3]),
        .dither       (pins_out[2:1]),
        .lock         (pins_out[0]),
        .en_bias      (),
        .en_dco       (),
        .en_div       (),
        .en_tdc       (),
        .en_buf       (),
        .cal_fail     (),
        .mon_count    (),
        .mon_ref_lost (),
        .mon_freq_ok  ()
    );

    // PRESETS
    // +coarse and +fine in every run, +gain (G) and +track in a closed run, +dither with the TDC,
    // +restart in every run
    initial begin
        if (!$value$plusargs("coarse=%d", coarse_preset) || !$value$plusargs("fine=%d", fine_preset))
            $fatal(1, "loop_logic: +coarse and +fine are needed");
        if (coarse_preset < 0 || coarse_preset > 63 || fine_preset < 0 || fine_preset > 255)
            $fatal(1, "loop_logic: coarse %0d or fine %0d out of range", coarse_preset, fine_preset);
        track = $test$plusargs("track");
        if (track && !$value$plusargs("gain=%d", gain))
            $fatal(1, "loop_logic: +track needs +gain");
        if (track && gain <= 0)
            $fatal(1, "loop_logic: gain %0d is not positive", gain);
    end

    // RESTART
    // The chain's first clock pulses are runts while the CML output grows, and the first TSPC stage
    // missed one of them in some runs, so the divider's start moved with the code. div_restart is
    // raised once the CML clock runs, at the same time in every run, and held for two CML cycles
    // (800 ps) so that the restart register samples it.
    initial begin
        if ($value$plusargs("restart=%d", restart_at)) begin
            if (restart_at < 100)
                $fatal(1, "loop_logic: restart at %0d ps comes before the reset ends", restart_at);
            #(restart_at);
            force control.sequencer.div_restart = 1'b1;
            #800;
            force control.sequencer.div_restart = 1'b0;
            release control.sequencer.div_restart;
            $display("loop_logic: div_restart from %0d to %0d ps", restart_at, restart_at + 800);
        end
    end

    // DITHER
    // The sequence starts when the deck enables the TDC. Before that the TDC reads zero, and a level
    // added back by the decode would read as a lead; the reading taken at the first fall after the
    // start still carries level 0, so the aligned pair is measured at level 0 as the TDC was calibrated.
    initial begin
        if ($value$plusargs("dither=%d", dither_at)) begin
            if (dither_at < 100)
                $fatal(1, "loop_logic: dither start %0d ps comes before the reset ends", dither_at);
            #(dither_at);
            control.registers.dither_off = 1'b0;
            $display("loop_logic: dither on at %0d ps", dither_at);
        end
    end

    // BACKDOOR LOAD
    // It stands in for the register writes and the direct start, which would cost three or more updates of
    // the transistor deck, and acts as rst_n rises, when every flop holds its reset value and none is
    // clocked. The gains are the defaults scaled by G0 / G as the trim scales them, clamped as a register
    // write is. The dither stays off until +dither starts it.
    always @(posedge control.rst_n) begin
        control.registers.coarse_preset = 6'(coarse_preset);
        control.registers.fine_preset   = 8'(fine_preset);
        control.registers.dither_off    = 1'b1;
        control.sequencer.en_bias       = 1'b1;
        control.sequencer.en_dco        = 1'b1;
        control.sequencer.en_div        = 1'b1;
        control.sequencer.en_tdc        = 1'b1;
        control.sequencer.en_buf        = 1'b1;
        control.sequencer.coarse        = 6'(coarse_preset);
        control.sequencer.load_value    = 8'(fine_preset);
        control.filter.integral         = (32'(fine_preset) <<< 19) + control.filter.HALF;
        control.filter.fine             = 8'(fine_preset);

        if (track) begin
            kp = gain_scaled(control.registers.KP_RESET, control.registers.KP_LOW, control.registers.KP_HIGH);
            ki = gain_scaled(control.registers.KI_RESET, control.registers.KI_LOW, control.registers.KI_HIGH);
            control.registers.kp_default    = kp;
            control.registers.ki_default    = ki;
            control.registers.track_direct  = 1'b1;
            control.filter.kp_held          = kp;
            control.filter.ki_held          = ki;
            control.filter.shaping          = !control.registers.sigma_delta_off;
            control.sequencer.trim_complete = 1'b1;
            control.sequencer.run           = 1'b1;
            control.sequencer.lock_enable   = 1'b1;
            control.sequencer.state         = TRACK;
        end else begin
            // held at the presets, as in manual mode
            control.registers.manual = 1'b1;
            control.sequencer.state  = MANUAL;
        end

        $display("loop_logic: coarse %0d, fine %0d, tracking %0d, Kp %0d and Ki %0d (12 and 16 fractional bits)",
                 coarse_preset, fine_preset, track, control.registers.kp_default, control.registers.ki_default);

        // clk_ref2 resets released at once, or the first clock edges would reset the load again
        control.reset_release.first          = 1'b1;
        control.reset_release.rst_sync_n     = 1'b1;
        control.reset_release_cfg.first      = 1'b1;
        control.reset_release_cfg.rst_sync_n = 1'b1;
    end

    function automatic logic [15:0] gain_scaled(input int value, input int low, input int high);
        int scaled;
        scaled = value * int'(control.trim.GAIN_NOMINAL) / gain;
        return 16'((scaled < low) ? low : (scaled > high) ? high : scaled);
    endfunction

endmodule
