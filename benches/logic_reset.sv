// Reset test: every output of txclk_ctrl known after reset, with and without the divider clocks.
`timescale 1ps / 1fs
module logic_reset;

    localparam real T_REF2 = 12800.0;
    localparam real T_DIV32 = 6400.0;

    logic        clk_ref2 = 1'b0;
    logic        div32 = 1'b0;
    logic        div64 = 1'b0;
    logic        rst_n = 1'b1;
    logic [11:0] q = '0;
    logic        lead = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic [5:0]  coarse;
    logic [7:0]  fine;
    logic        en_bias;
    logic        en_dco;
    logic        en_div;
    logic        en_tdc;
    logic        en_buf;
    logic        div_restart;
    logic [1:0]  dither;
    logic        lock;
    logic        cal_fail;
    logic [12:0] mon_count;
    logic        mon_ref_lost;
    logic        mon_freq_ok;
    bit          reference_on = 1'b0;
    bit          divider_on = 1'b0;
    int          unknowns = 0;

    txclk_ctrl dut (.*);

    always #(T_REF2 / 2.0) if (reference_on) clk_ref2 = !clk_ref2;
    always #(T_DIV32 / 2.0) if (divider_on) div32 = !div32;
    always @(posedge div32) div64 = !div64;

    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count;
        count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // every output, and reg_rdata at every address
    task automatic look(input string when);
        int found;
        found = unknown_bits(64'(coarse), 6) + unknown_bits(64'(fine), 8) + unknown_bits(64'(dither), 2)
              + unknown_bits(64'({en_bias, en_dco, en_div, en_tdc, en_buf, div_restart}), 6)
              + unknown_bits(64'({lock, cal_fail, mon_ref_lost, mon_freq_ok}), 4) + unknown_bits(64'(mon_count), 13);
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #(1.0);
            found += unknown_bits(64'(reg_rdata), 16);
        end
        reg_addr = '0;
        if (found != 0)
            $display("%0d unknown output bits %s", found, when);
        unknowns += found;
    endtask

    initial begin
        #(1000.0) rst_n = 1'b0;
        #(1000.0) look("at reset, no clocks");
        reference_on = 1'b1;
        #(4.0 * T_REF2) look("at reset, clk_ref2 running");
        rst_n = 1'b1;
        #(8.0 * T_REF2) look("after reset, divider stopped");
        divider_on = 1'b1;
        #(40.0 * T_REF2) look("after reset, divider running");
        rst_n = 1'b0;
        #(1000.0) look("at a second reset");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
