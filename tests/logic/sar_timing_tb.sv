// SAR trial timing
`timescale 1ns / 1ps

module sar_timing_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp = 1'b0;
    logic       sample;
    logic       sample_top;
    logic       strobe;
    logic       precharge;
    logic [9:0] dp;
    logic [9:0] code;
    logic       done;
    integer     strobes = 0;

    burdenlog_sar dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .sample(sample), .sample_top(sample_top),
        .strobe(strobe), .precharge(precharge), .dp(dp), .code(code), .done(done)
    );

    // clock and reset as the converter testbench drives them
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end
    initial #1005 rst_n = 1'b1;

    // print the instants of the first conversion, with the comparator keeping every trial
    always @(negedge sample_top) if (rst_n) $display("sample_top_fall %0.1f", $realtime);
    always @(negedge sample) if (rst_n) $display("sample_fall %0.1f", $realtime);
    always @(posedge strobe) begin
        if (strobes < 10) $display("strobe_%0d %0.1f", strobes, $realtime);
        strobes = strobes + 1;
    end
    // DP holds every bit set through tracking, so the MSB trial starts at the bottom release
    always @(negedge sample) if (rst_n) $display("dp9_rise %0.1f", $realtime);
    genvar b;
    for (b = 0; b < 9; b = b + 1) begin : bits
        always @(posedge dp[b]) if (!sample && !precharge) $display("dp%0d_rise %0.1f", b, $realtime);
    end
    always @(posedge done) begin
        $display("done_rise %0.1f", $realtime);
        $finish;
    end

endmodule
