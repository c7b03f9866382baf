// band_search: counter-based coarse calibration of the oscillator's band, with the pump preset.
//
// While it runs, seq holds the pump's output at vmid (preset), so the oscillator sits at its
// mid-tuning frequency, and the divider divides by the programmed N (the MASH runs). A trial band
// is judged by counting clk_fb rising edges over a window of M clk_ref cycles: clk_fb runs at
// f_vco / N, so the count is M * f_vco / (N f_ref) to within one edge; a count above M means that
// the oscillator is faster than the target, and band 0 is the lowest frequency, so a lower band
// is needed.
//
// Search: successive approximation on the 5-bit code, most significant bit first. Each of the
// five steps sets the trial bit, waits S cycles for the bank and the count pipeline to settle,
// counts for M cycles, and clears the bit again if the count is above M. The result is the
// highest band whose count is at most M, and its count is kept (cnt_kept) from the step that
// tried it. If no trial was kept, the result is band 0, which was never counted: one more window
// counts it (verify). The calibration succeeds (ok) when the result's count lies within TOL of M;
// otherwise no band fits (for example an oscillator that cannot reach the target), and done rises
// with ok low. Bounded time: 5 or 6 windows of S + M cycles, whatever clk_fb does (no clk_fb at
// all gives counts of 0, every bit kept, band 31, and a fail).
//
// Resolution: one edge in M = 512 is 0.2% of frequency, finer than the coarse step (0.46% at most
// by the vco bench), and TOL = 4 edges (0.78%) allows one step and the count's quantisation. Time:
// 5 x (32 + 512) = 2720 cycles, 18.1 us at 150 MHz.
//
// Ports: start (one-cycle pulse from seq) starts a search from band 16; run is high while seq is in
// its search state (dropping it abandons the search); delta is fb_count's edge count of one clk_ref
// period. done is a one-cycle pulse (registered) with ok valid at the same time; band is the trial
// or found code; last_cnt the count of the last window (read in a status register).
`timescale 1ps / 1ps
module band_search #(
    parameter int S   = 32,     // settle cycles after each band change
    parameter int M   = 512,    // counting window, clk_ref cycles
    parameter int TOL = 4       // accepted |count - M| for the found band
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        run,
    input  logic [3:0]  delta,
    output logic [4:0]  band,
    output logic        done,
    output logic        ok,
    output logic [12:0] last_cnt
);
    typedef enum logic [1:0] {IDLE = 2'd0, SETTLE = 2'd1, COUNT = 2'd2} state_t;
    state_t      st;
    logic [2:0]  bi;            // trial bit
    logic [9:0]  timer;
    logic [12:0] cnt, cnt_kept, c;
    logic        kept, verify;
    logic        fast;

    assign c    = cnt + 13'(delta);
    assign fast = c > 13'(M);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st       <= IDLE;
            band     <= 5'd16;
            bi       <= 3'd4;
            timer    <= '0;
            cnt      <= '0;
            cnt_kept <= '0;
            kept     <= 1'b0;
            verify   <= 1'b0;
            done     <= 1'b0;
            ok       <= 1'b0;
            last_cnt <= '0;
        end else if (start) begin
            st     <= SETTLE;
            band   <= 5'd16;
            bi     <= 3'd4;
            timer  <= '0;
            cnt    <= '0;
            kept   <= 1'b0;
            verify <= 1'b0;
            done   <= 1'b0;
            ok     <= 1'b0;
        end else if (!run) begin
            st   <= IDLE;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            case (st)
                SETTLE: begin
                    if (timer == 10'(S - 1)) begin
                        st    <= COUNT;
                        timer <= '0;
                        cnt   <= '0;
                    end else begin
                        timer <= timer + 10'd1;
                    end
                end
                COUNT: begin
                    if (timer != 10'(M - 1)) begin
                        timer <= timer + 10'd1;
                        cnt   <= c;
                    end else begin
                        timer    <= '0;
                        last_cnt <= c;
                        if (verify) begin
                            // band 0, counted once more: it must lie within TOL of M.
                            ok   <= (c <= 13'(M + TOL)) && (c + 13'(TOL) >= 13'(M));
                            done <= 1'b1;
                            st   <= IDLE;
                        end else begin
                            logic [4:0] code;
                            logic       kept_n;
                            logic [12:0] ck;
                            code   = band;
                            kept_n = kept;
                            ck     = cnt_kept;
                            if (fast) begin
                                code[bi] = 1'b0;
                            end else begin
                                kept_n = 1'b1;
                                ck     = c;
                            end
                            kept     <= kept_n;
                            cnt_kept <= ck;
                            if (bi != 3'd0) begin
                                code[bi - 3'd1] = 1'b1;
                                bi <= bi - 3'd1;
                                st <= SETTLE;
                            end else if (kept_n) begin
                                // the result was counted when it was tried: its count is ck <= M.
                                ok   <= (ck + 13'(TOL) >= 13'(M));
                                done <= 1'b1;
                                st   <= IDLE;
                            end else begin
                                verify <= 1'b1;
                                st     <= SETTLE;
                            end
                            band <= code;
                        end
                    end
                end
                default: ;
            endcase
        end
    end
endmodule
