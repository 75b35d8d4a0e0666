// Start-up and calibration sequencer: enables, divider restarts, band search, acquisition, trim and tracking.
`timescale 1ps / 1fs
module sequencer (
    input  logic              clk_ref2,
    input  logic              rst_n,
    // registers
    input  logic              manual,
    input  logic              skip_band,
    input  logic              skip_trim,
    input  logic              track_direct,
    input  logic              recalibrate,
    input  logic [5:0]        coarse_preset,
    input  logic [7:0]        fine_preset,
    // loop
    input  logic signed [7:0] error_x8,
    input  logic              saturated,
    input  logic              valid,
    input  logic              rail_low,
    input  logic              rail_high,
    // band search
    input  logic [5:0]        band_code,
    input  logic              band_done,
    input  logic              band_failed,
    input  logic [1:0]        band_cause,
    // trim
    input  logic              trim_done,
    input  logic              trim_timed_out,
    // lock and watches
    input  logic              lock,
    input  logic              loss,
    input  logic              ref_lost,
    input  logic              dco_stopped,
    // outputs
    output logic [3:0]        state,
    output logic              en_bias,
    output logic              en_dco,
    output logic              en_div,
    output logic              en_tdc,
    output logic              en_buf,
    output logic              div_restart,
    output logic [5:0]        coarse,
    output logic              run,
    output logic              gear,
    output logic              integrate,
    output logic              hold,
    output logic              load,
    output logic [7:0]        load_value,
    output logic              band_start,
    output logic              band_abort,
    output logic              trim_start,
    output logic              trim_abort,
    output logic              lock_enable,
    output logic              gains_trimmed,
    output logic              trim_timeout_fail,
    output logic              cal_fail,
    output logic [1:0]        fail_cause,
    output logic              moved_up,
    output logic              moved_down,
    output logic              ref_ack
);

    localparam logic [3:0] BIAS     = 4'd0;
    localparam logic [3:0] START    = 4'd1;
    localparam logic [3:0] RESTART  = 4'd2;
    localparam logic [3:0] BAND     = 4'd3;
    localparam logic [3:0] ACQUIRE  = 4'd4;
    localparam logic [3:0] TRIM     = 4'd5;
    localparam logic [3:0] TRACK    = 4'd6;
    localparam logic [3:0] REF_LOST = 4'd7;
    localparam logic [3:0] MANUAL   = 4'd8;
    localparam logic [3:0] FAIL     = 4'd9;

    localparam int BIAS_WAIT     = 32;   // bias start-up, 0.4 us
    localparam int START_WAIT    = 32;   // DCO amplitude and divider, 0.4 us
    localparam int SATURATED_RUN = 16;
    localparam int SATURATED_MAX = 64;
    localparam int SETTLED_RUN   = 8;
    localparam int RAIL_RUN      = 32;

    logic [3:0] after_restart;
    logic [5:0] timer;
    logic [6:0] saturated_run;
    logic [6:0] realign_after;            // saturated readings in a row that call for a realignment
    logic       in_range_seen;            // a reading in range since the last realignment
    logic       run_sign;                 // sign of the saturated run that called the realignment
    logic [4:0] offset_hold;              // readings left whose sign may come from the restart offset
    logic [3:0] settled_run;
    logic [5:0] rail_run;
    logic       trim_complete;
    logic       trim_timeouts;
    logic       locked_once;
    logic       near;
    logic       at_rail;
    logic       running;

    assign near    = (error_x8 >= -8'sd8) && (error_x8 <= 8'sd8);
    assign at_rail = rail_low || rail_high;
    assign running = (state == RESTART) || (state == BAND) || (state == ACQUIRE) ||
                     (state == TRIM) || (state == TRACK);

    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            state             <= BIAS;
            after_restart     <= BAND;
            timer             <= '0;
            en_bias           <= 1'b0;
            en_dco            <= 1'b0;
            en_div            <= 1'b0;
            en_tdc            <= 1'b0;
            en_buf            <= 1'b0;
            div_restart       <= 1'b0;
            coarse            <= 6'd32;
            run               <= 1'b0;
            gear              <= 1'b0;
            hold              <= 1'b0;
            load              <= 1'b0;
            load_value        <= 8'd128;
            band_start        <= 1'b0;
            band_abort        <= 1'b0;
            trim_start        <= 1'b0;
            trim_abort        <= 1'b0;
            lock_enable       <= 1'b0;
            gains_trimmed     <= 1'b0;
            trim_timeout_fail <= 1'b0;
            cal_fail          <= 1'b0;
            fail_cause        <= 2'd0;
            moved_up          <= 1'b0;
            moved_down        <= 1'b0;
            saturated_run     <= '0;
            realign_after     <= 7'(SATURATED_RUN);
            in_range_seen     <= 1'b0;
            run_sign          <= 1'b0;
            offset_hold       <= '0;
            integrate         <= 1'b1;
            settled_run       <= '0;
            rail_run          <= '0;
            trim_complete     <= 1'b0;
            trim_timeouts     <= 1'b0;
            locked_once       <= 1'b0;
            ref_ack           <= 1'b0;
        end else begin
            div_restart <= 1'b0;
            load        <= 1'b0;
            band_start  <= 1'b0;
            band_abort  <= 1'b0;
            trim_start  <= 1'b0;
            trim_abort  <= 1'b0;

            // the handshake is given only once lock is low
            ref_ack <= ref_lost && !lock;

            if (lock)
                locked_once <= 1'b1;

            if (manual && state != MANUAL) begin
                band_abort  <= 1'b1;
                trim_abort  <= 1'b1;
                run         <= 1'b0;
                hold        <= 1'b0;
                lock_enable <= 1'b0;
                state       <= MANUAL;
            end else if (recalibrate && state != BIAS && state != START) begin
                band_abort        <= 1'b1;
                trim_abort        <= 1'b1;
                cal_fail          <= 1'b0;
                fail_cause        <= 2'd0;
                moved_up          <= 1'b0;
                moved_down        <= 1'b0;
                locked_once       <= 1'b0;
                trim_complete     <= 1'b0;
                trim_timeouts     <= 1'b0;
                trim_timeout_fail <= 1'b0;
                gains_trimmed     <= 1'b0;
                run               <= 1'b0;
                hold              <= 1'b0;
                lock_enable       <= 1'b0;
                load              <= 1'b1;
                load_value        <= fine_preset;
                div_restart       <= 1'b1;
                after_restart     <= skip_band ? ACQUIRE : BAND;
                coarse            <= skip_band ? coarse_preset : coarse;
                state             <= RESTART;
            end else if (ref_lost && running) begin
                band_abort  <= 1'b1;
                trim_abort  <= 1'b1;
                run         <= 1'b0;
                hold        <= 1'b0;
                lock_enable <= 1'b0;
                state       <= REF_LOST;
            end else if (dco_stopped && (state == ACQUIRE || state == TRIM || state == TRACK)) begin
                trim_abort  <= 1'b1;
                run         <= 1'b0;
                hold        <= 1'b0;
                lock_enable <= 1'b0;
                cal_fail    <= 1'b1;
                fail_cause  <= 2'd1;
                state       <= FAIL;
            end else begin
                case (state)
                    BIAS: begin
                        en_bias <= 1'b1;
                        timer   <= timer + 1'b1;
                        if (track_direct) begin
                            // tracking at once from the presets with the default gains
                            en_dco        <= 1'b1;
                            en_div        <= 1'b1;
                            en_tdc        <= 1'b1;
                            en_buf        <= 1'b1;
                            coarse        <= coarse_preset;
                            load          <= 1'b1;
                            load_value    <= fine_preset;
                            trim_complete <= 1'b1;
                            run           <= 1'b1;
                            lock_enable   <= 1'b1;
                            state         <= TRACK;
                        end else if (timer == 6'(BIAS_WAIT - 1)) begin
                            timer <= '0;
                            state <= START;
                        end
                    end

                    START: begin
                        en_dco     <= 1'b1;
                        en_div     <= 1'b1;
                        en_tdc     <= 1'b1;
                        en_buf     <= 1'b1;
                        coarse     <= skip_band ? coarse_preset : 6'd32;
                        load       <= 1'b1;
                        load_value <= fine_preset;
                        timer      <= timer + 1'b1;
                        if (timer == 6'(START_WAIT - 1)) begin
                            timer <= '0;
                            if (dco_stopped) begin
                                cal_fail   <= 1'b1;
                                fail_cause <= 2'd1;
                                state      <= FAIL;
                            end else begin
                                div_restart   <= 1'b1;
                                after_restart <= skip_band ? ACQUIRE : BAND;
                                state         <= RESTART;
                            end
                        end
                    end

                    // div_restart is high for exactly this update; the reading taken under it is dropped
                    // the rail count runs on through a realignment, which comes every 16 saturated updates
                    RESTART: begin
                        saturated_run <= '0;
                        settled_run   <= '0;
                        if (load) begin
                            rail_run      <= '0;
                            realign_after <= 7'(SATURATED_RUN);
                            in_range_seen <= 1'b0;
                            offset_hold   <= '0;
                            integrate     <= 1'b1;
                        end
                        state         <= after_restart;
                        case (after_restart)
                            BAND: begin
                                band_start <= 1'b1;
                            end
                            ACQUIRE: begin
                                run  <= 1'b1;
                                gear <= 1'b1;
                            end
                            default: ;
                        endcase
                    end

                    BAND: begin
                        coarse     <= band_code;
                        load       <= 1'b1;
                        load_value <= fine_preset;
                        if (band_failed) begin
                            cal_fail   <= 1'b1;
                            fail_cause <= band_cause;
                            state      <= FAIL;
                        end else if (band_done) begin
                            div_restart   <= 1'b1;
                            after_restart <= ACQUIRE;
                            state         <= RESTART;
                        end
                    end

                    ACQUIRE, TRACK: begin
                        if (valid) begin
                            // runs of readings
                            saturated_run <= saturated ? saturated_run + 1'b1 : '0;
                            if (!saturated)
                                in_range_seen <= 1'b1;
                            // after a realignment div64 sits a fixed few hundred ps off, and readings of
                            // that sign say nothing of the frequency: the integrator waits for a reading
                            // in range or of the run's sign, at most 16 updates
                            if (offset_hold != 0) begin
                                if (!saturated || (error_x8 < 0) == run_sign) begin
                                    offset_hold <= '0;
                                    integrate   <= 1'b1;
                                end else begin
                                    offset_hold <= offset_hold - 1'b1;
                                    integrate   <= (offset_hold == 5'd1);
                                end
                            end
                            settled_run   <= near ? settled_run + 1'b1 : '0;
                            rail_run      <= at_rail ? rail_run + 1'b1 : '0;
                        end

                        if (valid && at_rail && rail_run == 6'(RAIL_RUN - 1)) begin
                            // band edge: one coarse code toward the rail, fine re-centred
                            run         <= 1'b0;
                            lock_enable <= 1'b0;
                            if (rail_high ? (moved_up || coarse == 6'd63) : (moved_down || coarse == 6'd0)) begin
                                cal_fail   <= 1'b1;
                                fail_cause <= 2'd3;
                                state      <= FAIL;
                            end else begin
                                if (rail_high) begin
                                    coarse   <= coarse + 1'b1;
                                    moved_up <= 1'b1;
                                end else begin
                                    coarse     <= coarse - 1'b1;
                                    moved_down <= 1'b1;
                                end
                                load          <= 1'b1;
                                load_value    <= 8'd128;
                                div_restart   <= 1'b1;
                                after_restart <= ACQUIRE;
                                state         <= RESTART;
                            end
                        end else if (state == ACQUIRE) begin
                            // a restart leaves div64 a fixed few hundred ps off the aligned rise, which
                            // 16 updates may not pull in: after a realignment that saw no reading in
                            // range, the next one waits twice as long, up to 64 updates
                            if (valid && saturated && saturated_run == realign_after - 1'b1) begin
                                realign_after <= in_range_seen ? 7'(SATURATED_RUN) :
                                                 (realign_after == 7'(SATURATED_MAX)) ? realign_after : realign_after << 1;
                                in_range_seen <= 1'b0;
                                run_sign      <= (error_x8 < 0);
                                offset_hold   <= 5'd16;
                                integrate     <= 1'b0;
                                run           <= 1'b0;
                                div_restart   <= 1'b1;
                                after_restart <= ACQUIRE;
                                state         <= RESTART;
                            end else if (valid && near && settled_run == 4'(SETTLED_RUN - 1)) begin
                                gear        <= 1'b0;
                                integrate   <= 1'b1;
                                offset_hold <= '0;
                                if (trim_complete || skip_trim) begin
                                    lock_enable <= 1'b1;
                                    state       <= TRACK;
                                end else begin
                                    run        <= 1'b0;
                                    hold       <= 1'b1;
                                    trim_start <= 1'b1;
                                    state      <= TRIM;
                                end
                            end
                        end else if (loss) begin
                            // re-acquire with the band and integrator kept
                            lock_enable   <= 1'b0;
                            gear          <= 1'b1;
                            saturated_run <= '0;
                            settled_run   <= '0;
                            state         <= ACQUIRE;
                        end
                    end

                    TRIM: begin
                        if (trim_done) begin
                            hold          <= 1'b0;
                            run           <= 1'b1;
                            gains_trimmed <= 1'b1;
                            trim_complete <= 1'b1;
                            lock_enable   <= 1'b1;
                            state         <= TRACK;
                        end else if (trim_timed_out) begin
                            // a second time-out keeps the default gains
                            hold          <= 1'b0;
                            run           <= 1'b1;
                            gear          <= 1'b1;
                            trim_timeouts <= 1'b1;
                            if (trim_timeouts) begin
                                trim_complete     <= 1'b1;
                                trim_timeout_fail <= 1'b1;
                            end
                            saturated_run <= '0;
                            settled_run   <= '0;
                            state         <= ACQUIRE;
                        end
                    end

                    REF_LOST: begin
                        if (!ref_lost) begin
                            div_restart <= 1'b1;
                            state       <= RESTART;
                            if (locked_once) begin
                                after_restart <= ACQUIRE;
                            end else begin
                                // S5: no completed lock yet, so the band is not trusted
                                load          <= 1'b1;
                                load_value    <= fine_preset;
                                after_restart <= skip_band ? ACQUIRE : BAND;
                                coarse        <= skip_band ? coarse_preset : coarse;
                            end
                        end
                    end

                    MANUAL: begin
                        coarse     <= coarse_preset;
                        load       <= 1'b1;
                        load_value <= fine_preset;
                        en_bias    <= 1'b1;
                        en_dco     <= 1'b1;
                        en_div     <= 1'b1;
                        en_tdc     <= 1'b1;
                        en_buf     <= 1'b1;
                        if (!manual) begin
                            div_restart   <= 1'b1;
                            after_restart <= skip_band ? ACQUIRE : BAND;
                            state         <= RESTART;
                        end
                    end

                    FAIL: begin
                        run         <= 1'b0;
                        lock_enable <= 1'b0;
                    end

                    default: state <= BIAS;
                endcase
            end
        end
    end

endmodule
