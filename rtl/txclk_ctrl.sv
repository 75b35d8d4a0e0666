// Control logic of the PLL: sequencer, band search, loop filter, trim, lock detection, registers and monitor.
`timescale 1ps / 1fs
module txclk_ctrl (
    input  logic        clk_ref2,
    input  logic        div32,
    input  logic        div64,
    input  logic        rst_n,
    input  logic [11:0] q,
    input  logic        lead,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [5:0]  coarse,
    output logic [7:0]  fine,
    output logic        en_bias,
    output logic        en_dco,
    output logic        en_div,
    output logic        en_tdc,
    output logic        en_buf,
    output logic        div_restart,
    output logic [1:0]  dither,
    output logic        lock,
    output logic        cal_fail,
    output logic [12:0] mon_count,
    output logic        mon_ref_lost,
    output logic        mon_freq_ok
);

    logic              rst_ref_n;
    logic              rst_cfg_n;
    logic [9:0]        div32_gray;
    logic [9:0]        div32_gray_seen;
    logic [9:0]        div32_count;
    logic [12:0]       ref_gray;
    logic              ref_lost;
    logic              dco_stopped;

    logic              manual;
    logic              skip_band;
    logic              skip_trim;
    logic              dither_off;
    logic              track_direct;
    logic              recalibrate;
    logic              sigma_delta_off;
    logic [5:0]        coarse_preset;
    logic [7:0]        fine_preset;
    logic [15:0]       kp_default;
    logic [15:0]       ki_default;
    logic [15:0]       kp;
    logic [15:0]       ki;

    logic signed [7:0] reading;
    logic              reading_saturated;
    logic              reading_valid;
    logic              rail_low;
    logic              rail_high;
    logic signed [7:0] error_x8;
    logic              saturated;
    logic              valid;

    logic [3:0]        state;
    logic              run;
    logic              gear;
    logic              integrate;
    logic              hold;
    logic              load;
    logic [7:0]        load_value;
    logic              band_start;
    logic              band_abort;
    logic              trim_start;
    logic              trim_abort;
    logic              lock_enable;
    logic              gains_trimmed;
    logic              trim_timeout_fail;
    logic [1:0]        fail_cause;
    logic              moved_up;
    logic              moved_down;
    logic              ref_ack;

    logic [5:0]        band_code;
    logic              band_done;
    logic              band_failed;
    logic [1:0]        band_cause;
    logic [3:0]        band_repeats;

    logic signed [4:0] trim_offset;
    logic              trim_done;
    logic              trim_timed_out;
    logic              trim_failed;
    logic [15:0]       trim_gain;
    logic [15:0]       trim_kp;
    logic [15:0]       trim_ki;
    logic [3:0]        trim_step;

    logic              lock_ref;
    logic              loss;
    logic              lock_seen;

    // RESETS AND CROSSINGS
    reset_sync #(.FALLING(1'b1)) reset_release (
        .clock      (clk_ref2),
        .rst_n      (rst_n),
        .rst_sync_n (rst_ref_n)
    );

    reset_sync reset_release_cfg (
        .clock      (clk_ref2),
        .rst_n      (rst_n),
        .rst_sync_n (rst_cfg_n)
    );

    gray_counter #(.WIDTH(10)) div32_edges (
        .clock (div32),
        .rst_n (rst_n),
        .gray  (div32_gray)
    );

    synchronizer #(.WIDTH(10), .FALLING(1'b1)) div32_sync (
        .clock (clk_ref2),
        .rst_n (rst_ref_n),
        .in    (div32_gray),
        .out   (div32_gray_seen)
    );

    gray_to_binary #(.WIDTH(10)) div32_decode (
        .gray   (div32_gray_seen),
        .binary (div32_count)
    );

    gray_counter #(.WIDTH(13)) ref_edges (
        .clock (clk_ref2),
        .rst_n (rst_n),
        .gray  (ref_gray)
    );

    synchronizer #(.WIDTH(1), .FALLING(1'b1)) ref_lost_sync (
        .clock (clk_ref2),
        .rst_n (rst_ref_n),
        .in    (mon_ref_lost),
        .out   (ref_lost)
    );

    dco_watch watch (
        .clk_ref2 (clk_ref2),
        .rst_n    (rst_ref_n),
        .enable   (en_div),
        .count    (div32_count),
        .stopped  (dco_stopped)
    );

    // REGISTERS
    registers registers (
        .clk_cfg         (clk_ref2),
        .rst_n           (rst_cfg_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_we          (reg_we),
        .reg_rdata       (reg_rdata),
        .manual          (manual),
        .skip_band       (skip_band),
        .skip_trim       (skip_trim),
        .dither_off      (dither_off),
        .track_direct    (track_direct),
        .recalibrate     (recalibrate),
        .sigma_delta_off (sigma_delta_off),
        .coarse_preset   (coarse_preset),
        .fine_preset     (fine_preset),
        .kp_default      (kp_default),
        .ki_default      (ki_default),
        .kp              (kp),
        .ki              (ki),
        .gain            (trim_gain),
        .state           (state),
        .lock            (lock_ref),
        .cal_fail        (cal_fail),
        .trim_fail       (trim_failed || trim_timeout_fail),
        .trim_done       (gains_trimmed),
        .ref_lost        (ref_lost),
        .dco_stopped     (dco_stopped),
        .fail_cause      (fail_cause),
        .band_moved_up   (moved_up),
        .band_moved_down (moved_down),
        .coarse          (coarse),
        .fine            (fine),
        .error_x8        (error_x8),
        .trim_step       (trim_step),
        .band_repeats    (band_repeats)
    );

    assign kp = gains_trimmed ? trim_kp : kp_default;
    assign ki = gains_trimmed ? trim_ki : ki_default;

    // LOOP
    dither_sequence dither_source (
        .clk_ref2 (clk_ref2),
        .rst_n    (rst_ref_n),
        .enable   (!dither_off),
        .dither   (dither)
    );

    tdc_decode decode (
        .clk_ref2  (clk_ref2),
        .rst_n     (rst_ref_n),
        .q         (q),
        .lead      (lead),
        .dither    (dither),
        .hold      (div_restart),
        .enable    (en_tdc),
        .error_x8  (reading),
        .saturated (reading_saturated),
        .valid     (reading_valid)
    );

    loop_filter filter (
        .clk_ref2      (clk_ref2),
        .rst_n         (rst_ref_n),
        .error_x8      (reading),
        .saturated     (reading_saturated),
        .valid         (reading_valid),
        .kp            (kp),
        .ki            (ki),
        .gear          (gear),
        .run           (run),
        .integrate     (integrate),
        .hold          (hold),
        .offset        (trim_offset),
        .load          (load),
        .load_value    (load_value),
        .sigma_delta   (!sigma_delta_off),
        .fine          (fine),
        .rail_low      (rail_low),
        .rail_high     (rail_high),
        .error_out     (error_x8),
        .saturated_out (saturated),
        .valid_out     (valid)
    );

    // CALIBRATION
    band_search band (
        .clk_ref2 (clk_ref2),
        .rst_n    (rst_ref_n),
        .start    (band_start),
        .abort    (band_abort),
        .count    (div32_count),
        .code     (band_code),
        .busy     (),
        .done     (band_done),
        .failed   (band_failed),
        .cause    (band_cause),
        .repeats  (band_repeats)
    );

    trim trim (
        .clk_ref2   (clk_ref2),
        .rst_n      (rst_ref_n),
        .start      (trim_start),
        .abort      (trim_abort),
        .error_x8   (reading),
        .valid      (reading_valid),
        .dither_on  (!dither_off),
        .kp_default (kp_default),
        .ki_default (ki_default),
        .busy       (),
        .offset     (trim_offset),
        .done       (trim_done),
        .timed_out  (trim_timed_out),
        .failed     (trim_failed),
        .gain       (trim_gain),
        .kp         (trim_kp),
        .ki         (trim_ki),
        .step       (trim_step)
    );

    lock_detect lock_detector (
        .clk_ref2  (clk_ref2),
        .rst_n     (rst_ref_n),
        .enable    (lock_enable),
        .clear     (ref_lost),
        .error_x8  (error_x8),
        .saturated (saturated),
        .valid     (valid),
        .lock      (lock_ref),
        .loss      (loss)
    );

    sequencer sequencer (
        .clk_ref2          (clk_ref2),
        .rst_n             (rst_ref_n),
        .manual            (manual),
        .skip_band         (skip_band),
        .skip_trim         (skip_trim),
        .track_direct      (track_direct),
        .recalibrate       (recalibrate),
        .coarse_preset     (coarse_preset),
        .fine_preset       (fine_preset),
        .error_x8          (error_x8),
        .saturated         (saturated),
        .valid             (valid),
        .rail_low          (rail_low),
        .rail_high         (rail_high),
        .band_code         (band_code),
        .band_done         (band_done),
        .band_failed       (band_failed),
        .band_cause        (band_cause),
        .trim_done         (trim_done),
        .trim_timed_out    (trim_timed_out),
        .lock              (lock_ref),
        .loss              (loss),
        .ref_lost          (ref_lost),
        .dco_stopped       (dco_stopped),
        .state             (state),
        .en_bias           (en_bias),
        .en_dco            (en_dco),
        .en_div            (en_div),
        .en_tdc            (en_tdc),
        .en_buf            (en_buf),
        .div_restart       (div_restart),
        .coarse            (coarse),
        .run               (run),
        .gear              (gear),
        .integrate         (integrate),
        .hold              (hold),
        .load              (load),
        .load_value        (load_value),
        .band_start        (band_start),
        .band_abort        (band_abort),
        .trim_start        (trim_start),
        .trim_abort        (trim_abort),
        .lock_enable       (lock_enable),
        .gains_trimmed     (gains_trimmed),
        .trim_timeout_fail (trim_timeout_fail),
        .cal_fail          (cal_fail),
        .fail_cause        (fail_cause),
        .moved_up          (moved_up),
        .moved_down        (moved_down),
        .ref_ack           (ref_ack)
    );

    // MONITOR
    monitor monitor (
        .div64        (div64),
        .rst_n        (rst_n),
        .ref_gray     (ref_gray),
        .ref_lock     (lock_ref),
        .ref_ack      (ref_ack),
        .mon_count    (mon_count),
        .mon_ref_lost (mon_ref_lost),
        .mon_freq_ok  (mon_freq_ok),
        .lock_seen    (lock_seen)
    );

    // lock never shows while the reference is lost or before the div64 copy agrees
    assign lock = lock_ref && lock_seen && !mon_ref_lost;

endmodule
