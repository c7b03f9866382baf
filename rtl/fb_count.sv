// fb_count: clk_fb rising edges, counted in the clk_fb domain and read in the clk_ref domain.
//
// clk_fb domain: a 4-bit binary counter bcnt counts every rising edge of clk_fb, and the register
// gray holds its Gray code, gray = bin2gray(bcnt), loaded from the same next value, so gray is a
// flop output (no decoding glitch) and changes by exactly one bit at each clk_fb edge.
//
// clk_ref domain: gray goes through two flops (s1, s2), is converted back to binary, and delta is
// the difference of two successive samples, modulo 16: the clk_fb edges counted between them.
//
// Why the crossing is safe: clk_fb's edges are about 5 ns apart or more (an oscillator of at most
// 4 GHz over a ratio of at least 20), far longer than a flop's aperture, so at most one bit of gray
// is changing when s1 samples it. s1 then holds either the old or the new count, never a mix of two
// (a binary count could change several bits at once and be sampled half old, half new). A
// metastable s1 resolves during the full clk_ref period before s2 samples it. The only effect of an
// fb edge close to a clk_ref edge is that it is counted in one clk_ref period or the next; over any
// run of periods no edge is lost or counted twice. Counting is modulo 16, so delta is right as long
// as fewer than 16 clk_fb edges fall in one clk_ref period (at most two can: clk_fb runs at most at
// about 200 MHz against 150 MHz).
//
// Latency, cycle by cycle: delta, as seen by the clk_ref logic just before clk_ref edge k, is the
// number of clk_fb rising edges in [t(k-3), t(k-2)), where t(j) is the time of clk_ref edge j (an fb
// edge at the same instant as a ref edge counts in the period that this edge starts). The logic's
// twin in the model (model/logic_twin.py) reproduces this delay.
//
// Resets: rst_fb_n and rst_ref_n come from the two domains' reset synchronisers; s1, s2 and p
// start from 0 as bcnt and gray do.
`timescale 1ps / 1ps
module fb_count (
    input  logic       clk_fb,
    input  logic       rst_fb_n,
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    output logic [3:0] delta
);
    logic [3:0] bcnt, bnext, gray;
    logic [3:0] s1, s2, b2, p;

    assign bnext = bcnt + 4'd1;

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            bcnt <= '0;
            gray <= '0;
        end else begin
            bcnt <= bnext;
            gray <= bnext ^ (bnext >> 1);
        end
    end

    // Gray to binary: b[i] = xor of gray bits i and above.
    assign b2 = {s2[3], s2[3] ^ s2[2], s2[3] ^ s2[2] ^ s2[1], s2[3] ^ s2[2] ^ s2[1] ^ s2[0]};
    assign delta = b2 - p;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            s1 <= '0;
            s2 <= '0;
            p  <= '0;
        end else begin
            s1 <= gray;
            s2 <= s1;
            p  <= b2;
        end
    end
endmodule
