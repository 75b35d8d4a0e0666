// Event model of the reference, DCO, divider and TDC around txclk_ctrl, with the behavioural model's equations.
`timescale 1ps / 1fs
module logic_model (
    output logic        clk_ref2,
    output logic        div32,
    output logic        div64,
    output logic [11:0] q,
    output logic        lead,
    input  logic [5:0]  coarse,
    input  logic [7:0]  fine,
    input  logic        en_dco,
    input  logic        en_div,
    input  logic        en_tdc,
    input  logic        div_restart,
    input  logic [1:0]  dither
);

    localparam real T_REF2  = 12800.0;      // ps
    localparam real F_OUT   = 5.0e9;

    // CORNER (set by the parameter sets)
    real f_all0;                            // Hz, every bit 0
    real coarse_step;                       // Hz
    real fine_lsb;                          // Hz
    real tdc_step;                          // ps
    int  carry_bit;                         // coarse bit whose carry is off, -1 for none
    real carry_extra;                       // Hz added to that bit's weight

    // CASE
    real    ref_ppm;                        // reference frequency offset
    real    jitter_ps;                      // rms, on each clk_ref2 rise
    real    drop_start;                     // ps, reference stopped from here
    real    drop_length;                    // ps, 0 for none
    real    restart_latency;                // ps the release follows restart's rise, beyond one T_s
    real    restart_cycles;                 // DCO cycles from the release to the first div64 rise
    real    bank_delay;                     // ps from a clk_ref2 fall to the new code in the DCO
    real    frequency_shift;                // Hz added to the table
    bit     dead;                           // divider free-running, deaf to the code
    real    dead_frequency;                 // Hz at the divider input when dead
    integer seed;

    // STATE
    real phase;                             // DCO cycles since the divider's last clear
    real phase_time;                        // ps
    real frequency;                         // Hz
    real next_rise;                         // ps, next clk_ref2 rise
    real next_fall;
    real rise_count;
    real ref_origin;                        // ps, first clk_ref2 rise without jitter
    event retime;                           // the bench changed the state
    real sample_time;                       // ps, pending code sample, -1 for none
    real pfd_time;                          // ps, pending div64 edge at the PFD, -1 for none
    bit  up;
    bit  down;
    real up_time;
    real down_time;
    bit  restart_seen;
    bit  preset;                            // divider chain held by restart
    real release_time;                      // ps, pending release of the chain, -1 for none
    bit  hold;
    bit  tdc_on;
    int  level;

    // TRUTH FOR THE BENCH
    real last_div64_rise;                   // ps, at the divider output
    real last_ref_rise;                     // ps
    real phase_error_ps;                    // clk_ref2 rise less the div64 rise nearest it, > 0 when div64 led
    real missing_rise;                      // ps, first clk_ref2 rise that did not come, -1 if none
    int  ref_rises;

    function automatic real code_frequency(input logic [5:0] c, input logic [7:0] f);
        real sum;
        sum = f_all0 + frequency_shift;
        for (int b = 0; b < 6; b++)
            if (c[b])
                sum += coarse_step * (2.0 ** b) + ((b == carry_bit) ? carry_extra : 0.0);
        for (int b = 0; b < 8; b++)
            if (f[b])
                sum += fine_lsb * (2.0 ** b);
        return sum;
    endfunction

    // loop gain per update in TDC steps per fine LSB
    function automatic real loop_gain();
        return fine_lsb * T_REF2 / (F_OUT * tdc_step);
    endfunction

    function automatic real dco_frequency();
        if (dead)
            return en_div ? dead_frequency : 0.0;
        if (!en_dco || !en_div)
            return 0.0;
        return code_frequency(coarse, fine);
    endfunction

    function automatic logic [11:0] thermometer(input real interval);
        int count;
        count = $rtoi($ceil(interval / tdc_step));
        if (count < 1)  count = 1;
        if (count > 12) count = 12;
        return 12'((1 << count) - 1);
    endfunction

    function automatic real gaussian();
        return $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    function automatic bit dropped(input real t);
        return drop_length > 0.0 && t >= drop_start && t < drop_start + drop_length;
    endfunction

    // phase brought up to now at the present frequency
    task automatic advance_phase(input real now);
        phase      = phase + frequency * (now - phase_time) * 1.0e-12;
        phase_time = now;
    endtask

    // next div32 or div64 toggle: every 16 DCO cycles
    function automatic real next_boundary();
        real target;
        if (frequency <= 0.0 || preset)
            return 1.0e30;
        if (phase < 0.0)
            target = 0.0;
        else
            target = ($floor(phase / 16.0 + 1.0e-9) + 1.0) * 16.0;
        return phase_time + (target - phase) / frequency * 1.0e12;
    endfunction

    task automatic set_defaults();
        carry_bit       = -1;
        carry_extra     = 0.0;
        ref_ppm         = 0.0;
        jitter_ps       = 0.0;
        drop_start      = 0.0;
        drop_length     = 0.0;
        restart_latency = 800.0;
        restart_cycles  = 30.0;
        bank_delay      = 100.0;
        frequency_shift = 0.0;
        dead            = 1'b0;
        dead_frequency  = 4.7e9;
    endtask

    // restart the model at time now, clk_ref2 low, first rise half a period later
    task automatic start(input real now, input real divider_phase);
        clk_ref2        = 1'b0;
        div32           = 1'b0;
        div64           = 1'b0;
        q               = 12'hFFF;
        lead            = 1'b0;
        phase           = divider_phase;
        phase_time      = now;
        frequency       = 0.0;
        rise_count      = 0.0;
        ref_origin      = now + 0.5 * T_REF2;
        next_rise       = ref_origin;
        next_fall       = next_rise + 0.5 * T_REF2 / (1.0 + ref_ppm * 1.0e-6);
        sample_time     = -1.0;
        pfd_time        = -1.0;
        up              = 1'b0;
        down            = 1'b0;
        restart_seen    = 1'b0;
        preset          = 1'b0;
        release_time    = -1.0;
        hold            = 1'b0;
        tdc_on          = 1'b0;
        last_div64_rise = -1.0e9;
        last_ref_rise   = -1.0e9;
        phase_error_ps  = 0.0;
        missing_rise    = -1.0;
        ref_rises       = 0;
        level           = 0;
        -> retime;
    endtask

    // the table or the shift changed: new frequency from now
    task automatic retune();
        advance_phase($realtime);
        frequency = dco_frequency();
        -> retime;
    endtask

    // phase step of the DCO, ps of div64 time (> 0 makes div64 early)
    task automatic kick(input real picoseconds);
        advance_phase($realtime);
        phase = phase + picoseconds * 1.0e-12 * frequency;
        -> retime;
    endtask

    // DIVIDER EDGE
    task automatic divider_toggle(input real now);
        int step;
        advance_phase(now);
        step  = $rtoi($floor(phase / 16.0 + 0.5));
        phase = step * 16.0;
        div32 = step[0];
        div64 = step[1];
        if (step[1:0] == 2'b10) begin
            last_div64_rise = now;
            if (tdc_on && !hold)
                pfd_time = now + level * tdc_step / 4.0;
        end
    endtask

    // PFD AND VERNIER
    // A rise on one PFD input ends the other input's pulse with a reading, or starts its own pulse.
    task automatic pfd_rise(input real now, inout bit own, inout real own_time, inout bit other,
                            input real other_time, input bit own_leads);
        if (other) begin
            q     = thermometer(now - other_time);
            other = 1'b0;
        end else if (!own) begin
            own      = 1'b1;
            own_time = now;
            lead     = own_leads;
        end
    endtask

    task automatic reference_rise(input real now);
        last_ref_rise = now;
        ref_rises++;
        // nearest div64 rise: the last one, or the one still to come
        if (now - last_div64_rise < 0.5 * T_REF2)
            phase_error_ps = now - last_div64_rise;
        else
            phase_error_ps = now - (last_div64_rise + T_REF2);
        q = 12'hFFF;
        if (tdc_on && !hold)
            pfd_rise(now, up, up_time, down, down_time, 1'b0);
    endtask

    task automatic pfd_divider_rise(input real now);
        if (tdc_on && !hold)
            pfd_rise(now, down, down_time, up, up_time, 1'b1);
    endtask

    // CODE, ENABLES AND RESTART FROM THE LOGIC
    task automatic sample_logic(input real now, input real fall);
        advance_phase(now);
        frequency = dco_frequency();
        level     = dither;
        tdc_on    = en_tdc;
        hold      = div_restart;
        if (hold || !tdc_on) begin
            up       = 1'b0;
            down     = 1'b0;
            q        = 12'hFFF;
            pfd_time = -1.0;
        end
        // restart's rise presets the chain (div64 low, no edges) and the divider releases it on its own a
        // fixed time later, so a reference lost while restart is high cannot stop div64. The first div64
        // rise comes restart_cycles DCO cycles after the release.
        if (div_restart && !restart_seen && !dead) begin
            preset       = 1'b1;
            div32        = 1'b0;
            div64        = 1'b0;
            release_time = fall + T_REF2 + restart_latency;
        end
        restart_seen = div_restart;
    endtask

    task automatic release_divider(input real now);
        preset     = 1'b0;
        phase      = 32.0 - restart_cycles;
        phase_time = now;
    endtask

    // EVENT LOOP
    real last_fall;
    initial begin
        real now;
        real toggle_at;
        real period;
        set_defaults();
        start(0.0, 0.0);
        last_fall = 0.0;
        forever begin
            toggle_at = next_boundary();
            now = next_rise;
            if (next_fall < now) now = next_fall;
            if (sample_time >= 0.0 && sample_time < now) now = sample_time;
            if (pfd_time >= 0.0 && pfd_time < now) now = pfd_time;
            if (release_time >= 0.0 && release_time < now) now = release_time;
            if (toggle_at < now) now = toggle_at;
            if (now > $realtime) begin
                fork
                    #(now - $realtime);
                    @(retime);
                join_any
                disable fork;
            end

            if ($realtime < now - 0.001) begin
                // state changed by the bench: schedule again
            end else if (now == next_rise) begin
                period    = T_REF2 / (1.0 + ref_ppm * 1.0e-6);
                rise_count += 1.0;
                if (dropped(now)) begin
                    if (missing_rise < 0.0)
                        missing_rise = now;
                end else begin
                    clk_ref2 = 1'b1;
                    reference_rise(now);
                end
                next_rise = ref_origin + rise_count * period + jitter_ps * gaussian();
                next_fall = now + 0.5 * period;
            end else if (now == next_fall) begin
                next_fall = 1.0e30;
                if (!dropped(now) && clk_ref2) begin
                    clk_ref2    = 1'b0;
                    last_fall   = now;
                    sample_time = now + bank_delay;
                end
            end else if (now == sample_time) begin
                sample_time = -1.0;
                sample_logic(now, last_fall);
            end else if (now == pfd_time) begin
                pfd_time = -1.0;
                pfd_divider_rise(now);
            end else if (now == release_time) begin
                release_time = -1.0;
                release_divider(now);
            end else begin
                divider_toggle(now);
            end
        end
    end

endmodule
