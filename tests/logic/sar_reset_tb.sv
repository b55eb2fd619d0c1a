// SAR reset test
`timescale 1ns / 1ps

module sar_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       comp = 1'bx;
    logic       sample;
    logic       sample_top;
    logic       strobe;
    logic       precharge;
    logic [9:0] dp;
    logic [9:0] code;
    logic       done;
    integer     unknown = 0;
    integer     checks = 0;
    integer     seed = 7;

    burdenlog_sar dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .sample(sample), .sample_top(sample_top),
        .strobe(strobe), .precharge(precharge), .dp(dp), .code(code), .done(done)
    );

    always #500 clk = !clk;

    // count outputs that are not 0 or 1
    task automatic check(input string when);
        logic [24:0] outputs;
        outputs = {sample, sample_top, strobe, precharge, dp, code, done};
        checks = checks + 1;
        if ($isunknown(outputs)) begin
            unknown = unknown + 1;
            $display("unknown output %s at %0t ns: %b", when, $time, outputs);
        end
    endtask

    initial begin
        // assert reset with the clock running and the comparator unknown
        #1200 rst_n = 1'b0;
        #10 check("just after reset");
        repeat (3) @(negedge clk) check("in reset");

        // release reset, then drive a known comparator pattern for two conversions
        @(negedge clk) rst_n = 1'b1;
        repeat (100) begin
            @(negedge clk);
            comp = $urandom(seed) % 2;
            check("after reset");
        end

        // reset again in the middle of a conversion
        repeat (20) @(negedge clk);
        #250 rst_n = 1'b0;
        #10 check("after a second reset");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
