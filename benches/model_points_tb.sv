// burdenlog model at a list of input currents

`timescale 1ns / 1ps

module model_points_tb;

    localparam int PER_POINT = 2;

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

    // convert each current twice and print both conversions
    // The current changes just after DONE, as in the transistor benches, so each conversion tracks one current.
    initial begin
        string path;
        int    file, count, points;
        real   current;

        if (!$value$plusargs("currents=%s", path))
            $fatal(1, "model_points_tb: give +currents=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_points_tb: can't open %s", path);

        #1200 rst_n = 1'b1;
        points = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f\n", current);
            if (count != 1)
                $fatal(1, "model_points_tb: unreadable current after %0d points", points);
            iin = current;
            for (int conversion = 0; conversion < PER_POINT; conversion++) begin
                @(posedge done);
                #1;
                $display("point iin=%g conversion=%0d code=%0d fractional=%.4f va=%.6f",
                         current, conversion, code, fractional, va_sampled);
            end
            points++;
        end
        $fclose(file);
        $display("points = %0d", points);
        $finish;
    end

endmodule
