// Two-stage PI loop filter on the falling clk_ref2 edge: products, then the sums and a first-order sigma-delta into the fine code.
`timescale 1ps / 1fs
module loop_filter (
    input  logic              clk_ref2,
    input  logic              rst_n,
    input  logic signed [7:0] error_x8,       // from tdc_decode
    input  logic              saturated,
    input  logic              valid,
    input  logic [15:0]       kp,             // fine LSB per TDC step, 12 fractional bits
    input  logic [15:0]       ki,             // fine LSB per TDC step and update, 16 fractional bits
    input  logic              gear,           // acquisition: Kp x 2, Ki x 4 on a full-scale reading
    input  logic              run,            // the filter follows the error
    input  logic              integrate,      // the integrator takes the reading
    input  logic              hold,           // integrator held, code = integrator + offset
    input  logic signed [4:0] offset,
    input  logic              load,           // integrator and code set to load_value
    input  logic [7:0]        load_value,
    input  logic              sigma_delta,    // rounding residue fed back into the next code
    output logic [7:0]        fine,
    output logic              rail_low,       // integrator within 8 LSB of a rail
    output logic              rail_high,
    output logic signed [7:0] error_out,      // stage-1 copy of the reading, for the sequencer
    output logic              saturated_out,
    output logic              valid_out
);

    localparam int FRACTION = 19;
    localparam int WIDTH    = 32;
    localparam logic signed [WIDTH-1:0] HALF    = WIDTH'(1) <<< (FRACTION - 1);
    localparam logic signed [WIDTH-1:0] FLOOR   = HALF;                             // 0, biased
    localparam logic signed [WIDTH-1:0] CEILING = (WIDTH'(256) <<< FRACTION) - 1;  // rounds to 255, biased

    logic [15:0]                kp_held;       // gains taken at the update edge
    logic [15:0]                ki_held;
    logic signed [WIDTH-1:0]    term_p;        // Kp e, FRACTION fractional bits, geared
    logic signed [WIDTH-1:0]    term_i;        // Ki e
    logic signed [WIDTH-1:0]    integral;      // plus half an LSB, so that rounding is a shift
    logic signed [WIDTH-1:0]    integral_raw;
    logic signed [WIDTH-1:0]    integral_next;
    logic signed [WIDTH-1:0]    sum_raw;
    logic signed [WIDTH-1:0]    sum;
    logic signed [WIDTH-1:0]    rounded;
    logic signed [WIDTH-1:0]    held;
    logic                       shaping;       // sigma_delta taken at the update edge
    logic signed [FRACTION-1:0] residue;       // shaped value less its code, within half an LSB
    logic signed [WIDTH-1:0]    residue_wide;
    logic signed [FRACTION-1:0] residue_next;
    logic                       below;
    logic                       above;
    logic [7:0]                 fine_next;
    logic [7:0]                 fine_held;
    logic [7:0]                 rounded_low;
    logic [7:0]                 held_low;

    // STAGE 1: products; the gear acts on full-scale readings only, so that in range the loop keeps
    // the tracking gains' margin whatever G is
    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            kp_held       <= '0;
            ki_held       <= '0;
            shaping       <= 1'b0;
            term_p        <= '0;
            term_i        <= '0;
            error_out     <= '0;
            saturated_out <= 1'b0;
            valid_out     <= 1'b0;
        end else begin
            kp_held       <= kp;
            ki_held       <= ki;
            shaping       <= sigma_delta;
            term_p        <= (WIDTH'($signed({1'b0, kp_held}) * error_x8) <<< 4) <<< (gear && saturated);
            term_i        <= integrate ? WIDTH'($signed({1'b0, ki_held}) * error_x8) <<< ((gear && saturated) ? 2 : 0) : '0;
            error_out     <= error_x8;
            saturated_out <= saturated;
            valid_out     <= valid;
        end
    end

    // STAGE 2: integrator, sum, rounding and clamps; the clamped cases are summed beside the plain one
    // a fast DCO (positive error) lowers the code
    // the residue is netted against term_p beside the integrator's adder; summed last it gave a
    // 63-load select and 0.4 ns of slack at the slow corner
    assign residue_wide = WIDTH'(residue);
    assign integral_raw = integral - term_i;
    assign below        = integral_raw < FLOOR;
    assign above        = integral_raw > CEILING;
    assign sum_raw      = integral - term_i - (term_p - residue_wide);

    always_comb begin
        if (below) begin
            integral_next = FLOOR;
            sum           = FLOOR - (term_p - residue_wide);
        end else if (above) begin
            integral_next = CEILING;
            sum           = CEILING - (term_p - residue_wide);
        end else begin
            integral_next = integral_raw;
            sum           = sum_raw;
        end
    end

    // the integrator, not the code, tells a rail: a full-scale reading of the wrong sign at a cycle
    // slip kicks the code off the rail for a few updates
    assign rail_low  = integral < (WIDTH'(8) <<< FRACTION);
    assign rail_high = integral >= (WIDTH'(248) <<< FRACTION);

    // first-order sigma-delta; the residue comes from the unclamped sum, so at a rail it stays within
    // half an LSB instead of running away
    assign rounded      = sum >>> FRACTION;
    assign residue_next = {~sum[FRACTION-1], sum[FRACTION-2:0]};
    assign held         = (integral >>> FRACTION) + offset;
    assign rounded_low  = rounded[7:0];
    assign held_low     = held[7:0];

    always_comb begin
        if (rounded < 0)
            fine_next = 8'd0;
        else if (rounded > 255)
            fine_next = 8'd255;
        else
            fine_next = rounded_low;

        if (held < 0)
            fine_held = 8'd0;
        else if (held > 255)
            fine_held = 8'd255;
        else
            fine_held = held_low;
    end

    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            integral <= (WIDTH'(128) <<< FRACTION) + HALF;
            fine     <= 8'd128;
        end else if (load) begin
            integral <= (WIDTH'(load_value) <<< FRACTION) + HALF;
            fine     <= load_value;
        end else if (hold) begin
            fine     <= fine_held;
        end else if (run && valid_out) begin
            integral <= integral_next;
            fine     <= fine_next;
        end
    end

    // the trim's held code is rounded, so the residue starts from zero after it
    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n)
            residue <= '0;
        else if (!shaping || load || hold)
            residue <= '0;
        else if (run && valid_out)
            residue <= residue_next;
    end

endmodule
