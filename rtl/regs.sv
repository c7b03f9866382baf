// regs: APB register block of uvula_ctrl, with the band-to-icp table.
//
// APB (AMBA 3 APB), zero wait states: pready is always high; a transfer's access phase
// (psel and penable high) completes at the clk_ref edge that ends it. A write takes effect at that
// edge. pslverr rises in the access phase of a transfer that is refused, and a refused write
// changes nothing: an address that is not in the map below (or not word-aligned), a write to a
// read-only register, a write with a reserved bit set, or a ratio outside the specification's
// range. A read of an unknown address is refused too, with prdata 0. prdata is 0 outside a read's
// access phase.
//
// Register map (byte addresses on paddr[7:0]; reset values in hexadecimal)
//
// | address | name    | access | bits    | field       | reset | meaning |
// |---------|---------|--------|---------|-------------|-------|---------|
// | 0x00    | CTRL    | RW     | 0       | enable      | 1     | 1: run (start-up sequence from reset); 0: bias powered down, sequencer off |
// |         |         | W      | 1       | relock      | 0     | write 1: start again from the preset and the band search (reads 0) |
// |         |         | RW     | 2       | auto_relock | 1     | 1: a loss of lock leads to the band search again; 0: to acquisition alone |
// | 0x04    | RATIO   | RW     | 24:20   | nint        | 24    | integer part of N; N = nint + frac / 2^20 |
// |         |         | RW     | 19:0    | frac        | 4CCCD | fraction (314573 / 2^20 = 0.3: N = 24.3 at reset); keep it odd for the MASH's long period |
// |         |         |        |         |             |       | refused unless 24536678 <= bits 24:0 <= 25794970, i.e. N from 23.4 to 24.6 (the specification's output range) to the nearest 2^-20, which keeps N + dn inside 20..29 |
// | 0x08    | MANUAL  | RW     | 4:0     | man_band    | 10    | band used when band_en is 1 (the search is skipped) |
// |         |         | RW     | 12:8    | man_fine    | 10    | fine code 0..31 used when fine_en is 1 (the drift tracker is off) |
// |         |         | RW     | 19:16   | man_icp     | 3     | pump code used when icp_en is 1 (instead of the table) |
// |         |         | RW     | 24      | band_en     | 0     | manual band |
// |         |         | RW     | 25      | fine_en     | 0     | manual fine code |
// |         |         | RW     | 26      | icp_en      | 0     | manual pump code |
// | 0x0C    | STATUS  | R      | 0       | lock        | 0     | locked (sequencer in its locked state) |
// |         |         | R/W1C  | 1       | lol         | 0     | a loss of lock happened (sticky; write 1 to clear) |
// |         |         | R      | 2       | cal_fail    | 0     | the last band search found no band that fits, or acquisition failed three times |
// |         |         | R      | 3       | cal_done    | 0     | the last band search succeeded |
// |         |         | R/W1C  | 4       | sat_hi      | 0     | the drift tracker wanted a fine code above 31 (sticky) |
// |         |         | R/W1C  | 5       | sat_lo      | 0     | the drift tracker wanted a fine code below 0 (sticky) |
// |         |         | R      | 10:8    | state       | 0     | sequencer: 0 off, 1 preset, 2 search, 3 acquire, 4 locked, 5 fail |
// |         |         | R      | 20:16   | band        | 10    | band code driven to the oscillator |
// |         |         | R      | 28:24   | fine        | 10    | fine code driven to the oscillator (0..31, 16 the middle) |
// |         |         |        |         |             |       | a write with any bit but 1, 4 and 5 set is refused |
// | 0x10    | CALCNT  | R      | 12:0    | count       | 0     | the band that the last band search ended on: its clk_fb edges in a window of 512 clk_ref cycles (M = 512 at the target), written when the search ends (ok or not), held through the next search until it ends (any write refused) |
// | 0x80 + 4 b | ICP[b] | RW   | 3:0     | icp         | 4 or 3 | pump code for band b = 0..31, at 0x80..0xFC: 4 on bands 0..14, 3 on 15..31 (ICP_TABLE_RESET below) |
//
// Reserved bits read 0. No two fields of a register share a bit: MANUAL's man_fine (bits 8 +
// FINE_W - 1 .. 8) ends below man_icp (19:16) for FINE_W up to 8, STATUS's fine (24 + FINE_W - 1 .. 24)
// fits in 31:24 for FINE_W up to 8; FINE_W = 5 gives 12:8 and 28:24.
//
// The band-to-icp table's reset values are the line ICP_TABLE_RESET below, band 0 first; the loop
// model reads that line. Code 3 (four units of the bias cell's unit current, 95 uA at typical, 27 C)
// on most bands; 4 (five units) on bands 0..14, which the fast corner uses across the output range and
// where its loop gain is lowest: with 3 on bands 12..14 the fast corner at -40 C gave 1.00 to 1.14 MHz
// there, under 1.024 MHz (5% inside the specification's 0.975 MHz); with 4, 1.17 to 1.45 MHz over its
// bands. The model's loop dynamics with each corner's blocks measured at -40 C, its own temperature and
// 105 C (fast, typical, slow; transistors (schematic) blocks, model loop; design runs of a script not kept
// in the repository, on the tree of commit 8e71337, where this was written) give 1.10 to 1.85 MHz and 67.6
// to 73.3 deg over the bands that cover 3.51..3.69 GHz, inside 1.024 to 1.929 MHz; the highest, 1.85 MHz,
// is typical at 105 C on band 14. Band 16's code is also the logic's reset code (uvula_ctrl). Icarus 13 has no array parameters ("sorry: unpacked array parameters are
// not supported yet"), so under Icarus the same table is a variable initialised from an identical
// line (ICP_TABLE_RESET_ICARUS); a test holds the two lines equal.
`timescale 1ps / 1ps
module regs #(
    parameter int FINE_W = 5            // fine code width (uvula_ctrl's)
) (
    input  logic        clk,
    input  logic        rst_n,
    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // control
    output logic        enable,
    output logic        auto_relock,
    output logic        relock,
    output logic [4:0]  nint,
    output logic [19:0] frac,
    output logic [4:0]  man_band,
    output logic [FINE_W-1:0] man_fine,
    output logic [3:0]  man_icp,
    output logic        man_band_en,
    output logic        man_fine_en,
    output logic        man_icp_en,
    output logic        clr_lol,
    output logic        clr_sat_hi,
    output logic        clr_sat_lo,
    // table look-up
    input  logic [4:0]  tab_band,
    output logic [3:0]  tab_icp,
    // status
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic        cal_done,
    input  logic        sat_hi,
    input  logic        sat_lo,
    input  logic [2:0]  state,
    input  logic [4:0]  band,
    input  logic [FINE_W-1:0] fine,
    input  logic [12:0] cal_cnt
);
    localparam logic [24:0] RATIO_MIN = 25'd24536678;   // floor(23.4 * 2^20)
    localparam logic [24:0] RATIO_MAX = 25'd25794970;   // ceil(24.6 * 2^20)
    localparam logic [31:0] STATUS_W1C = 32'h0000_0032;
    localparam logic [31:0] FINE_MASK  = (32'd1 << FINE_W) - 32'd1;
    localparam logic [31:0] MANUAL_RW  = 32'h070F_001F | (FINE_MASK << 8);
    localparam logic [FINE_W-1:0] FINE_MID = 1 << (FINE_W - 1);

    localparam logic [7:0] A_CTRL = 8'h00, A_RATIO = 8'h04, A_MANUAL = 8'h08, A_STATUS = 8'h0C,
                           A_CALCNT = 8'h10;

`ifndef __ICARUS__
    localparam logic [3:0] ICP_TABLE_RESET [32] = '{4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3};
`else
    logic [3:0] ICP_TABLE_RESET_ICARUS [32] = '{4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3};
`endif

    logic [3:0]  icp_tab [32];
    logic        access, wr, known, refused;
    logic        is_icp;
    logic [31:0] rdata;

    assign pready = 1'b1;
    assign access = psel && penable;
    assign is_icp = paddr[7] && paddr[1:0] == 2'b00;   // 0x80..0xFC

    always_comb begin
        known   = 1'b1;
        refused = 1'b0;
        rdata   = '0;
        if (is_icp) begin
            rdata   = {28'd0, icp_tab[paddr[6:2]]};
            refused = pwrite && pwdata[31:4] != '0;
        end else begin
            case (paddr)
                A_CTRL: begin
                    rdata   = {29'd0, auto_relock, 1'b0, enable};
                    refused = pwrite && pwdata[31:3] != '0;
                end
                A_RATIO: begin
                    rdata   = {7'd0, nint, frac};
                    refused = pwrite && (pwdata[31:25] != '0 || pwdata[24:0] < RATIO_MIN || pwdata[24:0] > RATIO_MAX);
                end
                A_MANUAL: begin
                    rdata   = {5'd0, man_icp_en, man_fine_en, man_band_en, 4'd0, man_icp, 8'd0, 3'd0, man_band}
                              | (32'(man_fine) << 8);
                    refused = pwrite && (pwdata & ~MANUAL_RW) != '0;
                end
                A_STATUS: begin
                    rdata   = (32'(fine) << 24)
                              | {8'd0, 3'd0, band, 5'd0, state, 2'd0, sat_lo, sat_hi, cal_done, cal_fail, lol, lock};
                    refused = pwrite && (pwdata & ~STATUS_W1C) != '0;
                end
                A_CALCNT: begin
                    rdata   = {19'd0, cal_cnt};
                    refused = pwrite;
                end
                default: known = 1'b0;
            endcase
        end
    end

    assign pslverr    = access && (!known || refused);
    assign prdata     = (access && !pwrite && known) ? rdata : '0;
    assign wr         = access && pwrite && known && !refused;
    assign clr_lol    = wr && paddr == A_STATUS && pwdata[1];
    assign clr_sat_hi = wr && paddr == A_STATUS && pwdata[4];
    assign clr_sat_lo = wr && paddr == A_STATUS && pwdata[5];
    assign tab_icp    = icp_tab[tab_band];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b1;
            auto_relock <= 1'b1;
            relock      <= 1'b0;
            nint        <= 5'd24;
            frac        <= 20'd314573;
            man_band    <= 5'd16;
            man_fine    <= FINE_MID;
            man_icp     <= 4'd3;
            man_band_en <= 1'b0;
            man_fine_en <= 1'b0;
            man_icp_en  <= 1'b0;
            for (int b = 0; b < 32; b++) begin
`ifdef __ICARUS__
                icp_tab[b] <= ICP_TABLE_RESET_ICARUS[b];
`else
                icp_tab[b] <= ICP_TABLE_RESET[b];
`endif
            end
        end else begin
            relock <= wr && paddr == A_CTRL && pwdata[1];
            if (wr) begin
                if (is_icp) begin
                    icp_tab[paddr[6:2]] <= pwdata[3:0];
                end else begin
                    case (paddr)
                        A_CTRL: begin
                            enable      <= pwdata[0];
                            auto_relock <= pwdata[2];
                        end
                        A_RATIO: begin
                            nint <= pwdata[24:20];
                            frac <= pwdata[19:0];
                        end
                        A_MANUAL: begin
                            man_band    <= pwdata[4:0];
                            man_fine    <= pwdata[8 +: FINE_W];
                            man_icp     <= pwdata[19:16];
                            man_band_en <= pwdata[24];
                            man_fine_en <= pwdata[25];
                            man_icp_en  <= pwdata[26];
                        end
                        default: ;
                    endcase
                end
            end
        end
    end
endmodule
