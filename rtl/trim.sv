// Loop-gain trim: fine steps of +-s with the filter held, G from the updates taken to travel 8 TDC steps.
`timescale 1ps / 1fs
module trim (
    input  logic              clk_ref2,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic signed [7:0] error_x8,       // reading of the update now being decoded
    input  logic              valid,
    input  logic              dither_on,      // thresholds sit 1/8 step inside +-4 with the dither
    input  logic [15:0]       kp_default,
    input  logic [15:0]       ki_default,
    output logic              busy,
    output logic signed [4:0] offset,         // fine step on the held integrator, for the register at this edge
    output logic              done,           // one update: kp, ki, gain, failed are new
    output logic              timed_out,      // one update: a ramp took 64 updates
    output logic              failed,         // G outside [0.03, 0.4], defaults kept
    output logic [15:0]       gain,           // measured G, 15 fractional bits
    output logic [15:0]       kp,
    output logic [15:0]       ki,
    output logic [3:0]        step
);

    localparam logic [15:0] GAIN_NOMINAL = 16'd4260;   // 0.13
    localparam logic [15:0] GAIN_LOW     = 16'd983;    // 0.03
    localparam logic [15:0] GAIN_HIGH    = 16'd13107;  // 0.4
    localparam int          IGNORED      = 3;          // readings still inside the turn after a step
    localparam int          TIMEOUT      = 64;         // a ramp's count N, so G down to 1/64 is measured
    localparam int          START_LIMIT  = 32;         // updates from a step to the first crossing
    localparam int          SHORTEST     = 12;         // mean N of a pair below which the step halves
    localparam int          CORRECTION   = 7;          // largest residue taken out, so that s + 7 fits the offset

    typedef enum logic [2:0] {IDLE, POSITION, RAMP, RECENTRE, DIVIDE} phase_t;

    phase_t            phase, phase_next;
    logic              rising, rising_next;          // the step in force is +s
    logic [6:0]        since_step, since_step_next;
    logic              counting, counting_next;
    logic [6:0]        updates, updates_next;
    logic [2:0]        ramps, ramps_next;
    logic [17:0]       reciprocal_sum, reciprocal_sum_next;   // sum of 2^16 / N
    logic [3:0]        step_next;
    logic [15:0]       previous, previous_next;      // 2^16 / N of the ramp before, in the other direction
    logic signed [4:0] offset_held;
    logic              timed_out_next;
    logic              measure, measure_next;         // the fourth ramp is summed: take G
    logic              divide_start;
    logic [15:0]       gain_next;
    logic [15:0]       kp_base;
    logic [15:0]       ki_base;

    logic [15:0]       reciprocal;
    logic [6:0]        updates_final;
    logic              crossed_start;
    logic              crossed_end;
    logic              past_turn;
    logic              residue_taken, residue_taken_next;    // at this step
    logic signed [4:0] correction, correction_next;          // LSB taken out of the held code
    logic              correcting, correcting_next;          // the update after a step: take the residue out
    logic [16:0]       pair_sum;
    logic [15:0]       pair_difference;
    logic              residue_positive;
    logic [20:0]       difference_scaled;                    // 2s |1/Nup - 1/Ndown|
    logic [16:0]       held_sum;                             // the pair that measured the residue
    logic [20:0]       held_difference;
    logic              held_positive;
    logic [3:0]        residue_size;
    logic signed [5:0] correction_sum;
    logic signed [4:0] correction_new;
    logic              pair;
    logic              pair_short;
    logic              halve;
    logic [3:0]        step_kept;
    logic [17:0]       scaled;
    logic [17:0]       measured;
    logic              divider_p_busy;
    logic              divider_i_busy;
    logic [15:0]       quotient_p;
    logic [15:0]       quotient_i;
    logic              overflow_p;
    logic              overflow_i;
    logic              gain_bad;
    logic              divided;

    // reciprocal table, 2^16 / N rounded
    logic [15:0] reciprocals [1:64];
    for (genvar n = 1; n <= 64; n++) begin : table_entry
        assign reciprocals[n] = 16'((65536 + n / 2) / n);
    end

    assign updates_final = updates + 1'b1;               // the reading that ends the ramp counts
    assign reciprocal    = reciprocals[updates_final];
    assign past_turn     = (since_step >= 7'(IGNORED));
    assign crossed_start = rising ? (error_x8 > -8'sd32) : (error_x8 < 8'sd32);
    assign crossed_end   = rising ? (error_x8 >= 8'sd32) : (error_x8 <= -8'sd32);

    // A held-code residue r makes N 8/(G(s+r)) up and 8/(G(s-r)) down, so a ramp is judged only with the
    // one before it. The first pair at a step takes r = s(1/Nup - 1/Ndown)/(1/Nup + 1/Ndown) out of the
    // held code and the count starts again, so the counted ramps run at equal speeds. The correction lands
    // one update after the step, inside the ignored readings, to keep the table off its timing path.
    assign pair             = (ramps != 3'd0);
    assign pair_sum         = 17'(previous) + 17'(reciprocal);
    assign pair_difference  = (previous > reciprocal) ? previous - reciprocal : reciprocal - previous;
    assign residue_positive = rising ? (reciprocal > previous) : (previous > reciprocal);
    assign pair_short       = pair_sum > 17'(2 * reciprocals[SHORTEST]);
    assign halve            = pair && pair_short && (step > 4'd2);
    assign step_kept        = halve ? step >> 1 : step;

    always_comb begin
        case (step)
            4'd2:    difference_scaled = 21'(pair_difference) << 2;
            4'd4:    difference_scaled = 21'(pair_difference) << 3;
            default: difference_scaled = 21'(pair_difference) << 4;
        endcase
    end

    // RESIDUE, ROUNDED
    always_comb begin
        residue_size = '0;
        for (int j = 1; j <= 8; j++)
            if (21'(2 * j - 1) * 21'(held_sum) < held_difference)
                residue_size = residue_size + 1'b1;
    end

    assign correction_sum = $signed({correction[4], correction}) +
                            (held_positive ? $signed({2'b00, residue_size}) : -$signed({2'b00, residue_size}));
    assign correction_new = (correction_sum > $signed(6'(CORRECTION)))  ? 5'(CORRECTION) :
                            (correction_sum < -$signed(6'(CORRECTION))) ? -5'(CORRECTION) : correction_sum[4:0];

    // G = travel mean(1/N) / s; the travel is 8 steps, 7.75 with the dither's threshold offsets
    always_comb begin
        case (step)
            4'd2:    scaled = reciprocal_sum >> 1;
            4'd4:    scaled = reciprocal_sum >> 2;
            default: scaled = reciprocal_sum >> 3;
        endcase
    end

    assign measured  = dither_on ? scaled - (scaled >> 5) : scaled;
    assign gain_next = (measured > 18'd65535) ? 16'hFFFF : measured[15:0];

    assign gain_bad = (gain < GAIN_LOW) || (gain > GAIN_HIGH);
    assign divided  = !measure && !divide_start && !divider_p_busy && !divider_i_busy;

    serial_divider #(.DIVIDEND_WIDTH(29), .DIVISOR_WIDTH(16), .QUOTIENT_WIDTH(16)) divider_p (
        .clk_ref2 (clk_ref2),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (29'(kp_base) * 29'(GAIN_NOMINAL)),
        .divisor  (gain),
        .busy     (divider_p_busy),
        .quotient (quotient_p),
        .overflow (overflow_p)
    );

    serial_divider #(.DIVIDEND_WIDTH(29), .DIVISOR_WIDTH(16), .QUOTIENT_WIDTH(16)) divider_i (
        .clk_ref2 (clk_ref2),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (29'(ki_base) * 29'(GAIN_NOMINAL)),
        .divisor  (gain),
        .busy     (divider_i_busy),
        .quotient (quotient_i),
        .overflow (overflow_i)
    );

    // NEXT STATE; offset goes straight to the fine register, so a step follows its reading by one update
    always_comb begin
        phase_next          = phase;
        rising_next         = rising;
        since_step_next     = since_step;
        counting_next       = counting;
        updates_next        = updates;
        ramps_next          = ramps;
        reciprocal_sum_next = reciprocal_sum;
        step_next           = step;
        previous_next       = previous;
        residue_taken_next  = residue_taken;
        correction_next     = correction;
        correcting_next     = 1'b0;
        offset              = offset_held;
        timed_out_next      = 1'b0;
        measure_next        = 1'b0;

        if (abort) begin
            phase_next = IDLE;
            offset     = '0;
        end else begin
            case (phase)
                IDLE: if (start) begin
                    step_next           = 4'd8;
                    rising_next         = 1'b0;
                    offset              = -5'sd8;
                    since_step_next     = '0;
                    counting_next       = 1'b0;
                    ramps_next          = '0;
                    reciprocal_sum_next = '0;
                    residue_taken_next  = 1'b0;
                    correction_next     = '0;
                    phase_next          = POSITION;
                end

                // down to -4 steps before the first ramp
                POSITION: if (valid) begin
                    since_step_next = since_step + 1'b1;
                    if (error_x8 <= -8'sd32) begin
                        rising_next     = 1'b1;
                        offset          = $signed({1'b0, step});
                        since_step_next = '0;
                        counting_next   = 1'b0;
                        phase_next      = RAMP;
                    end else if (since_step == 7'(TIMEOUT - 1)) begin
                        timed_out_next = 1'b1;
                        offset         = '0;
                        phase_next     = IDLE;
                    end
                end

                // N counts the updates between the crossings of -4 and +4 (or +4 and -4)
                RAMP: begin
                    if (correcting) begin
                        correction_next = correction_new;
                        offset          = (rising ? $signed({1'b0, step}) : -$signed({1'b0, step})) - correction_new;
                        if (correction_new != correction) begin
                            ramps_next          = '0;
                            reciprocal_sum_next = '0;
                        end
                    end

                    if (valid) begin
                        since_step_next = since_step + 1'b1;
                        if (counting)
                            updates_next = updates + 1'b1;
                        if (!counting && past_turn && crossed_start) begin
                            counting_next = 1'b1;
                            updates_next  = '0;
                        end
                        if (counting && crossed_end) begin
                            counting_next   = 1'b0;
                            rising_next     = !rising;
                            since_step_next = '0;
                            step_next       = step_kept;
                            offset          = (rising ? -$signed({1'b0, step_kept}) : $signed({1'b0, step_kept})) - correction;
                            if (pair && !residue_taken) begin
                                residue_taken_next = 1'b1;
                                correcting_next    = 1'b1;
                            end
                            if (halve) begin
                                residue_taken_next  = 1'b0;
                                ramps_next          = '0;
                                reciprocal_sum_next = '0;
                            end else begin
                                previous_next       = reciprocal;
                                reciprocal_sum_next = reciprocal_sum + 18'(reciprocal);
                                ramps_next          = ramps + 1'b1;
                                if (ramps == 3'd3) begin
                                    measure_next      = 1'b1;
                                    phase_next        = RECENTRE;
                                end
                            end
                        end else if (counting ? updates == 7'(TIMEOUT - 1) : since_step == 7'(START_LIMIT - 1)) begin
                            timed_out_next = 1'b1;
                            offset         = '0;
                            phase_next     = IDLE;
                        end
                    end
                end

                // back to zero phase while the gains are divided
                RECENTRE: if (valid) begin
                    since_step_next = since_step + 1'b1;
                    if ((past_turn && (rising ? error_x8 >= 0 : error_x8 <= 0)) || since_step == 7'(TIMEOUT - 1)) begin
                        offset     = '0;
                        phase_next = DIVIDE;
                    end
                end

                DIVIDE: if (divided)
                    phase_next = IDLE;

                default: phase_next = IDLE;
            endcase
        end
    end

    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            rising         <= 1'b0;
            since_step     <= '0;
            counting       <= 1'b0;
            updates        <= '0;
            ramps          <= '0;
            reciprocal_sum <= '0;
            step           <= 4'd8;
            previous       <= '0;
            residue_taken  <= 1'b0;
            correction     <= '0;
            correcting     <= 1'b0;
            held_sum       <= '0;
            held_difference <= '0;
            held_positive  <= 1'b0;
            offset_held    <= '0;
            timed_out      <= 1'b0;
            measure        <= 1'b0;
            divide_start   <= 1'b0;
            done           <= 1'b0;
            failed         <= 1'b0;
            gain           <= '0;
            kp             <= '0;
            ki             <= '0;
            kp_base        <= '0;
            ki_base        <= '0;
        end else begin
            phase          <= phase_next;
            rising         <= rising_next;
            since_step     <= since_step_next;
            counting       <= counting_next;
            updates        <= updates_next;
            ramps          <= ramps_next;
            reciprocal_sum <= reciprocal_sum_next;
            step           <= step_next;
            previous       <= previous_next;
            residue_taken  <= residue_taken_next;
            correction     <= correction_next;
            correcting     <= correcting_next;
            if (correcting_next) begin
                held_sum        <= pair_sum;
                held_difference <= difference_scaled;
                held_positive   <= residue_positive;
            end
            offset_held    <= offset;
            timed_out      <= timed_out_next;
            measure        <= measure_next;
            divide_start   <= measure;
            done           <= 1'b0;
            if (phase == IDLE && start) begin
                kp_base <= kp_default;
                ki_base <= ki_default;
            end
            if (measure)
                gain <= gain_next;
            if (phase == DIVIDE && divided && !abort) begin
                failed <= gain_bad;
                kp     <= gain_bad ? kp_base : overflow_p ? 16'hFFFF : quotient_p;
                ki     <= gain_bad ? ki_base : overflow_i ? 16'hFFFF : quotient_i;
                done   <= 1'b1;
            end
        end
    end

    assign busy = (phase != IDLE);

endmodule
