// Reset with asynchronous assertion and release on the second clock edge.
`timescale 1ps / 1fs
module reset_sync #(
    parameter bit FALLING = 1'b0
) (
    input  logic clock,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic first;

    if (FALLING) begin : on_fall
        always_ff @(negedge clock or negedge rst_n) begin
            if (!rst_n) begin
                first      <= 1'b0;
                rst_sync_n <= 1'b0;
            end else begin
                first      <= 1'b1;
                rst_sync_n <= first;
            end
        end
    end else begin : on_rise
        always_ff @(posedge clock or negedge rst_n) begin
            if (!rst_n) begin
                first      <= 1'b0;
                rst_sync_n <= 1'b0;
            end else begin
                first      <= 1'b1;
                rst_sync_n <= first;
            end
        end
    end

endmodule
