// drift: fine-bank tracker on the window monitor's hi and lo.
//
// vtmon gives hi = vtune above vthi and lo = vtune below vtlo (the bias cell's 14/24 and 10/24 of vdd,
// 0.70 and 0.50 V at 1.2 V); they arrive here
// through two flops each (in uvula_ctrl), as hi_s and lo_s. A sample counter for each (hcnt, lcnt)
// counts consecutive high samples and saturates at F: a level counts only after F cycles in a row,
// which filters the comparator's decisions near a threshold.
// A high vtune means the loop is pulling a slow oscillator up, and a higher fine code is a higher
// frequency (the fine bank switches units off), so hi steps fine up by one unit and lo steps it
// down by one, each time letting the loop bring vtune back towards the middle of the window.
// After a step nothing moves for HOLD cycles (6.8 us, 4.6 times the 1.47 us time constant R1 C2 of
// the filter's zero, which lies at about 108 kHz: the lpf cell's R1 = 10.0 kohm and C2 = 147.2 pF,
// ngspice's values at typical), so that vtune has settled before it is judged again.
// The fine code is FINE_W bits, binary: 0 .. FINE_TOP (2^FINE_W - 1), FINE_MID = 2^(FINE_W - 1) the
// middle (0..31 and 16 with FINE_W = 5). At FINE_TOP with hi, or 0 with lo, the code stays and the
// sticky flag sat_hi or sat_lo is set (cleared by clr_hi / clr_lo, the status register's
// write-one-to-clear bits).
// en low (seq not locked, or the fine code in manual mode) stops the tracker: counters cleared and
// the hold-off preloaded, so that the first step after lock waits HOLD cycles; mid high (seq
// powered down, presetting or searching) sets the code to FINE_MID.
`timescale 1ps / 1ps
module drift #(
    parameter int F      = 4,
    parameter int HOLD   = 1024,
    parameter int FINE_W = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       mid,
    input  logic       hi_s,
    input  logic       lo_s,
    input  logic       clr_hi,
    input  logic       clr_lo,
    output logic [FINE_W-1:0] fine,
    output logic       sat_hi,
    output logic       sat_lo
);
    localparam logic [FINE_W-1:0] FINE_MID = 1 << (FINE_W - 1);
    localparam logic [FINE_W-1:0] FINE_TOP = '1;

    logic [2:0]  hcnt, lcnt;
    logic [10:0] hold;
    logic        set_hi, set_lo;

    always_comb begin
        set_hi = en && hold == '0 && hcnt == 3'(F) && fine == FINE_TOP;
        set_lo = en && hold == '0 && hcnt != 3'(F) && lcnt == 3'(F) && fine == '0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine   <= FINE_MID;
            hcnt   <= '0;
            lcnt   <= '0;
            hold   <= 11'(HOLD - 1);
            sat_hi <= 1'b0;
            sat_lo <= 1'b0;
        end else begin
            sat_hi <= set_hi | (sat_hi & ~clr_hi);
            sat_lo <= set_lo | (sat_lo & ~clr_lo);
            if (!en) begin
                hcnt <= '0;
                lcnt <= '0;
                hold <= 11'(HOLD - 1);
                if (mid) fine <= FINE_MID;
            end else begin
                hcnt <= hi_s ? ((hcnt == 3'(F)) ? hcnt : hcnt + 3'd1) : 3'd0;
                lcnt <= lo_s ? ((lcnt == 3'(F)) ? lcnt : lcnt + 3'd1) : 3'd0;
                if (hold != '0) begin
                    hold <= hold - 11'd1;
                end else if (hcnt == 3'(F)) begin
                    if (fine != FINE_TOP) begin
                        fine <= fine + 1'b1;
                        hold <= 11'(HOLD - 1);
                    end
                end else if (lcnt == 3'(F)) begin
                    if (fine != '0) begin
                        fine <= fine - 1'b1;
                        hold <= 11'(HOLD - 1);
                    end
                end
            end
        end
    end
endmodule
