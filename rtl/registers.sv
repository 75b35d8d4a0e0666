// Register block on clk_cfg (clk_ref2, rising edge); the loop takes a write at the next fall, its update edge.
`timescale 1ps / 1fs
module registers (
    input  logic        clk_cfg,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    // control
    output logic        manual,
    output logic        skip_band,
    output logic        skip_trim,
    output logic        dither_off,
    output logic        track_direct,
    output logic        recalibrate,          // one cycle
    output logic        sigma_delta_off,
    output logic [5:0]  coarse_preset,
    output logic [7:0]  fine_preset,
    output logic [15:0] kp_default,
    output logic [15:0] ki_default,
    // status
    input  logic [15:0] kp,
    input  logic [15:0] ki,
    input  logic [15:0] gain,
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        trim_fail,
    input  logic        trim_done,
    input  logic        ref_lost,
    input  logic        dco_stopped,
    input  logic [1:0]  fail_cause,
    input  logic        band_moved_up,
    input  logic        band_moved_down,
    input  logic [5:0]  coarse,
    input  logic [7:0]  fine,
    input  logic [7:0]  error_x8,
    input  logic [3:0]  trim_step,
    input  logic [3:0]  band_repeats
);

    localparam logic [3:0] CONTROL       = 4'h0;
    localparam logic [3:0] COARSE_PRESET = 4'h1;
    localparam logic [3:0] FINE_PRESET   = 4'h2;
    localparam logic [3:0] KP_DEFAULT    = 4'h3;
    localparam logic [3:0] KI_DEFAULT    = 4'h4;
    localparam logic [3:0] KP_IN_USE     = 4'h5;
    localparam logic [3:0] KI_IN_USE     = 4'h6;
    localparam logic [3:0] GAIN          = 4'h7;
    localparam logic [3:0] STATUS        = 4'h8;
    localparam logic [3:0] CODE          = 4'h9;
    localparam logic [3:0] READING       = 4'hA;

    // tracking gains for G0 = 0.13: G Kp = 0.08; Ki gives the peaking of zeta = 1 with the 2.5 T_s latency
    localparam logic [15:0] KP_RESET = 16'd2521;   // 0.6155
    localparam logic [15:0] KI_RESET = 16'd655;    // 0.00999

    // Written gains are clamped to where the loop keeps its margins. Above Kp 1.0 the untrimmed loop at
    // G = 0.26 has under 6 dB of gain margin, and below Kp 0.5 with Ki at 0.02 the trimmed loop has under
    // 45 degrees of phase margin. Below Ki 0.005 acquisition from 40 MHz no longer fits the 20 us cold start.
    localparam logic [15:0] KP_LOW  = 16'd2048;    // 0.5
    localparam logic [15:0] KP_HIGH = 16'd4096;    // 1.0
    localparam logic [15:0] KI_LOW  = 16'd328;     // 0.005
    localparam logic [15:0] KI_HIGH = 16'd1311;    // 0.02

    // A write to a read-only or unused address changes nothing and sets write_error. The register port
    // has no read strobe, so the flag is cleared by writing 1 to CONTROL[7]; a read-modify-write of
    // CONTROL that sees the flag clears it and keeps the other fields.
    logic write_error;

    always_ff @(posedge clk_cfg or negedge rst_n) begin
        if (!rst_n) begin
            manual          <= 1'b0;
            skip_band       <= 1'b0;
            skip_trim       <= 1'b0;
            dither_off      <= 1'b0;
            track_direct    <= 1'b0;
            recalibrate     <= 1'b0;
            sigma_delta_off <= 1'b0;
            coarse_preset   <= 6'd32;
            fine_preset     <= 8'd128;
            kp_default      <= KP_RESET;
            ki_default      <= KI_RESET;
            write_error     <= 1'b0;
        end else begin
            recalibrate <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CONTROL: begin
                        manual          <= reg_wdata[0];
                        skip_band       <= reg_wdata[1];
                        skip_trim       <= reg_wdata[2];
                        dither_off      <= reg_wdata[3];
                        track_direct    <= reg_wdata[4];
                        recalibrate     <= reg_wdata[5];
                        sigma_delta_off <= reg_wdata[6];
                        if (reg_wdata[7])
                            write_error <= 1'b0;
                    end
                    COARSE_PRESET: coarse_preset <= reg_wdata[5:0];
                    FINE_PRESET:   fine_preset   <= reg_wdata[7:0];
                    KP_DEFAULT:    kp_default    <= (reg_wdata < KP_LOW) ? KP_LOW : (reg_wdata > KP_HIGH) ? KP_HIGH : reg_wdata;
                    KI_DEFAULT:    ki_default    <= (reg_wdata < KI_LOW) ? KI_LOW : (reg_wdata > KI_HIGH) ? KI_HIGH : reg_wdata;
                    default:       write_error   <= 1'b1;
                endcase
            end
        end
    end

    always_comb begin
        case (reg_addr)
            CONTROL:       reg_rdata = {8'd0, write_error, sigma_delta_off, 1'b0, track_direct, dither_off, skip_trim, skip_band, manual};
            COARSE_PRESET: reg_rdata = {10'd0, coarse_preset};
            FINE_PRESET:   reg_rdata = {8'd0, fine_preset};
            KP_DEFAULT:    reg_rdata = kp_default;
            KI_DEFAULT:    reg_rdata = ki_default;
            KP_IN_USE:     reg_rdata = kp;
            KI_IN_USE:     reg_rdata = ki;
            GAIN:          reg_rdata = gain;
            STATUS:        reg_rdata = {2'd0, band_moved_down, band_moved_up, fail_cause, dco_stopped, ref_lost,
                                        trim_done, trim_fail, cal_fail, lock, state};
            CODE:          reg_rdata = {fine, 2'd0, coarse};
            READING:       reg_rdata = {band_repeats, trim_step, error_x8};
            default:       reg_rdata = 16'd0;
        endcase
    end

endmodule
