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
// counts for M cycles, and clears the bit again if the count is above M ("fast"). S = 8: the new code
// reaches the oscillator one edge later (uvula_ctrl's output flop) and the clk_fb edges of the first
// period on it reach delta three edges after that, so from S = 3 on the window counts only periods
// on the new band; the other five periods (33 ns) are for the oscillator and vtune after the change
// (the bank's plates settle within 2.7 ns in the vco bench; vtune's C3 behind R3, about 14 ns), whose
// transients move the count by their frequency error's integral, far under one clk_fb edge. The
// first trial's band (16) is set when seq leaves its preset hold, whose T_PRESET holds vtune's
// settling before that trial's count (rtl/seq.sv). That finds b, the
// highest band whose count is at most M (b = 0 if every trial was fast), with cnt_kept the count of
// the last trial kept, which is b's. The count of b + 1 is known too: b + 1 is the last trial judged
// fast (the trial at b's lowest zero bit is b with its trailing ones cleared and that bit set, which is
// b + 1, and every later trial was kept), and its count is kept as cnt_fast (with fast_band, its
// code). Counts rise with the band, so the band whose count lies nearest M is b or b + 1.
//
// Nearest band: the result is b + 1 if |count(b + 1) - M| < |count(b) - M|, else b (a tie keeps b,
// the band whose count is at most M). If no trial was fast (b = 31), b is the result. If no trial was
// kept, b = 0 was never counted: one more window counts it (verify) and the same rule picks band 0 or
// band 1. With the preset at vmid the loop then settles with vtune within about half a coarse step
// (plus half a count) of vmid, where the former rule (b alone) left it from 0 to one coarse step
// above. The calibration succeeds (ok) when the result's count lies within TOL of M; otherwise no
// band fits (for example an oscillator that cannot reach the target), and done rises with ok low.
// last_cnt (the CALCNT register) is the result's count, written when done rises, whether ok or not,
// and held until the next search ends. Bounded time: 5 or 6 windows of S + M cycles, whatever clk_fb
// does (no clk_fb at all gives counts of 0, every bit kept, band 31, and a fail).
//
// Resolution: one edge in M = 512 is 0.2% of frequency, finer than the coarse step (0.46% at most
// by the vco bench), and TOL = 4 edges (0.78%) allows one step and the count's quantisation. Time:
// 5 x (8 + 512) = 2600 cycles, 17.3 us at 150 MHz (6 windows, 3120 cycles, 20.8 us, when band 0 is
// verified).
//
// Ports: start (one-cycle pulse from seq) starts a search from band 16; run is high while seq is in
// its search state (dropping it abandons the search); delta is fb_count's edge count of one clk_ref
// period. done is a one-cycle pulse (registered) with ok valid at the same time; band is the trial
// or found code; last_cnt the result's count (read in a status register).
`timescale 1ps / 1ps
module band_search #(
    parameter int S   = 8,      // settle cycles after each band change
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
    logic [12:0] cnt, cnt_kept, cnt_fast, c;
    logic [4:0]  fast_band;
    logic        kept, any_fast, verify;
    logic        fast;

    assign c    = cnt + 13'(delta);
    assign fast = c > 13'(M);

    // |count - M|
    function automatic logic [12:0] miss(input logic [12:0] n);
        return (n > 13'(M)) ? n - 13'(M) : 13'(M) - n;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st       <= IDLE;
            band     <= 5'd16;
            bi       <= 3'd4;
            timer    <= '0;
            cnt      <= '0;
            cnt_kept <= '0;
            cnt_fast <= '0;
            fast_band <= '0;
            kept     <= 1'b0;
            any_fast <= 1'b0;
            verify   <= 1'b0;
            done     <= 1'b0;
            ok       <= 1'b0;
            last_cnt <= '0;
        end else if (start) begin
            st       <= SETTLE;
            band     <= 5'd16;
            bi       <= 3'd4;
            timer    <= '0;
            cnt      <= '0;
            kept     <= 1'b0;
            any_fast <= 1'b0;
            verify   <= 1'b0;
            done     <= 1'b0;
            ok       <= 1'b0;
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
                        timer <= '0;
                        if (verify) begin
                            // band 0, counted once more; band 1 was the last trial, judged fast.
                            if (miss(cnt_fast) < miss(c)) begin
                                band     <= fast_band;
                                last_cnt <= cnt_fast;
                                ok       <= miss(cnt_fast) <= 13'(TOL);
                            end else begin
                                last_cnt <= c;
                                ok       <= miss(c) <= 13'(TOL);
                            end
                            done <= 1'b1;
                            st   <= IDLE;
                        end else begin
                            logic [4:0]  code;
                            logic        kept_n, fast_n;
                            logic [12:0] ck, cf;
                            logic [4:0]  fb;
                            code   = band;
                            kept_n = kept;
                            fast_n = any_fast;
                            ck     = cnt_kept;
                            cf     = cnt_fast;
                            fb     = fast_band;
                            if (fast) begin
                                code[bi] = 1'b0;
                                fast_n   = 1'b1;
                                cf       = c;
                                fb       = band;
                            end else begin
                                kept_n = 1'b1;
                                ck     = c;
                            end
                            kept      <= kept_n;
                            any_fast  <= fast_n;
                            cnt_kept  <= ck;
                            cnt_fast  <= cf;
                            fast_band <= fb;
                            if (bi != 3'd0) begin
                                code[bi - 3'd1] = 1'b1;
                                bi <= bi - 3'd1;
                                st <= SETTLE;
                            end else if (kept_n) begin
                                // b = code, counted when it was tried (ck); b + 1 = fb (cf) if a
                                // trial was fast.
                                if (fast_n && miss(cf) < miss(ck)) begin
                                    code     = fb;
                                    last_cnt <= cf;
                                    ok       <= miss(cf) <= 13'(TOL);
                                end else begin
                                    last_cnt <= ck;
                                    ok       <= miss(ck) <= 13'(TOL);
                                end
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
