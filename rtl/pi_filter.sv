// Proportional-integral loop filter from the TDC error to the saturating fine code.
`timescale 1ps / 1fs
module pi_filter #(
    parameter int FRACTION = 16              // fractional bits of gains and integrator
) (
    input  logic              clk_ref2,
    input  logic              rst_n,
    input  logic              load,          // integrator and code follow the preset
    input  logic signed [5:0] error_x2,      // 2e in TDC steps
    input  logic [17:0]       kp,            // fine LSB per TDC step, FRACTION fractional bits
    input  logic [17:0]       ki,
    input  logic [7:0]        fine_preset,
    output logic [7:0]        fine
);

    localparam int WIDTH = 8 + FRACTION + 4;
    localparam logic signed [WIDTH-1:0] CEILING = (256 <<< (FRACTION + 1)) - 1;

    // integrator and sums carry FRACTION + 1 fractional bits, since error_x2 is 2e
    logic signed [WIDTH-1:0] integral;
    logic signed [WIDTH-1:0] integral_next;
    logic signed [WIDTH-1:0] proportional;
    logic signed [WIDTH-1:0] increment;
    logic signed [WIDTH-1:0] sum;
    logic signed [WIDTH-1:0] rounded;
    logic [7:0]              rounded_low;
    logic [7:0]              fine_next;

    assign proportional = $signed({{(WIDTH-18){1'b0}}, kp}) * error_x2;
    assign increment    = $signed({{(WIDTH-18){1'b0}}, ki}) * error_x2;
    assign rounded_low  = rounded[7:0];

    // a fast DCO (positive error) lowers the code; the integrator saturates with the code
    always_comb begin
        integral_next = integral - increment;
        if (integral_next < 0)
            integral_next = '0;
        else if (integral_next > CEILING)
            integral_next = CEILING;

        sum     = integral_next - proportional;
        rounded = (sum + (1 <<< FRACTION)) >>> (FRACTION + 1);
        if (rounded < 0)
            fine_next = 8'd0;
        else if (rounded > 255)
            fine_next = 8'd255;
        else
            fine_next = rounded_low;
    end

    always_ff @(posedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            integral <= $signed(WIDTH'(128)) <<< (FRACTION + 1);
            fine     <= 8'd128;
        end else if (load) begin
            integral <= $signed({{(WIDTH-8){1'b0}}, fine_preset}) <<< (FRACTION + 1);
            fine     <= fine_preset;
        end else begin
            integral <= integral_next;
            fine     <= fine_next;
        end
    end

endmodule
