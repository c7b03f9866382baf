// mash_ratio: the divider's ratio register in the clk_fb domain, fed by the MASH 1-1-1.
//
//   ratio = NINT + dn - 16,  so that the divider divides by N = 16 + ratio = NINT + dn,
//   the four TSPC 2/3 cells used over 20..29 (ratio 4..13).
//
// The fraction FRAC/2^W and the integer NINT are compile-time parameters: this module is what a
// transistor-level closed-loop deck runs inside ngspice (d_cosim with Icarus), where the fraction is
// fixed for the run. Compile another ratio with, for example (N = 23.7):
//   iverilog -g2012 -P mash_ratio.NINT=23 -P mash_ratio.FRAC=734003 -o mash_ratio_23p7.vvp \
//       rtl/mash111.sv rtl/mash_ratio.sv
// (FRAC = round(0.7 * 2^20); keep FRAC odd for the long modulator period, and the .vvp file name in
// lower case: ngspice lowers the case of the path given in d_cosim's sim_args.)
//
// Range: dn runs -3..+4, so NINT + dn stays in 20..29 for NINT 23..25, which holds every ratio of the
// specification's output range (N 23.4..24.6: NINT 23 with fractions 0.4..1, NINT 24 with 0..0.6).
// Another NINT stops elaboration. At run time, a sum outside 20..29 is still saturated to the
// nearest end, and the sticky flag `sat` (internal, cleared by reset) records it; it can only be
// set by a sum that the parameter check already excludes, so a set flag marks a broken modulator.
//
// ratio is registered on clk_fb: it changes right after each rising edge of the divider output,
// which is when the divider takes its next ratio. rst_n is asynchronous and active low: it clears the
// modulator and sets ratio to NINT - 16 (dn = 0).
//
// The timescale is 1 ps so that Icarus, run by ngspice's d_cosim, resolves input edges to 1 ps.
`timescale 1ps / 1ps
module mash_ratio #(
    parameter int W = 20,
    parameter int NINT = 24,
    parameter logic [W-1:0] FRAC = 20'd314573   // round(0.3 * 2^20): N = 24.3, 3.645 GHz from 150 MHz
) (
    input  logic       clk_fb,
    input  logic       rst_n,
    output logic [3:0] ratio
);
    localparam int NMIN = 20;
    localparam int NMAX = 29;

    if (NINT - 3 < NMIN || NINT + 4 > NMAX) begin : g_range_check
        $error("mash_ratio: NINT must be 23..25 so that NINT + dn stays in 20..29");
    end

    logic signed [3:0] dn;
    logic signed [6:0] n_next;      // NINT + dn, 0..63 fits
    logic [3:0]        ratio_next;
    logic              out_of_range;
    logic              sat;

    mash111 #(.W(W)) u_mash (
        .clk  (clk_fb),
        .rst_n(rst_n),
        .frac (FRAC),
        .dn   (dn)
    );

    assign n_next = 7'(NINT) + 7'(dn);
    always_comb begin
        out_of_range = 1'b0;
        if (n_next < 7'(NMIN)) begin
            ratio_next   = 4'(NMIN - 16);
            out_of_range = 1'b1;
        end else if (n_next > 7'(NMAX)) begin
            ratio_next   = 4'(NMAX - 16);
            out_of_range = 1'b1;
        end else begin
            ratio_next   = 4'(n_next - 7'sd16);
        end
    end

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            ratio <= 4'(NINT - 16);
            sat   <= 1'b0;
        end else begin
            ratio <= ratio_next;
            sat   <= sat | out_of_range;
        end
    end
endmodule
