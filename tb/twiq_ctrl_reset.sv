`timescale 1ns / 1ps

module twiq_ctrl_reset;

    logic rst_n = 1'b1;

    `include "twiq_ctrl_harness.svh"

    always #3.9 fb = ~fb;

    // bits that were ever unknown once reset had been asserted
    wire [67:0] outputs = {preset, band, cp, cn, mode, ti, ti_sign, tq, tq_sign, locked, trim_fail, reg_rdata, cosim_out};
    logic [67:0] unknown = '0;
    logic checking = 1'b0;
    integer samples = 0;

    always @(clk62 or outputs)
        if (checking) begin
            unknown = unknown | (outputs ^ outputs);
            samples = samples + 1;
        end

    integer count;
    initial begin
        // flops start unknown, then reset is asserted
        #20 rst_n = 1'b0;
        #1 checking = 1'b1;
        #200 rst_n = 1'b1;

        // walk the read port while the sequence runs
        repeat (4) begin
            for (int address = 0; address < 16; address++) begin
                @(negedge clk62) reg_addr = 4'(address);
                repeat (20) @(negedge clk62);
            end
        end
        repeat (1000) @(negedge clk62);

        count = 0;
        for (int i = 0; i < 68; i++)
            if (unknown[i] !== 1'b0) count = count + 1;
        $display("info: %0d output samples, unknown bits %b", samples, unknown);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
