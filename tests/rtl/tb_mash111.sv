// Bench for mash111 and mash_ratio: drives a clock, holds reset for a few cycles, then writes one
// line per rising edge, "dn ratio", sampled just before the next edge, to the file given by +out=.
// A second reset in the middle of the run checks that every register clears: while it is held,
// dn must be 0 and ratio NINT - 16, and the run after it must repeat the run after the first reset.
// Any X or Z on an output after the first reset is reported as "unknown" in the file.
// Parameters (set with iverilog -P tb_mash111.NAME=VALUE): W, NINT, FRAC. Plusargs: +ncyc=N.
`timescale 1ps / 1ps
module tb_mash111 #(
    parameter int W = 20,
    parameter int NINT = 24,
    parameter logic [W-1:0] FRAC = 20'd314573
);
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic signed [3:0] dn;
    logic [3:0] ratio;
    int ncyc, fd, k;
    string out;

    mash111 #(.W(W)) dut (.clk(clk), .rst_n(rst_n), .frac(FRAC), .dn(dn));
    mash_ratio #(.W(W), .NINT(NINT), .FRAC(FRAC)) dut_ratio (.clk_fb(clk), .rst_n(rst_n), .ratio(ratio));

    always #3333 clk = ~clk;   // 150 MHz

    task automatic record(input int index);
        if ((^{dn, ratio}) === 1'bx)
            $fdisplay(fd, "unknown %0d", index);
        else
            $fdisplay(fd, "%0d %0d", dn, ratio);
    endtask

    initial begin
        if (!$value$plusargs("ncyc=%d", ncyc)) ncyc = 1000;
        if (!$value$plusargs("out=%s", out)) out = "tb_mash111.txt";
        fd = $fopen(out, "w");
        // Reset held over 3 edges: outputs must be known and at their reset values.
        repeat (3) @(posedge clk);
        #1000;
        $fdisplay(fd, "reset %0d %0d", dn, ratio);
        rst_n = 1'b1;
        for (k = 0; k < ncyc; k++) begin
            @(posedge clk);
            #6000;  // just before the next edge
            record(k);
        end
        // Second reset, asserted between edges (asynchronous), then the same run again.
        rst_n = 1'b0;
        #10;
        $fdisplay(fd, "reset %0d %0d", dn, ratio);
        @(posedge clk);
        #1000;
        rst_n = 1'b1;
        $fdisplay(fd, "rerun");
        for (k = 0; k < 200; k++) begin
            @(posedge clk);
            #6000;
            record(k);
        end
        $fdisplay(fd, "sat %0d", dut_ratio.sat);
        $fclose(fd);
        $finish;
    end
endmodule
