// Flags a stopped DCO when the div32 count has not moved for 8 clk_ref2 updates.
`timescale 1ps / 1fs
module dco_watch (
    input  logic       clk_ref2,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [9:0] count,
    output logic       stopped
);

    localparam int STILL = 8;

    logic [9:0] count_before;
    logic [3:0] still;

    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            count_before <= '0;
            still        <= '0;
            stopped      <= 1'b0;
        end else begin
            count_before <= count;
            if (!enable || count != count_before) begin
                still   <= '0;
                stopped <= 1'b0;
            end else if (still == 4'(STILL - 1)) begin
                stopped <= 1'b1;
            end else begin
                still <= still + 1'b1;
            end
        end
    end

endmodule
