// lock_det: lock and loss of lock, from clk_ref and clk_fb alone.
//
// While en is high, windows of M clk_ref cycles follow one another without a gap, and the clk_fb
// edges of each (fb_count's delta summed over the window) are compared with M. A window is good
// when |count - M| <= 1: in lock the divider's output keeps pace with the reference, so the count
// is M, or M +- 1 when an edge falls at a window's boundary (the MASH moves the fb edges by a few
// oscillator cycles, well under one reference period). locked rises after K good windows in a
// row; a window that misses by more, while locked, drops locked and gives a one-cycle pulse on
// lol. A window that misses by 2 edges in M = 256 is a mean frequency error of 0.8%, or a phase
// slip of two reference cycles; a fine-bank step (0.05% at most, 1.8 MHz at 3.6 GHz) moves the fb
// phase by about 0.01 of a cycle through the loop's response and cannot raise lol.
// win is a one-cycle pulse at the end of every window (seq counts them for its lock time-out).
// en low clears every register (the windows restart when en rises).
// Time to lock from a settled loop: K windows, 4 x 256 cycles = 6.8 us at 150 MHz.
`timescale 1ps / 1ps
module lock_det #(
    parameter int M = 256,
    parameter int K = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] delta,
    output logic       locked,
    output logic       lol,
    output logic       win
);
    logic [8:0]  timer;
    logic [11:0] cnt, c;
    logic [2:0]  good_run;
    logic        good;

    assign c    = cnt + 12'(delta);
    assign good = (c + 12'd1 >= 12'(M)) && (c <= 12'(M + 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer    <= '0;
            cnt      <= '0;
            good_run <= '0;
            locked   <= 1'b0;
            lol      <= 1'b0;
            win      <= 1'b0;
        end else if (!en) begin
            timer    <= '0;
            cnt      <= '0;
            good_run <= '0;
            locked   <= 1'b0;
            lol      <= 1'b0;
            win      <= 1'b0;
        end else if (timer != 9'(M - 1)) begin
            timer <= timer + 9'd1;
            cnt   <= c;
            lol   <= 1'b0;
            win   <= 1'b0;
        end else begin
            timer <= '0;
            cnt   <= '0;
            win   <= 1'b1;
            if (good) begin
                lol <= 1'b0;
                if (good_run != 3'(K)) good_run <= good_run + 3'd1;
                if (good_run + 3'd1 >= 3'(K)) locked <= 1'b1;
            end else begin
                good_run <= '0;
                lol      <= locked;
                locked   <= 1'b0;
            end
        end
    end
endmodule
