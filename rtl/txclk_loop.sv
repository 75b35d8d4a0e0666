// Locked-run part of the control logic: TDC decode and PI filter started from preset codes.
`timescale 1ps / 1fs
module txclk_loop #(
    // tracking gains for G = 0.120 at tt (fine LSB 0.494 MHz, TDC step 10.6 ps): G Kp = 0.08, zeta = 1
    parameter logic [17:0] KP = 18'd43823,   // 0.669 fine LSB per TDC step
    parameter logic [17:0] KI = 18'd876      // 0.0134 fine LSB per TDC step and update
) (
    input  logic        clk_ref2,
    input  logic        rst_n,
    input  logic        run,
    input  logic [11:0] q,
    input  logic        lead,
    input  logic [5:0]  coarse_preset,
    input  logic [7:0]  fine_preset,
    output logic [5:0]  coarse,
    output logic [7:0]  fine
);

    logic signed [5:0] error_x2;
    logic              running;
    logic [7:0]        fine_filtered;

    locked_decode decode (
        .clk_ref2 (clk_ref2),
        .rst_n    (rst_n),
        .q        (q),
        .lead     (lead),
        .error_x2 (error_x2)
    );

    pi_filter #(.FRACTION(16)) filter (
        .clk_ref2    (clk_ref2),
        .rst_n       (rst_n),
        .load        (!run),
        .error_x2    (error_x2),
        .kp          (KP),
        .ki          (KI),
        .fine_preset (fine_preset),
        .fine        (fine_filtered)
    );

    always_ff @(posedge clk_ref2 or negedge rst_n) begin
        if (!rst_n)
            running <= 1'b0;
        else
            running <= run;
    end

    // presets reach the bank at once, so the run starts from them without a clock edge
    assign coarse = coarse_preset;
    assign fine   = running ? fine_filtered : fine_preset;

endmodule
