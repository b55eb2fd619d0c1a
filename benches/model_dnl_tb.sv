// burdenlog model over a fine current sweep

`timescale 1ns / 1ps

module model_dnl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        iin = 0.0;
    logic [9:0] code;
    logic       done;
    real        fractional, corrected, va_sampled;

    burdenlog_model dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .iin        (iin),
        .trim_k     (7'd64),
        .part_offset(0.0),
        .code       (code),
        .done       (done),
        .fractional (fractional),
        .corrected  (corrected),
        .va_sampled (va_sampled)
    );

    // clock, 1 MHz
    always #500 clk = ~clk;

    // convert each current of a logarithmic sweep once
    // The current changes just after DONE, so each conversion tracks one current. The first conversion after
    // reset is thrown away, because its current was set before the sweep began.
    initial begin
        real low, high, ratio;
        int  points;

        if (!$value$plusargs("sweep_low=%f", low) || !$value$plusargs("sweep_high=%f", high)
            || !$value$plusargs("sweep_points=%d", points))
            $fatal(1, "model_dnl_tb: give +sweep_low=A +sweep_high=A +sweep_points=N");
        if (!(low > 0.0 && high > low && points > 1))
            $fatal(1, "model_dnl_tb: the sweep needs 0 < low < high and at least 2 points");
        ratio = $pow(high / low, 1.0 / (points - 1));

        iin = low;
        #1200 rst_n = 1'b1;
        @(posedge done);
        for (int point = 0; point < points; point++) begin
            iin = low * $pow(ratio, point);
            @(posedge done);
            #1;
            $display("conversion %0d %0d %.9f", point, code, va_sampled);
        end
        $display("conversions = %0d", points);
        $finish;
    end

endmodule
