// lock_det: lock and loss of lock, from clk_ref and clk_fb alone.
//
// While en is high, e is a running count of clk_fb edges less reference cycles: each cycle
// e <= e + delta - 1 (fb_count's delta, the fb edges of one clk_ref period). If phi is the phase of
// clk_fb against clk_ref in reference cycles (fb edges counted from the run's start, less the
// reference cycles), e is floor(phi) to within a constant. The detector keeps the lowest and the
// highest e of the current run (e_lo, e_hi) and calls a span of two or more (e_hi - e_lo >= 2) a slip.
// A slip restarts the run (e, e_lo, e_hi from 0) and, while locked, drops locked and gives a one-cycle
// pulse on lol. locked rises after K x M cycles of one run with no slip, that is K windows of M
// clk_ref cycles in which e's span stays within one.
//
// In lock each fb edge falls next to its reference edge (the detector aligns them), so e stays
// within a pair of adjacent values: one edge a cycle, counted in the period before or after the
// reference edge that it sits beside; the MASH moves the fb edges by a few oscillator cycles around
// it (about 1 ns at most against the 6.67 ns period) and spreads them across that boundary.
//
// What this bounds (f_ref = 150 MHz, M = 256, K = 4):
//   - Lock declared: over the last K x M = 1024 reference cycles phi stayed within an interval under
//     2 reference cycles wide (13.3 ns), so the mean frequency error over them is under
//     2 / 1024 = 1953 ppm (0.195%).
//   - While locked: phi stays within that interval under 2 cycles wide, from the run's start on; a
//     loop whose frequency is off by d (ppm) raises lol within 2e6 / d reference cycles (1 ppm:
//     13.3 ms; 100 ppm: 133 us).
//   - No false loss of lock: a phase that moves by less than one reference cycle (6.67 ns) in all
//     never gives a span of two. A fine-bank step moves the fb phase by a small fraction of a cycle
//     through the loop's response (a frequency step d under 0.1% of the oscillator's, corrected by a
//     loop of about 1 to 2 MHz bandwidth: about d f_ref / (2 pi f_bw), 0.01 to 0.03 of a cycle), so it
//     cannot raise lol (the logic bench's fine_step_no_lol case).
//   - A single cycle slip (phi moving by one cycle and staying) raises lol whenever e has taken both
//     values of its pair since the run began, as it does in lock with the MASH running (the case
//     that the logic bench slips). If the fb edges all stayed on one side of the reference edge (no
//     modulator spread, as at an integer N with frac = 0, or a skew between the detector's and the
//     logic's clocks larger than the spread), e would sit at one value, and a one-cycle slip could move it to the neighbour only;
//     that is seen as a slip once the phase next crosses the boundary. A slip of two cycles or more
//     is always seen.
// win is a one-cycle pulse at the end of every window of M cycles from en's rise (seq counts them
// for its lock time-out). en low clears every register (the run and the windows restart when en
// rises).
// Time to lock from a settled loop: K windows, 4 x 256 cycles = 6.8 us at 150 MHz, as the former
// window-count detector.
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
    localparam int RUN = K * M;                 // cycles of one run with no slip for lock
    localparam int RW  = $clog2(RUN);

    logic [$clog2(M)-1:0] timer;
    logic [RW-1:0]        run;
    // e, e_lo and e_hi lie in -1..1 between cycles (a wider span is a slip and restarts them); one
    // cycle's update adds delta - 1, -1..14: six bits signed hold -2..15.
    logic signed [5:0]    e, e_lo, e_hi, e_n, lo_n, hi_n;
    logic                 slip;

    always_comb begin
        e_n  = e + $signed({2'b00, delta}) - 6'sd1;
        lo_n = (e_n < e_lo) ? e_n : e_lo;
        hi_n = (e_n > e_hi) ? e_n : e_hi;
        slip = (hi_n - lo_n) >= 6'sd2;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer  <= '0;
            run    <= '0;
            e      <= '0;
            e_lo   <= '0;
            e_hi   <= '0;
            locked <= 1'b0;
            lol    <= 1'b0;
            win    <= 1'b0;
        end else if (!en) begin
            timer  <= '0;
            run    <= '0;
            e      <= '0;
            e_lo   <= '0;
            e_hi   <= '0;
            locked <= 1'b0;
            lol    <= 1'b0;
            win    <= 1'b0;
        end else begin
            // windows for seq's time-out
            if (timer == M - 1) begin
                timer <= '0;
                win   <= 1'b1;
            end else begin
                timer <= timer + 1'b1;
                win   <= 1'b0;
            end
            if (slip) begin
                e      <= '0;
                e_lo   <= '0;
                e_hi   <= '0;
                run    <= '0;
                lol    <= locked;
                locked <= 1'b0;
            end else begin
                e    <= e_n;
                e_lo <= lo_n;
                e_hi <= hi_n;
                lol  <= 1'b0;
                if (run == RUN - 1) begin
                    locked <= 1'b1;
                end else begin
                    run <= run + 1'b1;
                end
            end
        end
    end
endmodule
