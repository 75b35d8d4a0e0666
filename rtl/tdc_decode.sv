// Registers the TDC word on the falling clk_ref2 edge and gives eight times the phase error less the dither.
`timescale 1ps / 1fs
module tdc_decode (
    input  logic              clk_ref2,
    input  logic              rst_n,
    input  logic [11:0]       q,
    input  logic              lead,
    input  logic [1:0]        dither,         // level that delayed the reading now at the pins
    input  logic              hold,           // div_restart: the PFD was held cleared
    input  logic              enable,         // en_tdc
    output logic signed [7:0] error_x8,       // 8e in TDC steps
    output logic              saturated,      // full-scale reading
    output logic              valid
);

    logic [11:0] q_sampled;
    logic        lead_sampled;
    logic [1:0]  dither_sampled;
    logic        valid_sampled;
    logic [3:0]  count;
    logic [6:0]  magnitude_x8;

    // the reading taken while hold was high is discarded, and so is the one still in hand when a restart begins
    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            q_sampled      <= '0;
            lead_sampled   <= 1'b0;
            dither_sampled <= 2'd0;
            valid_sampled  <= 1'b0;
        end else begin
            q_sampled      <= q;
            lead_sampled   <= lead;
            dither_sampled <= dither;
            valid_sampled  <= enable && !hold;
        end
    end

    assign valid = valid_sampled && !hold;

    // ones count tolerates a bubble in the thermometer code
    always_comb begin
        count = '0;
        for (int i = 0; i < 12; i++)
            count = count + {3'b000, q_sampled[i]};
    end

    // bin midpoint; full scale reads as 12 steps; an empty code reads as zero
    always_comb begin
        saturated = (count >= 4'd12);
        if (saturated)
            magnitude_x8 = 7'd96;
        else if (count == 4'd0)
            magnitude_x8 = 7'd0;
        else
            magnitude_x8 = {count, 3'b000} - 7'd4;
    end

    // a dither level d delays div64 by d/4 of a step, which shortens a lead, so d/4 is added back
    assign error_x8 = (lead_sampled ? $signed({1'b0, magnitude_x8}) : -$signed({1'b0, magnitude_x8}))
                      + $signed({5'b00000, dither_sampled, 1'b0});

endmodule
