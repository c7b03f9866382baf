// mash111: third-order MASH 1-1-1 delta-sigma modulator for the fractional-N divider.
//
// Structure
//   Three first-order accumulators of W bits in cascade. Stage 1 adds the fraction frac to its
//   residue r1; stage 2 adds r1 to r2; stage 3 adds r2 to r3. Each stage k gives a carry ck, the
//   overflow of its W-bit sum:  ck = xk/2^W - (1 - z^-1) ek,  with ek = rk/2^W its residue.
//   Every stage reads the registered residue of the stage before it, so each adder path holds one
//   W-bit addition and no stage waits for another in the same cycle (pipelined MASH). That adds one
//   cycle of delay per stage, and the carries are realigned before they are combined:
//     dn = c1 z^-2 + (1 - z^-1) c2 z^-1 + (1 - z^-1)^2 c3
//        = z^-2 frac/2^W - (1 - z^-1)^3 e3.
//   The error of stages 1 and 2 cancels exactly; the output carries the fraction, delayed by two
//   cycles, plus third-order shaped quantisation noise. The output range is
//     c1 in 0..1, (1 - z^-1) c2 in -1..1, (1 - z^-1)^2 c3 in -2..2   ->   dn in -3..+4,
//   in 4-bit two's complement. dn is registered (one more cycle of latency, three in all from
//   frac to dn); it changes only at rising edges of clk.
//   The asynchronous active-low reset rst_n clears every register (residues, carry delay line and
//   dn), so dn is 0 while rst_n is low and the sequence after reset is the same on every run.
//
// Why W = 20
//   - Resolution: one LSB of the fraction is f_ref / 2^20 = 143 Hz at a 150 MHz reference, 0.04 ppm
//     of 3.6 GHz, far finer than any frequency step the PLL is asked for; the fraction 0.3 is held
//     to 2^-21 (a 29 Hz error at 3.645 GHz).
//   - Tones: from the reset state with an odd frac, the output sequence repeats every 2^(W+1)
//     cycles (14 ms at 150 MHz), so its quantisation noise is spread over lines 72 Hz apart rather
//     than gathered into a few strong fractional tones.
//   - Cost: 3 x 20 register bits and three 20-bit adders, each adder alone between two registers,
//     short enough for 150 MHz at the slow corner.
//
// No dither LSB. A dither source would shift the mean by up to 2^-W and would make the output
// depend on a pseudo-random state that a closed-loop transistor run (a few hundred reference cycles)
// cannot average out. The long period is reached instead by keeping frac odd, which the register
// block's fraction words are (0.3 * 2^20 rounds to 314573, odd). With an even frac the modulator
// still gives the exact mean, with a shorter period.
`timescale 1ps / 1ps
module mash111 #(
    parameter int W = 20
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic [W-1:0]        frac,
    output logic signed [3:0]   dn
);
    // Residues of the three accumulators.
    logic [W-1:0] r1, r2, r3;
    // Sums with carries: each adds one registered residue (or frac) to a stage's own residue.
    logic [W:0]   s1, s2, s3;
    logic         c1, c2, c3;
    // Carry delay line that aligns the three stages.
    logic         c1_d1, c1_d2, c2_d1, c2_d2, c3_d1, c3_d2;
    logic signed [3:0] y;

    assign s1 = {1'b0, frac} + {1'b0, r1};
    assign s2 = {1'b0, r1}   + {1'b0, r2};
    assign s3 = {1'b0, r2}   + {1'b0, r3};
    assign c1 = s1[W];
    assign c2 = s2[W];
    assign c3 = s3[W];

    // Error-cancellation network, on the aligned carries:
    //   y = c1(n-2) + c2(n-1) - c2(n-2) + c3(n) - 2 c3(n-1) + c3(n-2)
    assign y = $signed({3'b000, c1_d2})
             + $signed({3'b000, c2_d1}) - $signed({3'b000, c2_d2})
             + $signed({3'b000, c3}) - $signed({2'b00, c3_d1, 1'b0}) + $signed({3'b000, c3_d2});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r1    <= '0;
            r2    <= '0;
            r3    <= '0;
            c1_d1 <= 1'b0;
            c1_d2 <= 1'b0;
            c2_d1 <= 1'b0;
            c2_d2 <= 1'b0;
            c3_d1 <= 1'b0;
            c3_d2 <= 1'b0;
            dn    <= '0;
        end else begin
            r1    <= s1[W-1:0];
            r2    <= s2[W-1:0];
            r3    <= s3[W-1:0];
            c1_d1 <= c1;
            c1_d2 <= c1_d1;
            c2_d1 <= c2;
            c2_d2 <= c2_d1;
            c3_d1 <= c3;
            c3_d2 <= c3_d1;
            dn    <= y;
        end
    end
endmodule
