// Pseudo-random dither level for div64's path into the PFD, stepped on every clk_ref2 fall.
`timescale 1ps / 1fs
module dither_sequence (
    input  logic       clk_ref2,
    input  logic       rst_n,
    input  logic       enable,
    output logic [1:0] dither
);

    localparam logic [15:0] SEED = 16'hACE1;

    logic [15:0] state;

    // x^16 + x^14 + x^13 + x^11 + 1, two steps an update
    function automatic logic [15:0] advance(input logic [15:0] value);
        return {value[14:0], value[15] ^ value[13] ^ value[12] ^ value[10]};
    endfunction

    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            state  <= SEED;
            dither <= 2'd0;
        end else begin
            state  <= advance(advance(state));
            dither <= enable ? state[1:0] : 2'd0;
        end
    end

endmodule
