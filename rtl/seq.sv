// seq: start-up sequencer, lock supervision and relock.
//
// States (st, read in the status register):
//   OFF    (0)  enable low: bias powered down (pd high), pump preset. Left for PRESET when enable is high.
//   PRESET (1)  bias on (pd low), pump output tied to vmid (preset high), fine code at the middle:
//               T_PRESET cycles for the bias, the oscillator and vtune to settle at vmid (below).
//   SEARCH (2)  band_search runs (preset still high). Its done pulse leads to ACQ (ok, cal_done set)
//               or FAIL (no band fits, cal_fail set).
//   ACQ    (3)  preset released: the loop acquires; lock_det counts its windows. locked leads to
//               LOCKED; with no lock after ACQ_WIN windows the search is run again from PRESET, and
//               after MAX_TRIES such attempts seq stops in FAIL with cal_fail set.
//   LOCKED (4)  lock high, drift tracking on. A lol pulse from lock_det sets the sticky lol flag and
//               leads back to PRESET and the band search (auto_relock high) or to ACQ (low).
//   FAIL   (5)  pump preset, bias on, codes held; left only by relock, or enable low.
//   The unused codes 6 and 7 lead to OFF.
// In any state, enable low leads to OFF, and a relock command (the control register's write-only
// bit) to PRESET. With the band in manual mode (man_band_en), PRESET leads straight to ACQ.
// cal_done and cal_fail clear when a search starts. lol is sticky: set by a loss of lock, cleared
// by writing one to its status bit (clr_lol); a relock does not clear it, so that it records the
// event.
// Bounded: every state but OFF, LOCKED and FAIL is left within a fixed number of cycles:
// PRESET after T_PRESET, SEARCH after band_search's 6 windows at most, ACQ after ACQ_WIN windows.
//
// T_PRESET, the hold before the band search's first trial: vtune must have come from where
// power-down or a loss of lock left it (vdd after power-down; 0 V in the model's cold start) to near
// vmid before the first trial's count starts, T_PRESET + S cycles after pd falls (S = 8,
// band_search's settle cycles after a band change), so that the settling error is small beside the
// count's own one-edge quantisation.
//   - One count of the search (one clk_fb edge in its 512-cycle window) is f_vco / 512: 6.86 MHz at
//     the output range's bottom, 3.51 GHz. With the oscillator's gain at most 130 MHz/V (75 to
//     130 MHz/V over the bands and corners) that is 52.7 mV of vtune or more: half a count 26.4 mV,
//     a quarter 13.2 mV.
//   - The preset path: vmid (the bias cell's divider, 0.43 to 0.53 kohm of source resistance) through
//     the pump's preset switch MTN/MTP (2u/0.13u and 4u/0.13u) into the filter, whose C2 (147 pF)
//     hangs behind R1 (10.0 kohm). Measured on the bias_dc bench's deck (the bias cell, the preset
//     switch and the drawn filter, transistors (schematic)) with vtune saved, from the filter at vdd
//     as power-down leaves it (design runs of a script not kept in the repository, on the tree of
//     commit de5c395): vtune comes within 13.2 mV of vmid 2.57 to 3.82 us after pd's fall at fast and
//     typical, -40 and 105 C, 6.51 us at slow, 105 C, and 13.90 us at slow, -40 C, where the switch
//     (0.57 V of a 1.14 V supply on both devices, each barely on) leaves a tail decaying with about
//     5.4 us (1.2 to 2.7 us at the other five points); within 26.4 mV at slow, -40 C after 10.22 us.
//   - T_PRESET = 1736 (11.57 us): the first count starts 1736 + 8 = 1744 cycles, 11.63 us, after pd's fall,
//     1.14 times the slowest point's time to half a count (10.22 us). vtune is then 20.3 mV from vmid at
//     slow, -40 C (0.38 of a count at 130 MHz/V, 0.22 at 75 MHz/V) and within 1.8 mV (0.03 of a count)
//     at the other five points. A quarter of a count at slow, -40 C would need 13.90 us and margin,
//     a first count about 390 cycles (2.6 us) later, which the longest cold start below (39.24 us)
//     cannot take within the specification's 40 us: a stronger preset switch shortens that corner's
//     tail, the hold does not.
//   - Those transistor runs had the filter's R1 at 10.0 kohm. With 12.2 kohm the model bench's cold
//     start at slow, -40 C (the preset path measured there: 16.2 kohm of vmid's source and the switch,
//     a time constant of 4.86 us) leaves vtune 28.6 mV below vmid when the first count starts, 0.54 of a
//     count at 130 MHz/V (model, on the block measurements of commit ad8e600); 2.8 mV at slow, 105 C.
//   - With the former 256 cycles the first count started 1.92 us after pd's fall, with vtune 21 to
//     123 mV from vmid (0.4 to 2.3 counts; the same runs).
//   - Cost: the hold is paid on every pass through PRESET (cold start, relock, a new attempt after a
//     failed acquisition). The cold start from reset locks 5366 cycles (35.77 us) after reset where the
//     search takes five windows, and 5886 cycles (39.24 us) where every trial is fast and band 0 is
//     counted in a sixth (at the fast corner, -40 C, N = 23.40 to 23.43), under the specification's
//     40 us by 0.76 us (model with the logic: the model bench's cold starts over N at every corner and
//     temperature end, the logic bench's cold starts).
`timescale 1ps / 1ps
module seq #(
    parameter int T_PRESET  = 1736,
    parameter int ACQ_WIN   = 16,
    parameter int MAX_TRIES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       auto_relock,
    input  logic       relock,
    input  logic       man_band_en,
    input  logic       sb_done,
    input  logic       sb_ok,
    input  logic       ld_locked,
    input  logic       ld_lol,
    input  logic       ld_win,
    input  logic       clr_lol,
    output logic [2:0] st,
    output logic       sb_start,
    output logic       sb_run,
    output logic       ld_en,
    output logic       fine_mid,
    output logic       lol,
    output logic       cal_done,
    output logic       cal_fail
);
    localparam logic [2:0] OFF = 3'd0, PRESET = 3'd1, SEARCH = 3'd2, ACQ = 3'd3, LOCKED = 3'd4, FAIL = 3'd5;

    logic [10:0] timer;
    logic [4:0] acq_cnt;
    logic [1:0] tries;
    logic       lol_set;

    assign sb_start = enable && !relock && st == PRESET && timer == 11'(T_PRESET - 1) && !man_band_en;
    assign sb_run   = st == SEARCH;
    assign ld_en    = st == ACQ || st == LOCKED;
    assign fine_mid = st == OFF || st == PRESET || st == SEARCH;
    assign lol_set  = enable && !relock && st == LOCKED && ld_lol;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st       <= OFF;
            timer    <= '0;
            acq_cnt  <= '0;
            tries    <= '0;
            lol      <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            lol <= lol_set | (lol & ~clr_lol);
            if (!enable) begin
                st <= OFF;
            end else if (relock) begin
                st    <= PRESET;
                timer <= '0;
                tries <= '0;
            end else begin
                case (st)
                    OFF: begin
                        st    <= PRESET;
                        timer <= '0;
                        tries <= '0;
                    end
                    PRESET: begin
                        if (timer == 11'(T_PRESET - 1)) begin
                            if (man_band_en) begin
                                st      <= ACQ;
                                acq_cnt <= '0;
                            end else begin
                                st       <= SEARCH;
                                cal_done <= 1'b0;
                                cal_fail <= 1'b0;
                            end
                        end else begin
                            timer <= timer + 11'd1;
                        end
                    end
                    SEARCH: begin
                        if (sb_done) begin
                            if (sb_ok) begin
                                st       <= ACQ;
                                acq_cnt  <= '0;
                                cal_done <= 1'b1;
                            end else begin
                                st       <= FAIL;
                                cal_fail <= 1'b1;
                            end
                        end
                    end
                    ACQ: begin
                        if (ld_locked) begin
                            st    <= LOCKED;
                            tries <= '0;
                        end else if (ld_win) begin
                            if (acq_cnt != 5'(ACQ_WIN - 1)) begin
                                acq_cnt <= acq_cnt + 5'd1;
                            end else if (tries == 2'(MAX_TRIES - 1)) begin
                                st       <= FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                tries <= tries + 2'd1;
                                st    <= PRESET;
                                timer <= '0;
                            end
                        end
                    end
                    LOCKED: begin
                        if (ld_lol) begin
                            if (auto_relock) begin
                                st    <= PRESET;
                                timer <= '0;
                            end else begin
                                st      <= ACQ;
                                acq_cnt <= '0;
                            end
                        end
                    end
                    FAIL: ;
                    default: st <= OFF;   // the unused codes 6 and 7 cannot hold the sequencer
                endcase
            end
        end
    end
endmodule
