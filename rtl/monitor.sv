// Frequency and reference monitor in the div64 domain: clk_ref2 edges over 4096 div64 cycles.
`timescale 1ps / 1fs
module monitor (
    input  logic        div64,
    input  logic        rst_n,
    input  logic [12:0] ref_gray,       // clk_ref2 edge count, Gray
    input  logic        ref_lock,       // lock in the clk_ref2 domain
    input  logic        ref_ack,        // the clk_ref2 domain has dropped lock after a loss
    output logic [12:0] mon_count,
    output logic        mon_ref_lost,
    output logic        mon_freq_ok,
    output logic        lock_seen       // ref_lock through the synchroniser
);

    localparam int          STALL  = 8;
    localparam logic [12:0] NOMINAL = 13'd4096;
    localparam logic [12:0] SPREAD  = 13'd4;        // +-0.1 %

    logic        rst_sync_n;
    logic [12:0] gray_seen;
    logic [12:0] edges;
    logic [12:0] edges_before;
    logic [12:0] window_start;
    logic [11:0] window;
    logic        window_full;
    logic [3:0]  stalled;
    logic        ack_seen;
    logic [12:0] counted;

    reset_sync reset_release (
        .clock      (div64),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    synchronizer #(.WIDTH(13)) gray_sync (
        .clock (div64),
        .rst_n (rst_sync_n),
        .in    (ref_gray),
        .out   (gray_seen)
    );

    synchronizer #(.WIDTH(2)) flag_sync (
        .clock (div64),
        .rst_n (rst_sync_n),
        .in    ({ref_ack, ref_lock}),
        .out   ({ack_seen, lock_seen})
    );

    gray_to_binary #(.WIDTH(13)) decode (
        .gray   (gray_seen),
        .binary (edges)
    );

    assign counted = edges - window_start;

    always_ff @(posedge div64 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            edges_before <= '0;
            window_start <= '0;
            window       <= '0;
            window_full  <= 1'b0;
            stalled      <= '0;
            mon_count    <= '0;
            mon_ref_lost <= 1'b0;
            mon_freq_ok  <= 1'b0;
        end else begin
            edges_before <= edges;

            // FREQUENCY
            window <= window + 1'b1;
            if (window == 12'hFFF) begin
                window_start <= edges;
                window_full  <= 1'b1;
                if (window_full) begin
                    mon_count   <= counted;
                    mon_freq_ok <= (counted >= NOMINAL - SPREAD) && (counted <= NOMINAL + SPREAD);
                end
            end

            // REFERENCE LOST: cleared only once the clk_ref2 domain has dropped lock
            if (edges == edges_before) begin
                if (stalled != 4'(STALL))
                    stalled <= stalled + 1'b1;
            end else begin
                stalled <= '0;
            end
            if (stalled == 4'(STALL - 1) && edges == edges_before)
                mon_ref_lost <= 1'b1;
            else if (mon_ref_lost && ack_seen && stalled == 4'd0)
                mon_ref_lost <= 1'b0;
            if (mon_ref_lost)
                mon_freq_ok <= 1'b0;
        end
    end

endmodule
