// uvula_ctrl against its twin (model/logic_twin.py), cycle for cycle, on a recorded stimulus.
// tests/test_logic_rtl_twin.py runs the twin in a closed loop with a synthetic oscillator, writes each
// reference period's inputs to stim.txt (one line a period: clk_fb edges 0..2, hi, lo, psel, penable,
// pwrite, paddr and pwdata in hexadecimal), runs this bench, and compares its rtl_out.txt with the
// twin's outputs: one line a period with band, fine, icp, preset, pd, lock, lol, cal_fail, cal_done
// (read 1 ps after the period's clk_ref edge) and prdata, pslverr (read 1 ps after the period's
// falling clk_ref edge, the APB access phase's check point). rst_n falls at 100 ps, is held low for
// 4 more periods with clk_fb idle and released 10 ps after the next period starts, as the cocotb bench
// releases it; the first
// stimulus line is the period that the first clk_ref edge after the release starts.
`timescale 1ps / 1ps
module tb_uvula_twin;
    localparam int P = 6666, HALF = 3333;
    logic clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b1;
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0] paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;
    logic hi = 1'b0, lo = 1'b0;
    wire [31:0] prdata;
    wire pready, pslverr, preset, pd, lock, lol, cal_fail, cal_done;
    wire [4:0] band, fine;
    wire [3:0] icp, ratio;
    integer fd, fo, r, nfb, hi_i, lo_i, ps, pe, pw, n;
    logic [7:0] pa;
    logic [31:0] pdat;

    uvula_ctrl dut (.clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n), .psel(psel), .penable(penable),
                    .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
                    .pslverr(pslverr), .band(band), .fine(fine), .icp(icp), .preset(preset), .pd(pd),
                    .hi(hi), .lo(lo), .ratio(ratio), .lock(lock), .lol(lol), .cal_fail(cal_fail),
                    .cal_done(cal_done));

    initial begin
        fd = $fopen("stim.txt", "r");
        fo = $fopen("rtl_out.txt", "w");
        if (fd == 0 || fo == 0) begin
            $display("tb_uvula_twin: cannot open stim.txt or rtl_out.txt");
            $finish;
        end
        #100 rst_n = 1'b0;                  // a falling edge: the asynchronous reset of both domains
        #(P - 100);
        repeat (4) begin
            clk_ref = 1'b1; #HALF;
            clk_ref = 1'b0; #(P - HALF);
        end
        #10 rst_n = 1'b1;
        #(P - 10);
        n = 0;
        forever begin
            r = $fscanf(fd, "%d %d %d %d %d %d %h %h\n", nfb, hi_i, lo_i, ps, pe, pw, pa, pdat);
            if (r != 8) begin
                $fclose(fo);
                $display("periods %0d", n);
                $finish;
            end
            n++;
            clk_ref = 1'b1;
            #1;
            $fwrite(fo, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", band, fine, icp, preset, pd, lock, lol, cal_fail,
                    cal_done);
            psel = ps[0]; penable = pe[0]; pwrite = pw[0]; paddr = pa; pwdata = pdat;
            hi = hi_i[0]; lo = lo_i[0];
            if (nfb >= 1) begin
                #799 clk_fb = 1'b1;
                #1000 clk_fb = 1'b0;      // t = 1800
            end else begin
                #1799;
            end
            #(HALF - 1800) clk_ref = 1'b0;
            #1;
            $fwrite(fo, " %0d %0d\n", prdata, pslverr);
            if (nfb >= 2) begin
                #(4000 - HALF - 1) clk_fb = 1'b1;
                #1000 clk_fb = 1'b0;      // t = 5000
            end else begin
                #(5000 - HALF - 1);
            end
            #(P - 5000);
        end
    end
endmodule
