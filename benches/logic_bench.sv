// Self-checking bench: txclk_ctrl closed around the event model, over the listed cases.
`timescale 1ps / 1fs
module logic_bench;

    localparam real T_REF2 = 12800.0;
    localparam real F_OUT  = 5.0e9;

    localparam logic [3:0] CONTROL       = 4'h0;
    localparam logic [3:0] COARSE_PRESET = 4'h1;
    localparam logic [3:0] FINE_PRESET   = 4'h2;
    localparam logic [3:0] KP_DEFAULT    = 4'h3;
    localparam logic [3:0] KI_DEFAULT    = 4'h4;
    localparam logic [3:0] KP_IN_USE     = 4'h5;
    localparam logic [3:0] KI_IN_USE     = 4'h6;
    localparam logic [3:0] GAIN          = 4'h7;
    localparam logic [3:0] STATUS        = 4'h8;
    localparam logic [3:0] CODE          = 4'h9;

    localparam logic [15:0] SD_OFF = 16'h0040;     // CONTROL bit of the fine-code sigma-delta

    localparam int BAND     = 3;
    localparam int ACQUIRE  = 4;
    localparam int TRIM     = 5;
    localparam int TRACK    = 6;
    localparam int REF_LOST = 7;
    localparam int MANUAL   = 8;

    logic        clk_ref2;
    logic        div32;
    logic        div64;
    logic        rst_n = 1'b1;
    logic [11:0] q;
    logic        lead;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic [5:0]  coarse;
    logic [7:0]  fine;
    logic        en_bias;
    logic        en_dco;
    logic        en_div;
    logic        en_tdc;
    logic        en_buf;
    logic        div_restart;
    logic [1:0]  dither;
    logic        lock;
    logic        cal_fail;
    logic [12:0] mon_count;
    logic        mon_ref_lost;
    logic        mon_freq_ok;

    txclk_ctrl dut (
        .clk_ref2     (clk_ref2),
        .div32        (div32),
        .div64        (div64),
        .rst_n        (rst_n),
        .q            (q),
        .lead         (lead),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .coarse       (coarse),
        .fine         (fine),
        .en_bias      (en_bias),
        .en_dco       (en_dco),
        .en_div       (en_div),
        .en_tdc       (en_tdc),
        .en_buf       (en_buf),
        .div_restart  (div_restart),
        .dither       (dither),
        .lock         (lock),
        .cal_fail     (cal_fail),
        .mon_count    (mon_count),
        .mon_ref_lost (mon_ref_lost),
        .mon_freq_ok  (mon_freq_ok)
    );

    logic_model model (
        .clk_ref2    (clk_ref2),
        .div32       (div32),
        .div64       (div64),
        .q           (q),
        .lead        (lead),
        .coarse      (coarse),
        .fine        (fine),
        .en_dco      (en_dco),
        .en_div      (en_div),
        .en_tdc      (en_tdc),
        .div_restart (div_restart),
        .dither      (dither)
    );

    `include "logic_tt.svh"
    `include "logic_ss_hot.svh"
    `include "logic_ff_cold.svh"

    // FIGURES
    int    failures          = 0;
    int    cases             = 0;
    real   monitor_error_pct = 0.0;
    int    ref_loss_cycles   = 0;
    string failed_cases      = "";
    int    monitor_cases     = 0;
    int    loss_cases        = 0;
    int    cal_fail_cases    = 0;
    int    calfail_missed    = 0;

    // +sd_off: every case with the sigma-delta off, except where a case sets the bit itself
    logic [15:0] control_base = 16'h0000;

    // CASE WATCHES
    string case_name;
    int    case_seed;
    int    case_failures;
    real   released;                     // ps, reset release of the case
    int    false_locks;                  // lock high with the phase 4 steps or more away
    int    lock_rises;
    real   first_lock;                   // ps, -1 before
    int    saturated_run;
    int    longest_saturated_run;
    int    restarts;
    int    band_starts;
    int    losses;
    int    saturated_in_trim;
    int    trim_entries;
    int    trim_timeouts;
    bit    lock_forbidden;               // lock must be low at every div64 edge
    int    forbidden_locks;
    int    loss_count;                   // div64 rises since the missing clk_ref2 rise
    int    loss_cycles;                  // -1 until the flag rose
    real   state_entry [0:9];
    real   state_time [0:9];
    int    last_state;
    real   last_state_time;

    // RESTART, HANDSHAKE AND DISCARD WATCHES, checked in every case
    real   restart_rise;                 // ps, last rise of div_restart
    int    restart_widths_bad;           // div_restart high for other than one clk_ref2 period
    bit    held_rise;                    // the last clk_ref2 rise found the PFD held
    int    held_rises;
    int    held_readings_used;           // readings of a held rise that reached the filter
    int    early_clears;                 // mon_ref_lost cleared without the handshake or with lock held
    int    seen_state;                   // sequencer state at the last clk_ref2 rise
    int    realignments;                 // restarts called by saturated acquisition
    int    early_realignments;           // of these, with fewer than 16 saturated readings before
    real   band_done_time;               // ps, -1 before
    real   restart_after_band;           // ps from band_done to the next restart, -1 before
    int    loads;
    real   fall_time;                    // ps, last clk_ref2 fall
    int    outputs_off_fall;             // code, enable, restart or dither changes away from a clk_ref2 fall
    int    window_length;                // T_s in the band search's present window
    int    windows;
    int    windows_bad;                  // windows of the wrong length for their bit
    real   bias_on;                      // ps, -1 before
    real   dco_on;
    real   first_restart;

    always @(posedge clk_ref2) begin
        if (lock && (model.phase_error_ps >= 4.0 * model.tdc_step || model.phase_error_ps <= -4.0 * model.tdc_step))
            false_locks++;
        if (dut.valid && dut.state == ACQUIRE) begin
            if (dut.saturated) begin
                saturated_run++;
                if (saturated_run > longest_saturated_run)
                    longest_saturated_run = saturated_run;
            end else begin
                saturated_run = 0;
            end
        end
        if (dut.valid && dut.saturated && dut.state == TRIM)
            saturated_in_trim++;
        if (div_restart)
            saturated_run = 0;
        held_rise  = model.hold;
        seen_state = dut.state;
    end

    // a reading taken while the PFD was held must not reach the filter
    always @(negedge clk_ref2) begin
        #(1.0);
        if (rst_n && held_rise) begin
            held_rises++;
            if (dut.reading_valid)
                held_readings_used++;
        end
        held_rise = 1'b0;
    end

    always @(posedge div_restart) begin
        restart_rise = $realtime;
        #(1.0);
        if (rst_n && seen_state == ACQUIRE && !dut.load) begin
            realignments++;
            if (saturated_run < 16)
                early_realignments++;
        end
        if (rst_n && band_done_time >= 0.0 && restart_after_band < 0.0)
            restart_after_band = restart_rise - band_done_time;
    end

    // a pulse that spans a reference loss is left to the divider's own one-shot
    always @(negedge div_restart)
        if (rst_n && ($realtime - restart_rise > T_REF2 + 100.0 || $realtime - restart_rise < T_REF2 - 100.0) &&
            !(model.drop_length > 0.0 && model.drop_start < $realtime && model.drop_start + model.drop_length > restart_rise))
            restart_widths_bad++;

    always @(negedge mon_ref_lost)
        if (rst_n && (dut.lock_ref || !dut.ref_ack))
            early_clears++;

    always @(posedge dut.band_done)
        if (band_done_time < 0.0)
            band_done_time = $realtime;

    always @(posedge dut.load) loads++;

    // the loop's outputs change only on the clk_ref2 fall, away from the vernier's window
    always @(negedge clk_ref2) fall_time = $realtime;

    always @(coarse or fine or dither or div_restart or en_bias or en_dco or en_div or en_tdc or en_buf)
        if (rst_n && dut.rst_ref_n && $realtime != fall_time)
            outputs_off_fall++;

    always @(posedge en_bias) if (rst_n && bias_on < 0.0) bias_on = $realtime;
    always @(posedge en_dco) if (rst_n && dco_on < 0.0) dco_on = $realtime;
    always @(posedge div_restart) if (rst_n && first_restart < 0.0) first_restart = $realtime;

    // band-search windows of 32 T_s for bits 5 to 3, of 128 T_s for bits 2 to 0 and for a repeat
    always @(negedge clk_ref2) begin
        #(1.0);
        if (rst_n && dut.band.phase == 2'd2) begin
            window_length++;
        end else begin
            // a window cut short by an abort or a reset is not judged
            if (rst_n && window_length > 0 && dut.band.phase == 2'd3) begin
                windows++;
                if (window_length != ((dut.band.bit_index <= 3'd2 || dut.band.repeated) ? 128 : 32))
                    windows_bad++;
            end
            window_length = 0;
        end
    end

    always @(posedge div_restart) restarts++;
    always @(posedge dut.band_start) band_starts++;
    always @(posedge dut.loss) losses++;
    always @(posedge dut.trim_start) trim_entries++;
    always @(posedge dut.trim_timed_out) trim_timeouts++;

    always @(posedge lock) begin
        lock_rises++;
        if (first_lock < 0.0)
            first_lock = $realtime;
    end

    always @(posedge div64) begin
        if (lock_forbidden && lock)
            forbidden_locks++;
        if (model.missing_rise >= 0.0 && $realtime > model.missing_rise && loss_cycles < 0)
            loss_count++;
    end

    always @(posedge mon_ref_lost) begin
        if (model.missing_rise >= 0.0 && loss_cycles < 0) begin
            loss_cycles = loss_count;
            loss_cases++;
            if (loss_cycles > ref_loss_cycles)
                ref_loss_cycles = loss_cycles;
        end
    end

    always @(dut.state) begin
        if (last_state >= 0 && last_state <= 9)
            state_time[last_state] += $realtime - last_state_time;
        if (dut.state <= 9 && state_entry[dut.state] < 0.0)
            state_entry[dut.state] = $realtime;
        last_state      = dut.state;
        last_state_time = $realtime;
    end

    // CASE FRAME
    task automatic begin_case(input string name, input int seed);
        rst_n     = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = '0;
        reg_wdata = '0;
        #(100.0);
        case_name             = name;
        case_seed             = seed;
        case_failures         = 0;
        false_locks           = 0;
        lock_rises            = 0;
        first_lock            = -1.0;
        saturated_run         = 0;
        longest_saturated_run = 0;
        restarts              = 0;
        band_starts           = 0;
        losses                = 0;
        saturated_in_trim     = 0;
        trim_entries          = 0;
        trim_timeouts         = 0;
        lock_forbidden        = 1'b0;
        forbidden_locks       = 0;
        loss_count            = 0;
        loss_cycles           = -1;
        restart_widths_bad    = 0;
        held_rise             = 1'b0;
        held_rises            = 0;
        held_readings_used    = 0;
        early_clears          = 0;
        realignments          = 0;
        early_realignments    = 0;
        band_done_time        = -1.0;
        restart_after_band    = -1.0;
        loads                 = 0;
        outputs_off_fall      = 0;
        window_length         = 0;
        windows               = 0;
        windows_bad           = 0;
        bias_on               = -1.0;
        dco_on                = -1.0;
        first_restart         = -1.0;
        for (int i = 0; i <= 9; i++) begin
            state_entry[i] = -1.0;
            state_time[i]  = 0.0;
        end
        last_state = -1;
        model.set_defaults();
        model.seed = seed;
    endtask

    // model from now, reset released 1 ns later
    task automatic launch(input real divider_phase);
        model.start($realtime, divider_phase);
        #(1000.0);
        rst_n           = 1'b1;
        released        = $realtime;
        last_state      = dut.state;
        last_state_time = $realtime;
        state_entry[dut.state] = $realtime;
        if (control_base != 16'h0000) begin
            #(3.0 * T_REF2);
            write_register(CONTROL, control_base);
        end
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            case_failures++;
            failures++;
            $display("  %s: %s", case_name, what);
        end
    endtask

    task automatic end_case(input string summary);
        check(restart_widths_bad == 0, $sformatf("div_restart not a one-shot of one T_s (%0d pulses)", restart_widths_bad));
        check(held_readings_used == 0, $sformatf("%0d readings taken under restart reached the filter", held_readings_used));
        check(early_clears == 0, "mon_ref_lost cleared without the handshake or before the clk_ref2 domain dropped lock");
        check(outputs_off_fall == 0, $sformatf("%0d output changes away from a clk_ref2 fall", outputs_off_fall));
        check(windows_bad == 0, $sformatf("%0d of %0d band-search windows of the wrong length", windows_bad, windows));
        check(early_realignments == 0, $sformatf("%0d realignments after fewer than 16 full-scale readings", early_realignments));
        cases++;
        if (case_failures != 0)
            failed_cases = {failed_cases, " ", case_name};
        if (case_failures != 0)
            $display("case %s: FAIL; seed %0d, %s", case_name, case_seed, summary);
        else
            $display("case %s: pass; seed %0d, %s", case_name, case_seed, summary);
        rst_n = 1'b0;
        #(1000.0);
    endtask

    task automatic count_cal_fail_case();
        cal_fail_cases++;
        if (case_failures != 0)
            calfail_missed++;
    endtask

    function automatic real microseconds(input real picoseconds);
        return picoseconds * 1.0e-6;
    endfunction

    function automatic real since_release(input real picoseconds);
        return (picoseconds - released) * 1.0e-6;
    endfunction

    // REGISTER PORT
    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk_ref2);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge clk_ref2);
        reg_we    = 1'b0;
    endtask

    task automatic write_control(input logic [15:0] value);
        write_register(CONTROL, value | control_base);
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] value);
        @(negedge clk_ref2);
        reg_addr = address;
        #(1.0);
        value = reg_rdata;
    endtask

    // coarse preset and control word once the register block is out of reset, still inside BIAS
    task automatic configure(input logic [15:0] control, input int coarse_code);
        #(3.0 * T_REF2);
        if (coarse_code >= 0)
            write_register(COARSE_PRESET, 16'(coarse_code));
        write_control(control);
    endtask

    // WAITS, bounded by a count of T_s
    task automatic wait_lock(input real limit_us, output bit locked);
        int steps;
        steps  = $rtoi(limit_us * 1.0e6 / T_REF2);
        locked = 1'b0;
        for (int i = 0; i < steps && !locked && !cal_fail; i++) begin
            #(T_REF2);
            locked = lock;
        end
    endtask

    task automatic wait_state(input int state, input int limit, output bit reached);
        reached = 1'b0;
        for (int i = 0; i < limit && !reached; i++) begin
            #(T_REF2);
            reached = (dut.state == state);
        end
    endtask

    // stays locked with an honest phase for the given updates
    task automatic hold_lock(input int updates);
        int drops;
        drops = 0;
        for (int i = 0; i < updates; i++) begin
            #(T_REF2);
            if (!lock)
                drops++;
        end
        check(drops == 0, $sformatf("lock dropped in %0d of %0d updates after lock", drops, updates));
    endtask

    // MODEL SET-UP
    task automatic set_corner(input int corner);
        case (corner)
            0:       corner_tt();
            1:       corner_ss_hot();
            default: corner_ff_cold();
        endcase
    endtask

    function automatic string corner_name(input int corner);
        case (corner)
            0:       return "tt";
            1:       return "ss_hot";
            default: return "ff_cold";
        endcase
    endfunction

    // coarse code that puts fine 128 nearest to 5 GHz
    function automatic int centre_code();
        return $rtoi((F_OUT - model.f_all0 - 128.0 * model.fine_lsb) / model.coarse_step + 0.5);
    endfunction

    // DCO shifted so that (coarse, fine 128) runs at 5 GHz plus the offset
    task automatic place(input int code, input real offset_hz);
        model.frequency_shift = 0.0;
        model.frequency_shift = F_OUT + offset_hz - model.code_frequency(6'(code), 8'd128);
    endtask

    function automatic real code_error_hz();
        return model.code_frequency(coarse, fine) - F_OUT;
    endfunction

    // TDC step that gives the loop gain G with this corner's fine LSB
    task automatic set_gain(input real gain);
        model.tdc_step = model.fine_lsb * T_REF2 / (F_OUT * gain);
    endtask

    function automatic real measured_gain();
        return $itor(dut.trim_gain) / 32768.0;
    endfunction

    // CASE STARTS

    // coarse code at the centre, DCO placed at the offset, model and reset started
    task automatic start_centred(input real offset_hz, output int code);
        code = centre_code();
        place(code, offset_hz);
        launch(0.0);
    endtask

    // typical corner, DCO 0.3 LSB above fine 128, straight to tracking and locked
    task automatic start_locked(input string name, input int seed, input string event_name, output int code);
        bit locked;
        begin_case(name, seed);
        corner_tt();
        start_centred(0.3 * model.fine_lsb, code);
        configure(16'h0010, code);
        wait_lock(5.0, locked);
        check(locked, {"no lock before the ", event_name});
    endtask

    // typical corner at loop gain G, band search skipped, run until the given state
    task automatic start_at_gain(input string name, input int seed, input real gain, input real offset_hz,
                                 input int state, input int limit, input string missed, output bit reached);
        int code;
        begin_case(name, seed);
        corner_tt();
        set_gain(gain);
        start_centred(offset_hz, code);
        configure(16'h0002, code);
        wait_state(state, limit, reached);
        check(reached, missed);
    endtask

    // REGISTER CASE STEPS

    task automatic recalibrate(input logic [15:0] control, input string missed_band, input string missed_lock);
        bit reached;
        bit locked;
        write_control(control);
        wait_state(BAND, 10, reached);
        check(reached, missed_band);
        first_lock = -1.0;
        wait_lock(20.0, locked);
        check(locked, missed_lock);
    endtask

    // defaults written out of range read back clamped
    task automatic write_defaults(input logic [15:0] kp, input logic [15:0] ki, input logic [15:0] kp_clamped,
                                  input logic [15:0] ki_clamped);
        logic [15:0] value;
        write_register(KP_DEFAULT, kp);
        write_register(KI_DEFAULT, ki);
        read_register(KP_DEFAULT, value);
        check(value == kp_clamped, $sformatf("KP_DEFAULT reads %0d after %0d, %0d expected", value, kp, kp_clamped));
        read_register(KI_DEFAULT, value);
        check(value == ki_clamped, $sformatf("KI_DEFAULT reads %0d after %0d, %0d expected", value, ki, ki_clamped));
    endtask

    task automatic check_gains_in_use(input logic [15:0] kp, input logic [15:0] ki, input string stage);
        logic [15:0] value;
        read_register(KP_IN_USE, value);
        check(value == kp && dut.filter.kp_held == kp, $sformatf("Kp %s %0d, %0d expected", stage, value, kp));
        read_register(KI_IN_USE, value);
        check(value == ki && dut.filter.ki_held == ki, $sformatf("Ki %s %0d, %0d expected", stage, value, ki));
    endtask

    // CASE KINDS

    // cold start from reset
    task automatic case_cold(input string name, input int corner, input int seed, input real jitter_ps,
                             input real restart_latency_ps);
        bit  locked;
        real gain_true;
        begin_case(name, seed);
        set_corner(corner);
        model.jitter_ps       = jitter_ps;
        model.restart_latency = restart_latency_ps;
        gain_true = model.loop_gain();
        launch(0.0);
        wait_lock(20.0, locked);
        check(locked, $sformatf("no lock within 20 us (state %0d, cal_fail %0b)", dut.state, cal_fail));
        check(!cal_fail, "cal_fail raised");
        if (locked) begin
            check(dut.gains_trimmed && !dut.trim_failed, "trim not completed");
            check(measured_gain() > 0.85 * gain_true && measured_gain() < 1.15 * gain_true,
                  $sformatf("trimmed G %.4f against %.4f", measured_gain(), gain_true));
            hold_lock(160);
            check(code_error_hz() < 3.0 * model.fine_lsb && code_error_hz() > -3.0 * model.fine_lsb,
                  $sformatf("code %0d/%0d is %.2f MHz off", coarse, fine, code_error_hz() * 1.0e-6));
        end
        check(false_locks == 0, $sformatf("lock high with the phase 4 steps or more away (%0d updates)", false_locks));
        check(bias_on >= 0.0 && dco_on - bias_on >= 0.4e6, "DCO enabled less than 0.4 us after the bias");
        check(first_restart >= 0.0 && first_restart - released <= 1.0e6,
              $sformatf("first restart %.2f us after reset", since_release(first_restart)));
        check(windows == 6 + dut.band_repeats, $sformatf("%0d band-search windows for %0d repeats", windows, dut.band_repeats));
        check(state_time[BAND] <= 6.5e6 + 1.7e6 * dut.band_repeats, $sformatf("band search took %.2f us", microseconds(state_time[BAND])));
        end_case($sformatf("%s, restart latency %.0f ps, lock at %.2f us (start %.2f, band %.2f with %0d repeats, acquisition %.2f, trim %.2f us), G %.4f measured %.4f",
                           corner_name(corner), restart_latency_ps, since_release(first_lock), since_release(first_restart),
                           microseconds(state_time[BAND]), dut.band_repeats,
                           microseconds(state_time[ACQUIRE]), microseconds(state_time[TRIM]), gain_true, measured_gain()));
    endtask

    // held code less the lock code, in LSB
    function automatic real held_residue();
        return (model.code_frequency(coarse, 8'(dut.filter.integral >>> 19)) - F_OUT * (1.0 + model.ref_ppm * 1.0e-6)) /
               model.fine_lsb;
    endfunction

    // trim entered with a code residue added to the held code's own and a phase error, G set by the TDC step
    task automatic case_trim(input string name, input int seed, input real gain, input real residue_lsb,
                             input real entry_steps, input bit expect_fail);
        run_trim(name, seed, gain, residue_lsb, 1'b0, entry_steps, expect_fail);
    endtask

    // trim entered with the held code exactly this residue from the lock code
    task automatic case_trim_held(input string name, input int seed, input real gain, input real residue_lsb,
                                  input real entry_steps);
        run_trim(name, seed, gain, residue_lsb, 1'b1, entry_steps, 1'b0);
    endtask

    task automatic run_trim(input string name, input int seed, input real gain, input real residue_lsb,
                            input bit whole, input real entry_steps, input bit expect_fail);
        bit          reached;
        bit          locked;
        real         entry_residue;
        logic [15:0] kp_in_use;
        logic [15:0] ki_in_use;
        logic [15:0] status;
        entry_residue = 0.0;
        start_at_gain(name, seed, gain, 0.0, TRIM, 2000, "trim never entered", reached);
        if (reached) begin
            model.frequency_shift += (residue_lsb - (whole ? held_residue() : 0.0)) * model.fine_lsb;
            model.retune();
            model.kick(entry_steps * model.tdc_step);
            entry_residue = held_residue();
        end
        wait_lock(20.0, locked);
        read_register(KP_IN_USE, kp_in_use);
        read_register(KI_IN_USE, ki_in_use);
        read_register(STATUS, status);
        check(!cal_fail, "cal_fail raised");
        if (expect_fail) begin
            check(status[6], "trim_fail not raised");
            check(kp_in_use == dut.kp_default && ki_in_use == dut.ki_default, "default gains not kept");
        end else begin
            check(locked, "no lock within 20 us");
            check(!status[6], "trim_fail raised");
            check(trim_timeouts == 0, $sformatf("%0d ramp time-outs", trim_timeouts));
            check(measured_gain() > 0.85 * gain && measured_gain() < 1.15 * gain,
                  $sformatf("trimmed G %.4f against %.4f", measured_gain(), gain));
            check(saturated_in_trim == 0, $sformatf("%0d full-scale readings during trim", saturated_in_trim));
            check(losses == 0, $sformatf("%0d loss events", losses));
            if (locked)
                hold_lock(64);
        end
        check(false_locks == 0, "lock high with the phase 4 steps or more away");
        end_case($sformatf("G %.3f measured %.4f, held residue %.2f LSB, step %0d, trim %.2f us, Kp %0d Ki %0d, trim_fail %0b",
                           gain, measured_gain(), entry_residue, dut.trim_step, microseconds(state_time[TRIM]),
                           kp_in_use, ki_in_use, status[6]));
    endtask

    // acquisition from a start error and a start phase (phase applied when acquisition begins)
    task automatic case_sweep(input string name, input int seed, input real gain, input real error_hz,
                              input real start_phase_ps);
        bit reached;
        bit locked;
        start_at_gain(name, seed, gain, error_hz, ACQUIRE, 200, "acquisition never entered", reached);
        #(T_REF2);
        model.kick(start_phase_ps);
        wait_lock(20.0, locked);
        check(locked, $sformatf("no lock within 20 us (state %0d)", dut.state));
        check(!cal_fail, "cal_fail raised");
        check(false_locks == 0, "lock high with the phase 4 steps or more away");
        if (locked)
            hold_lock(32);
        end_case($sformatf("lock at %.2f us", since_release(first_lock)));
    endtask

    // coarse carry of four mean steps with the target inside
    task automatic case_carry(input string name, input int seed);
        bit locked;
        begin_case(name, seed);
        corner_tt();
        model.carry_bit   = 5;
        model.carry_extra = 3.0 * model.coarse_step;
        place(31, -2.0 * model.coarse_step);
        launch(0.0);
        wait_lock(20.0, locked);
        check(locked, $sformatf("no lock within 20 us (state %0d, cal_fail %0b)", dut.state, cal_fail));
        check(!cal_fail, "cal_fail raised");
        check(false_locks == 0, "lock high with the phase 4 steps or more away");
        end_case($sformatf("band %0d, moves up %0b down %0b, lock at %.2f us", coarse, dut.moved_up, dut.moved_down,
                           since_release(first_lock)));
    endtask

    // DCO dead, divider free-running
    task automatic case_dead(input string name, input int seed);
        bit failed;
        int steps;
        begin_case(name, seed);
        corner_tt();
        model.dead = 1'b1;
        launch(0.0);
        failed = 1'b0;
        steps  = $rtoi(10.0e6 / T_REF2);
        for (int i = 0; i < steps && !failed; i++) begin
            #(T_REF2);
            failed = cal_fail;
        end
        #(100.0 * T_REF2);
        check(failed, "no cal_fail within 10 us");
        check(lock_rises == 0, "lock rose");
        count_cal_fail_case();
        end_case($sformatf("cal_fail at %.2f us, cause %0d, lock rises %0d", since_release(state_entry[9]),
                           dut.fail_cause, lock_rises));
    endtask

    // band edge: fine held at a rail moves the coarse code once; a second move the same way is cal_fail
    task automatic case_band_edge(input string name, input int seed, input real offset_hz, input bit expect_fail);
        bit locked;
        int code;
        int steps;
        begin_case(name, seed);
        corner_tt();
        start_centred(offset_hz, code);
        configure(16'h0002, code);
        if (expect_fail) begin
            steps = $rtoi(20.0e6 / T_REF2);
            for (int i = 0; i < steps && !cal_fail; i++)
                #(T_REF2);
            #(100.0 * T_REF2);
            check(cal_fail, "no cal_fail within 20 us");
            check(dut.fail_cause == 2'd3, $sformatf("cause %0d", dut.fail_cause));
            check(lock_rises == 0, "lock rose");
            count_cal_fail_case();
        end else begin
            wait_lock(20.0, locked);
            check(locked, "no lock within 20 us");
            check(!cal_fail, "cal_fail raised");
            check(coarse == 6'(offset_hz < 0.0 ? code + 1 : code - 1), $sformatf("coarse %0d from %0d", coarse, code));
            check(false_locks == 0, "lock high with the phase 4 steps or more away");
        end
        end_case($sformatf("start %.0f MHz, coarse %0d from %0d, moves up %0b down %0b, cal_fail %0b", offset_hz * 1.0e-6,
                           coarse, code, dut.moved_up, dut.moved_down, cal_fail));
    endtask

    // DCO stops while locked: the div32 watch raises cal_fail and lock falls
    task automatic case_dco_stop(input string name, input int seed);
        int  code;
        int  updates;
        start_locked(name, seed, "stop", code);
        model.dead           = 1'b1;
        model.dead_frequency = 0.0;
        model.retune();
        updates = 0;
        while (updates < 40 && !cal_fail) begin
            #(T_REF2);
            updates++;
        end
        #(T_REF2);
        check(cal_fail && dut.fail_cause == 2'd1, "no cal_fail for a stopped DCO within 40 updates");
        check(!lock, "lock high with the DCO stopped");
        check(dut.dco_stopped, "stopped DCO not flagged");
        count_cal_fail_case();
        end_case($sformatf("cal_fail %0d updates after the stop", updates));
    endtask

    // loss of lock from a frequency step, then re-acquisition with the band and the integrator kept
    task automatic case_loss(input string name, input int seed, input real step_hz);
        bit  locked;
        bit  fell;
        int  code;
        int  updates;
        int  fine_before;
        real step_time;
        start_locked(name, seed, "step", code);
        hold_lock(64);
        fine_before = fine;
        loads       = 0;
        band_starts = 0;
        model.frequency_shift += step_hz;
        model.retune();
        step_time = $realtime;
        fell      = 1'b0;
        updates   = 0;
        while (updates < 32 && !fell) begin
            #(T_REF2);
            updates++;
            fell = !lock;
        end
        check(fell, "lock still high 32 updates after the step");
        // lock may stay high with the phase off until the detector has seen 4 full-scale readings
        false_locks = 0;
        check(losses == 1, $sformatf("%0d loss events", losses));
        first_lock = -1.0;
        wait_lock(20.0, locked);
        check(locked, "no lock again within 20 us of the step");
        check(!cal_fail, "cal_fail raised");
        check(coarse == 6'(code), "band not kept");
        check(band_starts == 0, "band search run again");
        check(loads == 0, "integrator reloaded");
        check(!dut.moved_up && !dut.moved_down, "band-edge move");
        check(code_error_hz() < 3.0 * model.fine_lsb && code_error_hz() > -3.0 * model.fine_lsb,
              $sformatf("code %0d/%0d is %.2f MHz off", coarse, fine, code_error_hz() * 1.0e-6));
        check(false_locks == 0, "lock high with the phase 4 steps or more away");
        end_case($sformatf("step %+.0f MHz, lock fell after %0d updates, fine %0d to %0d, %0d realignments, lock again %.2f us after the step",
                           step_hz * 1.0e-6, updates, fine_before, fine, realignments, microseconds(first_lock - step_time)));
    endtask

    // S2, a residual of 40 MHz either way after the band search. The start phase is the first div64 rise
    // after the restart, set by the restart latency, and 400 ps puts it on the aligned rise.
    task automatic case_residual(input string name, input int seed, input real residual_hz, input real restart_latency_ps);
        bit locked;
        bit done;
        int steps;
        begin_case(name, seed);
        corner_tt();
        model.restart_latency = restart_latency_ps;
        launch(0.0);
        done  = 1'b0;
        steps = 1000;
        for (int i = 0; i < steps && !done; i++) begin
            @(negedge clk_ref2);
            done = dut.band_done;
        end
        check(done, "band search did not finish");
        model.frequency_shift += residual_hz - (model.code_frequency(dut.band_code, 8'd128) - F_OUT);
        model.retune();
        wait_lock(20.0, locked);
        check(locked, "no lock within 20 us");
        check(!cal_fail, "cal_fail raised");
        check(restart_after_band >= 0.0 && restart_after_band <= 2.0 * T_REF2,
              $sformatf("no restart within 2 T_s of the band search's end (%.1f ns)", restart_after_band * 1.0e-3));
        check(realignments > 0, "no realignment after a run of full-scale readings");
        check(longest_saturated_run <= 64, $sformatf("%0d full-scale readings in a row", longest_saturated_run));
        check(!dut.moved_up && !dut.moved_down, "band-edge move");
        check(false_locks == 0, "lock high with the phase 4 steps or more away");
        end_case($sformatf("residual %.0f MHz, first div64 rise %+.0f ps from the aligned one, %0d realignments, longest full-scale run %0d, lock at %.2f us",
                           residual_hz * 1.0e-6, restart_latency_ps - 400.0, realignments, longest_saturated_run,
                           since_release(first_lock)));
    endtask

    // S3: the first trial code 72 MHz high; the divider phase at the first window is stepped until it reads exactly 64
    task automatic case_exact_64(input string name, input int seed);
        bit  found;
        bit  reached;
        bit  decided;
        bit  locked;
        int  shift;
        found = 1'b0;
        for (shift = 0; shift < 16 && !found; shift++) begin
            begin_case(name, seed);
            corner_tt();
            place(32, 72.0e6);
            launch(0.0);
            wait_state(BAND, 200, reached);
            model.kick(shift * 400.0);
            decided = 1'b0;
            for (int i = 0; i < 200 && !decided; i++) begin
                @(negedge clk_ref2);
                decided = (dut.band.phase == 2'd3);
            end
            #(T_REF2);
            found = (dut.band_repeats != 0);
            if (!found)
                rst_n = 1'b0;
        end
        check(found, "no divider phase gave exactly 64 in the first window");
        wait_lock(20.0, locked);
        check(locked, "no lock within 20 us");
        check(!cal_fail, "cal_fail raised");
        check(dut.band_code < 6'd32, "bit 5 kept");
        check(code_error_hz() < 3.0 * model.fine_lsb && code_error_hz() > -3.0 * model.fine_lsb, "code off 5 GHz");
        end_case($sformatf("trial 32 at +72 MHz read 64 with the divider %.1f ns later, repeated; band %0d, lock at %.2f us",
                           (shift - 1) * 0.4, dut.band_code, since_release(first_lock)));
    endtask

    // S5: reference lost for 200 ns in the band search
    task automatic case_dropout(input string name, input int seed);
        bit locked;
        begin_case(name, seed);
        corner_tt();
        model.drop_start  = $realtime + 4.0e6;
        model.drop_length = 200.0e3;
        launch(0.0);
        wait_lock(25.0, locked);
        check(model.drop_start > state_entry[BAND] && state_entry[BAND] > 0.0, "dropout not inside the band search");
        check(loss_cycles >= 0, "mon_ref_lost never rose");
        check(loss_cycles <= 16, $sformatf("mon_ref_lost after %0d div64 cycles", loss_cycles));
        check(band_starts >= 2, "band search not restarted");
        check(locked, "no lock within 20 us of the return");
        check(first_lock - (model.drop_start + model.drop_length) < 20.0e6, "lock later than 20 us after the return");
        check(!cal_fail, "cal_fail raised");
        check(false_locks == 0, "lock high with the phase 4 steps or more away");
        end_case($sformatf("flag after %0d div64 cycles, %0d band searches, lock at %.2f us", loss_cycles, band_starts,
                           since_release(first_lock)));
    endtask

    // T2: restart with the DCO 3 MHz fast and the first div64 edge 30 ps before the aligned rise
    task automatic case_restart_edge(input string name, input int seed);
        bit          reached;
        bit          locked;
        int          code;
        int          fine_at_restart;
        int          highest;
        int          readings;
        bit          first_right;
        real         frequency;
        real         early;
        begin_case(name, seed);
        corner_tt();
        code = centre_code();
        place(code, 3.0e6);
        frequency          = model.code_frequency(6'(code), 8'd128);
        // release one T_s and the latency after restart's rise, first div64 rise 30 ps before the
        // clk_ref2 rise that follows restart's fall
        model.restart_latency = 0.5 * T_REF2 - 30.0 - model.restart_cycles * 1.0e12 / frequency;
        launch(0.0);
        configure(16'h0002, code);
        reached = 1'b0;
        for (int i = 0; i < 200 && !reached; i++) begin
            @(negedge clk_ref2);
            reached = div_restart;
        end
        check(reached, "no restart");
        // the aligned clk_ref2 rise follows this fall, restart's
        @(posedge clk_ref2);
        #(1.0);
        early = $realtime - 1.0 - model.last_div64_rise;
        check(early > 25.0 && early < 35.0, $sformatf("first div64 rise %.1f ps before the aligned rise", early));
        fine_at_restart = fine;
        highest         = fine;
        readings        = 0;
        first_right     = 1'b0;
        for (int i = 0; i < 20; i++) begin
            @(negedge clk_ref2);
            if (dut.valid && dut.state == ACQUIRE) begin
                if (readings == 0)
                    first_right = !dut.saturated && dut.error_x8 > 0;
                readings++;
            end
            if (fine > highest)
                highest = fine;
        end
        check(held_rises == 1, $sformatf("%0d clk_ref2 rises with the PFD held", held_rises));
        check(first_right, "first reading after the restart is not a short lead");
        check(highest <= fine_at_restart + 1, $sformatf("fine pushed the wrong way to %0d from %0d", highest, fine_at_restart));
        wait_lock(20.0, locked);
        check(locked, "no lock within 20 us");
        check(false_locks == 0, "lock high with the phase 4 steps or more away");
        end_case($sformatf("DCO +3 MHz, first div64 rise %.1f ps early, %0d held reading discarded, first reading right %0b, fine %0d to at most %0d, lock at %.2f us",
                           early, held_rises, first_right, fine_at_restart, highest, since_release(first_lock)));
    endtask

    // T2, the reference lost while restart is high. The divider releases on its own, so div64 runs on
    // and the monitor flags the loss.
    task automatic case_restart_ref_loss(input string name, input int seed);
        bit  locked;
        int  code;
        int  edges;
        real back;
        begin_case(name, seed);
        corner_tt();
        start_centred(0.3 * model.fine_lsb, code);
        configure(16'h0002, code);
        @(posedge div_restart);
        model.drop_start  = $realtime + 100.0;
        model.drop_length = 2.0e6;
        back  = model.drop_start + model.drop_length;
        edges = 0;
        while ($realtime < back) begin
            @(posedge div64 or posedge clk_ref2);
            if (div64 && $realtime < back)
                edges++;
        end
        check(edges > 100, $sformatf("%0d div64 rises in the 2 us loss", edges));
        check(loss_cycles >= 0 && loss_cycles <= 16, $sformatf("mon_ref_lost after %0d div64 cycles", loss_cycles));
        wait_lock(20.0, locked);
        check(locked, "no lock within 20 us of the return");
        check(!cal_fail, "cal_fail raised");
        check(false_locks == 0, "lock high with the phase 4 steps or more away");
        end_case($sformatf("%0d div64 rises in the loss, flag after %0d div64 cycles, lock %.2f us after the return", edges,
                           loss_cycles, microseconds(first_lock - back)));
    endtask

    // T5: reference lost for 10 us after lock, lock checked at every div64 edge after its return
    task automatic case_reference_loss(input string name, input int seed);
        bit   locked;
        logic [5:0] band;
        real  back;
        int   code;
        start_locked(name, seed, "loss", code);
        band = coarse;
        model.drop_start  = $realtime + 20.0;
        model.drop_length = 10.0e6;
        back = model.drop_start + model.drop_length;
        // the flag comes within 16 div64 cycles of the first missing rise, and lock falls with it
        #(18.0 * T_REF2);
        lock_forbidden = 1'b1;
        check(!lock, "lock high 18 T_s into the loss");
        #(back - $realtime + 64.0 * T_REF2);
        lock_forbidden = 1'b0;
        check(forbidden_locks == 0, $sformatf("lock high at %0d div64 edges after the return", forbidden_locks));
        check(loss_cycles >= 0 && loss_cycles <= 16, $sformatf("mon_ref_lost after %0d div64 cycles", loss_cycles));
        first_lock = -1.0;
        wait_lock(20.0, locked);
        check(locked, "no lock again within 20 us of the return");
        check(coarse == band, "band not kept");
        check(band_starts == 0, "band search run again");
        check(false_locks == 0, "lock high with the phase 4 steps or more away");
        end_case($sformatf("flag after %0d div64 cycles, lock again %.2f us after the return", loss_cycles,
                           microseconds(first_lock - back)));
    endtask

    // monitor reading with the DCO held off 5 GHz
    task automatic case_monitor(input string name, input int seed, input real offset);
        bit  updated;
        int  code;
        real measured;
        real error;
        logic [12:0] previous;
        begin_case(name, seed);
        corner_tt();
        start_centred(offset * F_OUT, code);
        configure(16'h0001, code);
        previous = mon_count;
        updated = 1'b0;
        for (int i = 0; i < 3 * 4096 && !updated; i++) begin
            #(T_REF2);
            updated = (mon_count != previous);
        end
        check(updated, "mon_count never published");
        measured = 4096.0 / $itor(mon_count) - 1.0;
        error    = (measured - offset) * 100.0;
        if (error < 0.0)
            error = -error;
        if (updated && error > monitor_error_pct)
            monitor_error_pct = error;
        monitor_cases++;
        check(error <= 0.1, $sformatf("reading %.4f %% against %.4f %%", measured * 100.0, offset * 100.0));
        check(mon_freq_ok == (offset < 0.001 && offset > -0.001), $sformatf("mon_freq_ok %0b", mon_freq_ok));
        check(!mon_ref_lost, "mon_ref_lost with the reference present");
        end_case($sformatf("mon_count %0d, reading %+.4f %% against %+.4f %%, mon_freq_ok %0b", mon_count,
                           measured * 100.0, offset * 100.0, mon_freq_ok));
    endtask

    // T1 with the loop open. Every decoded reading must lie within half a step of the true phase. With
    // the dither on, all four levels are used and the mean reading comes within 1/8 step of the phase,
    // where the bare bin midpoint can be half a step off. With it off, the level stays 0 and the reading
    // is the bin midpoint.
    task automatic case_dither(input string name, input int seed, input real phase_steps, input bit dither_on);
        int  code;
        int  readings;
        int  off;
        int  levels [0:3];
        real error;
        real worst;
        real truth;
        real sum;
        real midpoint;
        real mean_error;
        string mode;
        begin_case(name, seed);
        mode = dither_on ? "on" : "off";
        corner_tt();
        start_centred(0.0, code);
        configure(dither_on ? 16'h0001 : 16'h0009, code);
        #(80.0 * T_REF2);
        model.kick(phase_steps * model.tdc_step - model.phase_error_ps);
        #(4.0 * T_REF2);
        readings = 0;
        off      = 0;
        worst    = 0.0;
        sum      = 0.0;
        for (int i = 0; i < 4; i++)
            levels[i] = 0;
        for (int i = 0; i < 256; i++) begin
            @(negedge clk_ref2);
            levels[dither]++;
            if (dut.valid) begin
                truth = model.phase_error_ps / model.tdc_step;
                error = $itor(dut.error_x8) / 8.0 - truth;
                sum  += error;
                if (error < 0.0)
                    error = -error;
                if (error > worst)
                    worst = error;
                if (error > 0.5 + 1.0e-6)
                    off++;
                readings++;
            end
        end
        mean_error = readings > 0 ? sum / readings : 0.0;
        check(readings > 200, "too few readings");
        check(off == 0, $sformatf("%0d of %0d readings more than half a step off, worst %.3f", off, readings, worst));
        if (dither_on) begin
            for (int i = 0; i < 4; i++)
                check(levels[i] > 32 && levels[i] < 96, $sformatf("dither level %0d used %0d times in 256", i, levels[i]));
            check(mean_error < 0.125 && mean_error > -0.125, $sformatf("mean reading %.3f steps off the phase", mean_error));
        end else begin
            check(levels[0] == 256, "dither level not 0 with the dither off");
            midpoint = (phase_steps > 0.0 ? 1.0 : -1.0) * ($ceil(phase_steps > 0.0 ? phase_steps : -phase_steps) - 0.5);
            check(mean_error + phase_steps - midpoint < 0.01 && midpoint - phase_steps - mean_error < 0.01,
                  $sformatf("mean reading %.3f steps off the phase, the bin midpoint %.3f", mean_error, midpoint - phase_steps));
        end
        end_case($sformatf("phase %.2f steps, dither %s, %0d readings, worst %.3f and mean %+.3f steps off, levels %0d %0d %0d %0d",
                           phase_steps, mode, readings, worst, mean_error,
                           levels[0], levels[1], levels[2], levels[3]));
    endtask

    // tracking with the lock frequency a fraction above fine 128: the mean code over 256 updates
    // meets it, and with the sigma-delta the running sum of code less filter value stays within
    // one LSB (the code error is a first difference, so its spectrum is high-passed)
    task automatic case_sigma_delta(input string name, input int seed, input int corner, input real fraction,
                                    input bit shaped);
        bit  locked;
        bit  updating;
        int  code;
        int  updates;
        int  changed;
        real value;
        real codes;
        real running;
        real widest;
        real mean;
        string mode;
        begin_case(name, seed);
        set_corner(corner);
        mode = shaped ? "on" : "off";
        start_centred(-fraction * model.fine_lsb, code);
        #(3.0 * T_REF2);
        write_register(COARSE_PRESET, 16'(code));
        write_register(CONTROL, shaped ? 16'h0010 : 16'h0010 | SD_OFF);
        wait_lock(5.0, locked);
        check(locked, "no lock within 5 us");
        hold_lock(256);
        updates = 0;
        changed = 0;
        codes   = 0.0;
        running = 0.0;
        widest  = 0.0;
        for (int i = 0; i < 256; i++) begin
            // the value the next fall rounds, steady from the rise before it
            @(posedge clk_ref2);
            updating = dut.filter.run && dut.filter.valid_out && !dut.filter.hold && !dut.filter.load;
            value    = ($itor(dut.filter.integral_next - dut.filter.term_p) - 2.0 ** 18) / 2.0 ** 19;
            @(negedge clk_ref2);
            #(1.0);
            codes += $itor(fine);
            if (updating) begin
                updates++;
                running += $itor(fine) - value;
                if ($rtoi($floor(value + 0.5)) != fine)
                    changed++;
                if (running > widest)
                    widest = running;
                if (-running > widest)
                    widest = -running;
            end
        end
        mean = codes / 256.0 - 128.0;
        check(lock, "lock lost while the code was watched");
        check(updates == 256, $sformatf("filter updated %0d times in 256", updates));
        check(mean - fraction < 0.1 && fraction - mean < 0.1, $sformatf("mean code 128 + %.3f for 128 + %.3f", mean, fraction));
        if (shaped) begin
            check(widest < 1.0, $sformatf("running sum of the code error reached %.3f LSB", widest));
            check(changed > 0, "every code equals the rounded filter value");
        end
        check(false_locks == 0, "lock high with the phase 4 steps or more away");
        end_case($sformatf("%s, sigma-delta %s, mean code 128 + %.3f for 128 + %.3f, running code error within %.3f LSB, %0d of %0d codes off the rounded value",
                           corner_name(corner), mode, mean, fraction, widest, changed, updates));
    endtask

    // register writes and reads during a run
    task automatic case_registers(input string name, input int seed);
        bit          locked;
        bit          reached;
        logic [15:0] value;
        logic [5:0]  band;
        logic [7:0]  code_fine;
        logic [15:0] kept [0:4];
        logic [15:0] gain_read;
        int          expected;
        int          gain_nominal = 4260;   // G0 = 0.13, 15 fractional bits as GAIN
        int          bad_writes;
        int          flagged;
        int          starts;
        int          moves;
        begin_case(name, seed);
        corner_tt();
        launch(0.0);
        wait_lock(20.0, locked);
        check(locked, "no lock within 20 us");
        read_register(STATUS, value);
        check(value[3:0] == TRACK && value[4] && !value[5] && value[7], $sformatf("status %h after lock", value));
        read_register(GAIN, value);
        check(value == dut.trim_gain, "GAIN reads wrong");
        read_register(KP_IN_USE, value);
        check(value == dut.trim_kp, "KP_IN_USE reads wrong");

        // presets and defaults written while tracking take no effect on the loop
        band      = coarse;
        write_register(COARSE_PRESET, 16'd10);
        write_register(FINE_PRESET, 16'd20);
        write_register(KP_DEFAULT, 16'd3000);
        read_register(COARSE_PRESET, value);
        check(value == 16'd10, "COARSE_PRESET reads back wrong");
        read_register(FINE_PRESET, value);
        check(value == 16'd20, "FINE_PRESET reads back wrong");
        read_register(KP_DEFAULT, value);
        check(value == 16'd3000, "KP_DEFAULT reads back wrong");
        read_register(KP_IN_USE, value);
        check(value == dut.trim_kp, "trimmed Kp replaced by a default write");
        hold_lock(64);
        check(coarse == band, "coarse moved by a preset write");

        // dither off from the next fall
        write_control(16'h0008);
        @(negedge clk_ref2);
        #(1.0);
        check(dither == 2'd0, "dither not off");
        hold_lock(128);

        // sigma-delta off and on again, whatever +sd_off asked
        write_register(CONTROL, 16'h0008 | SD_OFF);
        read_register(CONTROL, value);
        check(value == (16'h0008 | SD_OFF), $sformatf("CONTROL reads %h with the sigma-delta off", value));
        @(negedge clk_ref2);
        @(negedge clk_ref2);
        #(1.0);
        check(!dut.filter.shaping && dut.filter.residue == '0, "sigma-delta not off");
        hold_lock(64);
        write_register(CONTROL, 16'h0008);
        read_register(CONTROL, value);
        check(value == 16'h0008, $sformatf("CONTROL reads %h with the sigma-delta on", value));
        @(negedge clk_ref2);
        #(1.0);
        check(dut.filter.shaping, "sigma-delta not on");
        hold_lock(64);
        write_control(16'h0008);

        // manual: codes from the presets, lock low
        write_control(16'h0009);
        #(3.0 * T_REF2);
        check(dut.state == MANUAL && coarse == 6'd10 && fine == 8'd20 && !lock, "manual codes not applied");

        // back to the loop: band search again and lock
        write_register(FINE_PRESET, 16'd128);
        write_control(16'h0000);
        first_lock = -1.0;
        wait_lock(20.0, locked);
        check(locked, "no lock after leaving manual");
        check(coarse == band, $sformatf("band %0d after leaving manual, %0d before", coarse, band));

        // recalibration
        recalibrate(16'h0020, "recalibrate did not start a band search", "no lock after recalibration");

        // writes to read-only and unused addresses change nothing and set the sticky flag
        for (int address = 0; address <= 4; address++) begin
            read_register(4'(address), value);
            kept[address] = value;
        end
        check(!kept[0][7], "write error set before any bad write");
        bad_writes = 0;
        flagged    = 0;
        starts     = band_starts;
        for (int address = 5; address <= 15; address++) begin
            write_register(4'(address), 16'hFFFF);
            bad_writes++;
            read_register(CONTROL, value);
            if (value[7])
                flagged++;
            check(value[7], $sformatf("write to 0x%h not flagged", 4'(address)));
            check((value & 16'hFF7F) == kept[0], $sformatf("CONTROL %h after a write to 0x%h, %h before", value, 4'(address), kept[0]));
            for (int other = 1; other <= 4; other++) begin
                read_register(4'(other), value);
                check(value == kept[other], $sformatf("register 0x%h reads %h after a write to 0x%h, %h before", 4'(other), value, 4'(address), kept[other]));
            end
            if (address >= 11) begin
                read_register(4'(address), value);
                check(value == 16'h0000, $sformatf("unused 0x%h reads %h", 4'(address), value));
            end

            // the flag holds over good writes until a 1 is written to CONTROL[7]
            if (address == 11) begin
                write_register(FINE_PRESET, kept[2]);
                write_register(CONTROL, kept[0]);
                read_register(CONTROL, value);
                check(value[7], "write error cleared by a good write");
            end
            write_register(CONTROL, kept[0] | 16'h0080);
            read_register(CONTROL, value);
            check(value == kept[0], $sformatf("CONTROL reads %h after the clear, %h before", value, kept[0]));
        end
        check(dut.state == TRACK && lock && band_starts == starts, "loop disturbed by writes to read-only or unused addresses");

        // gains above their range read back and act clamped; trim scales the clamped defaults by G0/G
        write_defaults(16'hFFFF, 16'hFFFF, 16'd4096, 16'd1311);
        read_register(CONTROL, value);
        check(!value[7], "a clamped gain flagged as a write error");
        write_control(16'h0020);
        wait_state(ACQUIRE, 2000, reached);
        check(reached, "no acquisition after recalibration with the gains clamped high");
        check_gains_in_use(16'd4096, 16'd1311, "in acquisition");
        first_lock = -1.0;
        wait_lock(20.0, locked);
        check(locked, "no lock with the gains clamped high");
        read_register(STATUS, value);
        check(value[7] && !value[6], $sformatf("status %h, trimmed gains expected", value));
        read_register(GAIN, gain_read);
        read_register(KP_IN_USE, value);
        expected = (4096 * gain_nominal) / gain_read;
        check(value == 16'(expected) && dut.filter.kp_held == value, $sformatf("trimmed Kp %0d for the clamped default, %0d expected", value, expected));
        read_register(KI_IN_USE, value);
        expected = (1311 * gain_nominal) / gain_read;
        check(value == 16'(expected) && dut.filter.ki_held == value, $sformatf("trimmed Ki %0d for the clamped default, %0d expected", value, expected));
        hold_lock(64);

        // gains below their range, in use untrimmed
        write_defaults(16'd1, 16'd0, 16'd2048, 16'd328);
        recalibrate(16'h0024, "recalibrate did not start a band search with the gains clamped low",
                    "no lock with the gains clamped low");
        check_gains_in_use(16'd2048, 16'd328, "in use");
        hold_lock(64);

        // a gain written on the rising edge reaches the filter at the next fall, the update edge
        @(negedge clk_ref2);
        reg_addr  = KP_DEFAULT;
        reg_wdata = 16'd3000;
        reg_we    = 1'b1;
        @(posedge clk_ref2);
        #(1.0);
        check(dut.kp_default == 16'd3000 && dut.filter.kp_held == 16'd2048, "Kp reached the filter before the update edge");
        @(negedge clk_ref2);
        reg_we = 1'b0;
        #(1.0);
        check(dut.filter.kp_held == 16'd3000, "Kp not in the filter at the update edge");
        hold_lock(64);
        check(false_locks == 0, "lock high with the phase 4 steps or more away");
        end_case($sformatf("band %0d, relocked after manual, after recalibration and with the gains clamped high and low; %0d of %0d bad writes flagged",
                           coarse, flagged, bad_writes));
    endtask

    `include "logic_cases.svh"

    initial begin
        $timeformat(-6, 3, " us", 10);
        if ($test$plusargs("sd_off"))
            control_base = SD_OFF;
        run_cases();
        if (failed_cases.len() == 0)
            failed_cases = " none";
        $display("failed cases:%s", failed_cases);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        // a figure is printed only when its cases ran
        if (cal_fail_cases > 0)
            $display("calfail_flagged = %0d", calfail_missed == 0 ? 1 : 0);
        if (monitor_cases > 0)
            $display("monitor_error_pct = %.4f", monitor_error_pct);
        if (loss_cases > 0)
            $display("ref_loss_cycles = %0d", ref_loss_cycles);
        $finish;
    end

endmodule
