// ratio_fb: the divider's ratio register in the clk_fb domain, with the MASH 1-1-1 fed by the
// register block's N, and the crossing of N from the clk_ref domain.
//
//   ratio = nint + dn - 16, so that the divider divides by N = 16 + ratio = nint + dn,
// saturated to 20..29 (ratio 4..13) as in mash_ratio; the register block refuses any N outside
// 23.4..24.6, so saturation is never reached from an accepted N.
//
// Crossing of nint and frac (25 bits, clk_ref to clk_fb): a request/acknowledge handshake with a
// toggle. In the clk_ref domain, when no transfer is in flight (req equal to the synchronised ack)
// and the register block's value differs from the held one, the value is copied into hold and req
// toggles at the same edge. hold stays unchanged until ack has returned. In the clk_fb domain req
// passes two flops (q1, q2); when q2 differs from q3 (its delay) the fb domain loads hold, which has
// been stable for at least two clk_fb cycles by then, so every bit is taken from one value. q3 is the
// acknowledge, returned to clk_ref through two flops (a1, a2). Only single-bit toggles cross
// unsynchronised paths, and each goes through two flops. A new value reaches the MASH within about
// four clk_fb and three clk_ref cycles; while clk_fb is stopped (oscillator off) the transfer waits.
//
// ratio is registered on clk_fb: it changes right after each rising edge of the divider output,
// when the divider takes its next ratio. rst_fb_n (the clk_fb domain's synchronised reset) clears
// the MASH, sets the fb copy of N to its reset value (24 + 314573 / 2^20) and ratio to 8.
`timescale 1ps / 1ps
module ratio_fb #(
    parameter int W = 20
) (
    input  logic         clk_ref,
    input  logic         rst_ref_n,
    input  logic [4:0]   nint,
    input  logic [W-1:0] frac,
    input  logic         clk_fb,
    input  logic         rst_fb_n,
    output logic [3:0]   ratio
);
    localparam logic [4:0]   NINT0 = 5'd24;
    localparam logic [W-1:0] FRAC0 = W'(314573);
    localparam int NMIN = 20;
    localparam int NMAX = 29;

    logic         q1, q2, q3;   // clk_fb side: req synchronised (q1, q2) and delayed (q3, the ack)

    // clk_ref side
    logic [4:0]   hold_nint;
    logic [W-1:0] hold_frac;
    logic         req, a1, a2;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            hold_nint <= NINT0;
            hold_frac <= FRAC0;
            req       <= 1'b0;
            a1        <= 1'b0;
            a2        <= 1'b0;
        end else begin
            a1 <= q3;
            a2 <= a1;
            if (req == a2 && (nint != hold_nint || frac != hold_frac)) begin
                hold_nint <= nint;
                hold_frac <= frac;
                req       <= ~req;
            end
        end
    end

    // clk_fb side
    logic [4:0]   nint_fb;
    logic [W-1:0] frac_fb;
    logic signed [3:0] dn;
    logic signed [6:0] n_next;
    logic [3:0]   ratio_next;

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            q1      <= 1'b0;
            q2      <= 1'b0;
            q3      <= 1'b0;
            nint_fb <= NINT0;
            frac_fb <= FRAC0;
        end else begin
            q1 <= req;
            q2 <= q1;
            q3 <= q2;
            if (q2 != q3) begin
                nint_fb <= hold_nint;
                frac_fb <= hold_frac;
            end
        end
    end

    mash111 #(.W(W)) u_mash (
        .clk  (clk_fb),
        .rst_n(rst_fb_n),
        .frac (frac_fb),
        .dn   (dn)
    );

    assign n_next = $signed({2'b00, nint_fb}) + 7'(dn);
    always_comb begin
        if (n_next < 7'sd20)       ratio_next = 4'(NMIN - 16);
        else if (n_next > 7'sd29)  ratio_next = 4'(NMAX - 16);
        else                       ratio_next = 4'(n_next - 7'sd16);
    end

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) ratio <= 4'(NINT0 - 5'd16);
        else           ratio <= ratio_next;
    end
endmodule
