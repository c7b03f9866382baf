// uvula_ctrl: the control logic of UVULA-TICK, clocked by clk_ref (150 MHz).
//
// Blocks: regs (APB registers and the band-to-icp table), seq (start-up sequencer and relock),
// band_search (counter-based coarse calibration), lock_det (lock and loss of lock), drift (fine-bank
// tracker on vtmon's hi and lo), and, in the clk_fb domain, ratio_fb (the MASH 1-1-1 and the
// divider's ratio register). fb_count carries clk_fb's edge count into the clk_ref domain.
//
// Clock domains and crossings
//   clk_ref: everything but the two below. clk_fb: fb_count's counter, ratio_fb's fb side.
//   clk_fb -> clk_ref: the edge count, as a Gray-coded counter sampled by two flops (fb_count).
//   clk_ref -> clk_fb: N (nint, frac), through ratio_fb's toggle handshake.
//   hi, lo (vtmon, clocked by its own comparator clock): two flops each into clk_ref.
//   rst_n: asynchronous, active low; each domain has its own synchroniser (rst_sync), so each
//   asserts at once and releases two of its own clock edges after rst_n rises.
//
// Outputs to the analog are flops (no decoding glitch reaches a bank switch or the pump):
//   band, fine: the found/tracked codes, or the manual codes when their override is on; fine is
//   FINE_W = 5 bits, binary, 0..31, 16 the middle (the oscillator's fine bank fine[4:0]);
//   icp: the table's code for the band being driven (one cycle after band), or the manual code;
//   preset: high except when acquiring or locked; pd: high only when the sequencer is off;
//   lock: the sequencer is locked; lol, cal_fail, cal_done: seq's flags.
//
// Cycle timing (the model's twin, model/logic_twin.py, reproduces it cycle for cycle): after
// rst_n rises, the clk_ref logic leaves reset at its second clk_ref edge; the clk_fb counter counts
// from the third clk_fb edge. An input sampled at clk_ref edge k (hi, lo, or clk_fb edges in the
// period that ends at edge k) reaches the logic at edge k + 2, and the outputs are flops of the
// logic's state, one edge later again.
`timescale 1ps / 1ps
module uvula_ctrl #(
    parameter int FINE_W = 5            // the fine bank's code width; the middle code is 2^(FINE_W - 1)
) (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    // APB register port
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // to the analog
    output logic [4:0]  band,
    output logic [FINE_W-1:0] fine,
    output logic [3:0]  icp,
    output logic        preset,
    output logic        pd,
    // from vtmon
    input  logic        hi,
    input  logic        lo,
    // to the divider (clk_fb domain)
    output logic [3:0]  ratio,
    // status
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic        cal_done
);
    localparam logic [FINE_W-1:0] FINE_MID = 1 << (FINE_W - 1);

    logic rst_ref_n, rst_fb_n;
    rst_sync u_rst_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    rst_sync u_rst_fb  (.clk(clk_fb),  .rst_n(rst_n), .rst_sync_n(rst_fb_n));

    // clk_fb edges per clk_ref period
    logic [3:0] delta;
    fb_count u_fb_count (.clk_fb(clk_fb), .rst_fb_n(rst_fb_n), .clk_ref(clk_ref), .rst_ref_n(rst_ref_n),
                         .delta(delta));

    // hi and lo: two flops each
    logic hi1, hi2, lo1, lo2;
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            hi1 <= 1'b0;
            hi2 <= 1'b0;
            lo1 <= 1'b0;
            lo2 <= 1'b0;
        end else begin
            hi1 <= hi;
            hi2 <= hi1;
            lo1 <= lo;
            lo2 <= lo1;
        end
    end

    // registers
    logic        enable, auto_relock, relock;
    logic [4:0]  nint;
    logic [19:0] frac;
    logic [4:0]  man_band;
    logic [FINE_W-1:0] man_fine;
    logic [3:0]  man_icp;
    logic        man_band_en, man_fine_en, man_icp_en;
    logic        clr_lol, clr_sat_hi, clr_sat_lo;
    logic [3:0]  tab_icp;
    logic        sat_hi, sat_lo;
    logic [2:0]  st;
    logic [12:0] cal_cnt;

    regs #(.FINE_W(FINE_W)) u_regs (
        .clk(clk_ref), .rst_n(rst_ref_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .enable(enable), .auto_relock(auto_relock), .relock(relock), .nint(nint), .frac(frac),
        .man_band(man_band), .man_fine(man_fine), .man_icp(man_icp),
        .man_band_en(man_band_en), .man_fine_en(man_fine_en), .man_icp_en(man_icp_en),
        .clr_lol(clr_lol), .clr_sat_hi(clr_sat_hi), .clr_sat_lo(clr_sat_lo),
        .tab_band(band), .tab_icp(tab_icp),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .cal_done(cal_done), .sat_hi(sat_hi), .sat_lo(sat_lo),
        .state(st), .band(band), .fine(fine), .cal_cnt(cal_cnt)
    );

    // sequencer
    logic sb_start, sb_run, sb_done, sb_ok, ld_en, ld_locked, ld_lol, ld_win, fine_mid;
    seq u_seq (
        .clk(clk_ref), .rst_n(rst_ref_n),
        .enable(enable), .auto_relock(auto_relock), .relock(relock), .man_band_en(man_band_en),
        .sb_done(sb_done), .sb_ok(sb_ok), .ld_locked(ld_locked), .ld_lol(ld_lol), .ld_win(ld_win),
        .clr_lol(clr_lol),
        .st(st), .sb_start(sb_start), .sb_run(sb_run), .ld_en(ld_en), .fine_mid(fine_mid),
        .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail)
    );

    logic [4:0] sb_band;
    band_search u_band_search (
        .clk(clk_ref), .rst_n(rst_ref_n), .start(sb_start), .run(sb_run), .delta(delta),
        .band(sb_band), .done(sb_done), .ok(sb_ok), .last_cnt(cal_cnt)
    );

    lock_det u_lock_det (
        .clk(clk_ref), .rst_n(rst_ref_n), .en(ld_en), .delta(delta),
        .locked(ld_locked), .lol(ld_lol), .win(ld_win)
    );

    logic [FINE_W-1:0] dr_fine;
    drift #(.FINE_W(FINE_W)) u_drift (
        .clk(clk_ref), .rst_n(rst_ref_n), .en(st == 3'd4 && !man_fine_en), .mid(fine_mid),
        .hi_s(hi2), .lo_s(lo2), .clr_hi(clr_sat_hi), .clr_lo(clr_sat_lo),
        .fine(dr_fine), .sat_hi(sat_hi), .sat_lo(sat_lo)
    );

    // output flops
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            band   <= 5'd16;
            fine   <= FINE_MID;
            icp    <= 4'd3;     // ICP_TABLE_RESET[16]; a test holds the two equal
            preset <= 1'b1;
            pd     <= 1'b1;
            lock   <= 1'b0;
        end else begin
            band   <= man_band_en ? man_band : sb_band;
            fine   <= man_fine_en ? man_fine : dr_fine;
            icp    <= man_icp_en ? man_icp : tab_icp;
            preset <= !(st == 3'd3 || st == 3'd4);
            pd     <= st == 3'd0;
            lock   <= st == 3'd4;
        end
    end

    // divider ratio (clk_fb domain)
    ratio_fb #(.W(20)) u_ratio (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .nint(nint), .frac(frac),
        .clk_fb(clk_fb), .rst_fb_n(rst_fb_n), .ratio(ratio)
    );
endmodule
