// Two-flop synchroniser for a level or a Gray-coded bus.
`timescale 1ps / 1fs
module synchronizer #(
    parameter int WIDTH   = 1,
    parameter bit FALLING = 1'b0     // sample on the falling edge
) (
    input  logic             clock,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] first;

    if (FALLING) begin : on_fall
        always_ff @(negedge clock or negedge rst_n) begin
            if (!rst_n) begin
                first <= '0;
                out   <= '0;
            end else begin
                first <= in;
                out   <= first;
            end
        end
    end else begin : on_rise
        always_ff @(posedge clock or negedge rst_n) begin
            if (!rst_n) begin
                first <= '0;
                out   <= '0;
            end else begin
                first <= in;
                out   <= first;
            end
        end
    end

endmodule
