// Decode of the locked-run loop: registers the TDC word on the falling clk_ref2 edge and gives twice the phase error.
`timescale 1ps / 1fs
module locked_decode (
    input  logic              clk_ref2,
    input  logic              rst_n,
    input  logic [11:0]       q,
    input  logic              lead,
    output logic signed [5:0] error_x2       // 2e in TDC steps, -23 .. +23
);

    logic [11:0] q_sampled;
    logic        lead_sampled;
    logic [3:0]  count;

    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            q_sampled    <= '0;
            lead_sampled <= 1'b0;
        end else begin
            q_sampled    <= q;
            lead_sampled <= lead;
        end
    end

    // ones count tolerates a bubble in the thermometer code
    always_comb begin
        count = '0;
        for (int i = 0; i < 12; i++)
            count = count + {3'b000, q_sampled[i]};
    end

    // bin midpoint; an empty code reads as zero error
    always_comb begin
        if (count == 4'd0)
            error_x2 = '0;
        else if (lead_sampled)
            error_x2 = $signed({1'b0, count, 1'b0}) - 6'sd1;
        else
            error_x2 = 6'sd1 - $signed({1'b0, count, 1'b0});
    end

endmodule
