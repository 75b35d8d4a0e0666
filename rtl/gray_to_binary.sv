// Gray code to binary.
`timescale 1ps / 1fs
module gray_to_binary #(
    parameter int WIDTH = 10
) (
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);

    assign binary[WIDTH-1] = gray[WIDTH-1];
    for (genvar i = WIDTH - 2; i >= 0; i--) begin : fold
        assign binary[i] = binary[i+1] ^ gray[i];
    end

endmodule
