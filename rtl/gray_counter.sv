// Free-running edge counter with a registered Gray output for another clock domain.
`timescale 1ps / 1fs
module gray_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clock,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic             rst_sync_n;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    reset_sync reset_release (
        .clock      (clock),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    assign count_next = count + 1'b1;

    always_ff @(posedge clock or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
