// Lock after 64 updates within +-2 steps; loss when 4 of the last 16 readings are full scale.
`timescale 1ps / 1fs
module lock_detect (
    input  logic              clk_ref2,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              clear,          // drops lock at once
    input  logic signed [7:0] error_x8,
    input  logic              saturated,
    input  logic              valid,
    output logic              lock,
    output logic              loss            // one update
);

    localparam int SETTLED = 64;

    logic [6:0]  settled_run;
    logic [15:0] history;
    logic [4:0]  full_scale;
    logic        near;
    logic [4:0]  full_scale_next;

    assign near            = (error_x8 >= -8'sd16) && (error_x8 <= 8'sd16);
    assign full_scale_next = full_scale + {4'd0, saturated} - {4'd0, history[15]};

    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            settled_run <= '0;
            history     <= '0;
            full_scale  <= '0;
            lock        <= 1'b0;
            loss        <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (clear || !enable) begin
                settled_run <= '0;
                history     <= '0;
                full_scale  <= '0;
                lock        <= 1'b0;
            end else if (valid) begin
                history    <= {history[14:0], saturated};
                full_scale <= full_scale_next;
                if (full_scale_next >= 5'd4) begin
                    loss        <= 1'b1;
                    lock        <= 1'b0;
                    settled_run <= '0;
                    history     <= '0;
                    full_scale  <= '0;
                end else if (!near) begin
                    settled_run <= '0;
                end else if (settled_run == 7'(SETTLED - 1)) begin
                    lock <= 1'b1;
                end else begin
                    settled_run <= settled_run + 1'b1;
                end
            end
        end
    end

endmodule
