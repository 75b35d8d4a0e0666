// Restoring divider, one quotient bit an update.
`timescale 1ps / 1fs
module serial_divider #(
    parameter int DIVIDEND_WIDTH = 29,
    parameter int DIVISOR_WIDTH  = 16,
    parameter int QUOTIENT_WIDTH = DIVIDEND_WIDTH
) (
    input  logic                      clk_ref2,
    input  logic                      rst_n,
    input  logic                      start,
    input  logic [DIVIDEND_WIDTH-1:0] dividend,
    input  logic [DIVISOR_WIDTH-1:0]  divisor,
    output logic                      busy,
    output logic [QUOTIENT_WIDTH-1:0] quotient,
    output logic                      overflow         // the quotient needs more than QUOTIENT_WIDTH bits
);

    logic [DIVISOR_WIDTH:0]         remainder;
    logic [DIVISOR_WIDTH:0]         trial;
    logic [QUOTIENT_WIDTH-1:0]      shifting;
    logic [DIVISOR_WIDTH-1:0]       divisor_held;
    logic [DIVIDEND_WIDTH-1:0]      dividend_high;
    logic [$clog2(QUOTIENT_WIDTH+1)-1:0] steps;

    // the bits above the quotient are the first remainder, unless they already exceed the divisor
    assign dividend_high = dividend >> QUOTIENT_WIDTH;
    assign trial         = {remainder[DIVISOR_WIDTH-1:0], shifting[QUOTIENT_WIDTH-1]} - {1'b0, divisor_held};

    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            remainder    <= '0;
            shifting     <= '0;
            divisor_held <= '0;
            quotient     <= '0;
            overflow     <= 1'b0;
            steps        <= '0;
            busy         <= 1'b0;
        end else if (start) begin
            remainder    <= (DIVISOR_WIDTH + 1)'(dividend_high);
            shifting     <= dividend[QUOTIENT_WIDTH-1:0];
            divisor_held <= divisor;
            quotient     <= '0;
            overflow     <= (dividend_high >= DIVIDEND_WIDTH'(divisor));
            steps        <= QUOTIENT_WIDTH[$bits(steps)-1:0];
            busy         <= 1'b1;
        end else if (busy) begin
            shifting <= shifting << 1;
            if (trial[DIVISOR_WIDTH]) begin
                remainder <= {remainder[DIVISOR_WIDTH-1:0], shifting[QUOTIENT_WIDTH-1]};
                quotient  <= {quotient[QUOTIENT_WIDTH-2:0], 1'b0};
            end else begin
                remainder <= trial;
                quotient  <= {quotient[QUOTIENT_WIDTH-2:0], 1'b1};
            end
            steps <= steps - 1'b1;
            if (steps == 1)
                busy <= 1'b0;
        end
    end

endmodule
