// Counting SAR over the coarse code on div32 edges counted against clk_ref2 windows.
`timescale 1ps / 1fs
module band_search (
    input  logic       clk_ref2,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [9:0] count,            // div32 edges, synchronised into clk_ref2
    output logic [5:0] code,
    output logic       busy,
    output logic       done,             // one update: code is the band
    output logic       failed,           // one update: cal_fail cause below
    output logic [1:0] cause,            // 1 no div32 edges, 2 counts don't follow the code, 3 no band
    output logic [3:0] repeats           // short windows that read exactly 64
);

    localparam int SETTLE = 3;           // coarse register, DCO and synchroniser
    localparam int SHORT  = 32;
    localparam int LONG   = 128;

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, DECIDING} phase_t;

    phase_t     phase;
    logic [2:0] bit_index;
    logic [5:0] result;
    logic       long_window;
    logic       repeated;
    logic [7:0] timer;
    logic [9:0] count_start;
    logic [9:0] edges;
    logic [9:0] edges_long;              // edges in LONG units
    logic [9:0] first_edges;
    logic       first_kept;
    logic [9:0] target;
    logic [9:0] minimum;
    logic       kept;
    logic       follows;
    logic [5:0] result_next;

    assign target     = long_window ? 10'd256 : 10'd64;
    assign minimum    = long_window ? 10'd64 : 10'd16;
    assign kept       = (edges <= target);
    assign edges_long = long_window ? edges : {edges[7:0], 2'b00};
    assign result_next = kept ? (result | (6'd1 << bit_index)) : result;

    // bit 4 must move the count at least one short-window edge the way bit 5 was decided
    always_comb begin
        if (bit_index != 3'd4)
            follows = 1'b1;
        else if (first_kept)
            follows = (edges_long >= first_edges + 10'd4);
        else
            follows = (edges_long + 10'd4 <= first_edges);
    end

    always_ff @(negedge clk_ref2 or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            bit_index   <= 3'd5;
            result      <= 6'd0;
            code        <= 6'd32;
            long_window <= 1'b0;
            repeated    <= 1'b0;
            timer       <= '0;
            count_start <= '0;
            edges       <= '0;
            first_edges <= '0;
            first_kept  <= 1'b0;
            done        <= 1'b0;
            failed      <= 1'b0;
            cause       <= 2'd0;
            repeats     <= '0;
        end else begin
            done   <= 1'b0;
            failed <= 1'b0;
            if (abort) begin
                phase <= IDLE;
            end else begin
                case (phase)
                    IDLE: if (start) begin
                        bit_index   <= 3'd5;
                        result      <= 6'd0;
                        code        <= 6'd32;
                        long_window <= 1'b0;
                        repeated    <= 1'b0;
                        cause       <= 2'd0;
                        repeats     <= '0;
                        timer       <= 8'(SETTLE - 1);
                        phase       <= SETTLING;
                    end

                    SETTLING: begin
                        timer <= timer - 1'b1;
                        if (timer == 0) begin
                            count_start <= count;
                            timer       <= long_window ? 8'(LONG - 1) : 8'(SHORT - 1);
                            phase       <= COUNTING;
                        end
                    end

                    COUNTING: begin
                        timer <= timer - 1'b1;
                        if (timer == 0) begin
                            edges <= count - count_start;
                            phase <= DECIDING;
                        end
                    end

                    DECIDING: begin
                        if (edges < minimum) begin
                            cause  <= 2'd1;
                            failed <= 1'b1;
                            phase  <= IDLE;
                        end else if (!long_window && edges == 10'd64 && !repeated) begin
                            // exactly 64 can't tell the bit: repeat with the long window
                            long_window <= 1'b1;
                            repeated    <= 1'b1;
                            repeats     <= repeats + 1'b1;
                            timer       <= 8'(SETTLE - 1);
                            phase       <= SETTLING;
                        end else if (!follows) begin
                            cause  <= 2'd2;
                            failed <= 1'b1;
                            phase  <= IDLE;
                        end else begin
                            if (bit_index == 3'd5) begin
                                first_edges <= edges_long;
                                first_kept  <= kept;
                            end
                            result   <= result_next;
                            repeated <= 1'b0;
                            if (bit_index == 3'd0) begin
                                code  <= result_next;
                                phase <= IDLE;
                                if (result_next == 6'd0 || result_next == 6'd63) begin
                                    cause  <= 2'd3;
                                    failed <= 1'b1;
                                end else begin
                                    done <= 1'b1;
                                end
                            end else begin
                                bit_index   <= bit_index - 1'b1;
                                code        <= result_next | (6'd1 << (bit_index - 1'b1));
                                long_window <= (bit_index - 1'b1) <= 3'd2;
                                timer       <= 8'(SETTLE - 1);
                                phase       <= SETTLING;
                            end
                        end
                    end
                endcase
            end
        end
    end

    assign busy = (phase != IDLE);

endmodule
