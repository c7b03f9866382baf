// Reset test of uvula_ctrl in Icarus: every output must be known (no X or Z bit) while rst_n is low
// and after it rises, with clk_ref running and clk_fb either stopped (oscillator off, as at power-up)
// or running. Inputs are all driven to known values. Outputs are sampled in the middle of each
// clk_ref period, and in the access phase of an APB read (prdata, pslverr, pready).
// The test `(^{...}) === 1'bx` is x exactly when some bit is x or z (Icarus 13's $isunknown is wrong
// on concatenations). It prints one line "unknown PHASE INDEX" per unknown sample, then
// "samples N" and "reset_unknowns N". With +define+SAMPLE_BEFORE_RESET it also samples once before
// the first reset, where the outputs are unknown (a check of the check).
`timescale 1ps / 1ps
module tb_uvula_reset;
    logic clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b1;
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0] paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;
    logic hi = 1'b0, lo = 1'b0;
    logic fb_run = 1'b0;
    wire [31:0] prdata;
    wire pready, pslverr, preset, pd, lock, lol, cal_fail, cal_done;
    wire [4:0] band;
    wire [4:0] fine;
    wire [3:0] icp, ratio;
    int unknowns = 0, samples = 0, k;

    uvula_ctrl dut (.clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n), .psel(psel), .penable(penable),
                    .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
                    .pslverr(pslverr), .band(band), .fine(fine), .icp(icp), .preset(preset), .pd(pd),
                    .hi(hi), .lo(lo), .ratio(ratio), .lock(lock), .lol(lol), .cal_fail(cal_fail),
                    .cal_done(cal_done));

    always #3333 clk_ref = ~clk_ref;
    always #3100 if (fb_run) clk_fb = ~clk_fb;

    task automatic sample(input string phase, input int index);
        samples++;
        if ((^{prdata, pready, pslverr, band, fine, icp, preset, pd, ratio, lock, lol, cal_fail, cal_done}) === 1'bx) begin
            unknowns++;
            $display("unknown %s %0d", phase, index);
        end
    endtask

    initial begin
`ifdef SAMPLE_BEFORE_RESET
        // the test's own check: before any reset the flops are unknown, and this sample must say so
        #100 sample("before_reset", 0);
        #150 rst_n = 1'b0;
`else
        #250 rst_n = 1'b0;                  // falling edge: the asynchronous reset clears every flop
`endif                  // falling edge: the asynchronous reset clears every flop
        for (k = 0; k < 4; k++) begin       // held, clk_fb stopped
            @(posedge clk_ref); #1000; sample("reset_fb_stopped", k);
        end
        fb_run = 1'b1;
        for (k = 0; k < 4; k++) begin       // held, clk_fb running
            @(posedge clk_ref); #1000; sample("reset_fb_running", k);
        end
        #500 rst_n = 1'b1;
        for (k = 0; k < 64; k++) begin
            @(posedge clk_ref); #1000; sample("after_release", k);
        end
        // an APB read in its access phase, and a refused write
        @(posedge clk_ref); #1000; psel = 1'b1; paddr = 8'h0C; pwrite = 1'b0;
        @(posedge clk_ref); #1000; penable = 1'b1; #100; sample("apb_read", 0);
        @(posedge clk_ref); #1000; penable = 1'b0; paddr = 8'h14; pwrite = 1'b1; pwdata = 32'h1;
        @(posedge clk_ref); #1000; penable = 1'b1; #100; sample("apb_refused_write", 0);
        @(posedge clk_ref); #1000; psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        // reset again with clk_fb stopped (the oscillator off)
        fb_run = 1'b0;
        #200 rst_n = 1'b0;
        for (k = 0; k < 4; k++) begin
            @(posedge clk_ref); #1000; sample("second_reset_fb_stopped", k);
        end
        rst_n = 1'b1;
        for (k = 0; k < 16; k++) begin
            @(posedge clk_ref); #1000; sample("second_release_fb_stopped", k);
        end
        $display("samples %0d", samples);
        $display("reset_unknowns %0d", unknowns);
        $finish;
    end
endmodule
