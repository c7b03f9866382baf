// rst_sync: reset synchroniser, asynchronous assertion and synchronous release.
//
// rst_n (active low) clears both flops at once, so the domain's reset asserts without a clock;
// it is released two rising edges of clk after rst_n rises, so the domain's flops leave reset on a
// clock edge of their own (no recovery or removal race with rst_n). The first flop can go
// metastable when rst_n rises close to an edge; the second gives it a full clock period to resolve.
`timescale 1ps / 1ps
module rst_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);
    logic r1;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r1         <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            r1         <= 1'b1;
            rst_sync_n <= r1;
        end
    end
endmodule
