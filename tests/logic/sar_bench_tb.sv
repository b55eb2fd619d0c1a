// SAR bench around the real-number model
`timescale 1ns / 1ps

module sar_bench_tb;

    localparam int  BITS = 10;
    localparam int  FULL_SCALE = 1023;
    localparam int  CYCLES = 50;
    localparam int  FIRST_STROBE = 2;
    localparam int  SAMPLE_TO_DONE = 33;
    localparam int  RELEASE_TO_DONE = 49;
    localparam int  RANGE_POINTS = 87;
    localparam int  BELOW = RANGE_POINTS;
    localparam int  ABOVE = RANGE_POINTS + 1;
    localparam int  CURRENTS = RANGE_POINTS + 2;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real KELVIN = 273.15;
    localparam real TIE = 1e-9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        iin = 0.0;
    logic [9:0] code;
    logic       done;
    real        fractional, corrected, va_sampled;
    logic [6:0] trim_k = 7'd64;
    real        part_offset = 0.0;

    burdenlog_model dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .iin        (iin),
        .trim_k     (trim_k),
        .part_offset(part_offset),
        .code       (code),
        .done       (done),
        .fractional (fractional),
        .corrected  (corrected),
        .va_sampled (va_sampled)
    );

    // clock, 1 MHz
    always #500 clk = ~clk;

    // DAC parameters, read from the model's own file
    real temp_c, vr, k_ratio, trim_step, parasitic_p, parasitic_n, comparator_offset, vref;
    real cap_p [0:BITS];
    real cap_n [0:BITS];

    int  failures = 0;
    real currents [0:CURRENTS - 1];
    real range_va [0:CURRENTS - 1];
    int  range_code [0:CURRENTS - 1];

    // count one failed check
    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0d ns: %s", $time, message);
    endtask

    // store one parameter that the code rule needs
    function automatic void store_parameter(input string name, input real value);
        if (name == "temp_c") temp_c = value;
        else if (name == "vr") vr = value;
        else if (name == "k_ratio") k_ratio = value;
        else if (name == "trim_step") trim_step = value;
        else if (name == "parasitic_p") parasitic_p = value;
        else if (name == "parasitic_n") parasitic_n = value;
        else if (name == "comparator_offset") comparator_offset = value;
        else if (name.len() > 6 && name.substr(0, 3) == "cap_" && name.substr(5, 5) == "_") begin
            string index;
            int    bit_index;
            index = name.substr(6, name.len() - 1);
            bit_index = index == "dummy" ? BITS : index.atoi();
            if (name.substr(4, 4) == "p") cap_p[bit_index] = value;
            else cap_n[bit_index] = value;
        end
    endfunction

    // read the parameter file and derive VREF
    task automatic read_parameters;
        string path, name;
        real   value;
        int    file, count, lines;

        temp_c = -1e9;
        vr = -1.0;
        k_ratio = -1.0;
        trim_step = 0.0;
        parasitic_p = -1.0;
        parasitic_n = -1.0;
        comparator_offset = -1e9;
        for (int bit_index = 0; bit_index <= BITS; bit_index++) begin
            cap_p[bit_index] = -1.0;
            cap_n[bit_index] = -1.0;
        end

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "sar_bench_tb: no parameter file, give +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sar_bench_tb: can't open %s", path);
        lines = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s = %f\n", name, value);
            if (count != 2)
                $fatal(1, "sar_bench_tb: unreadable line in %s after %0d lines", path, lines);
            lines++;
            store_parameter(name, value);
        end
        $fclose(file);

        if (temp_c < -KELVIN || vr <= 0.0 || k_ratio <= 0.0 || trim_step == 0.0 || parasitic_p < 0.0
            || parasitic_n < 0.0
            || comparator_offset < -1e8)
            $fatal(1, "sar_bench_tb: %s lacks a parameter of the code rule", path);

        // refuse arrays that are not binary, since the code rule below assumes it
        for (int bit_index = 0; bit_index <= BITS; bit_index++) begin
            real units;
            units = bit_index == BITS ? 1.0 : 2.0 ** bit_index;
            if ($abs(cap_p[bit_index] - units * cap_p[0]) > 1e-9 * units * cap_p[0] || cap_p[0] <= 0.0
                || $abs(cap_n[bit_index] - units * cap_n[0]) > 1e-9 * units * cap_n[0] || cap_n[0] <= 0.0)
                $fatal(1, "sar_bench_tb: capacitor %0d in %s is missing or off the binary weight",
                       bit_index, path);
        end

        set_word(7'd64);
    endtask

    // apply a trim word and the VREF that the rule expects from it
    task automatic set_word(input logic [6:0] word);
        trim_k = word;
        vref = k_ratio * BOLTZMANN * (temp_c + KELVIN) / CHARGE * (1.0 + trim_step * (int'(word) - 64));
    endtask

    // trial code at which the P top plate crosses the N top plate plus the offset
    // With units cu, totals t = 1024 cu + parasitic, and DP = D, the top-plate difference is
    // a D + b, with a = VREF (cu_p / t_p + cu_n / t_n) and b = VR 1024 cu_n / t_n - VA 1024 cu_p / t_p
    // - VREF 1023 cu_n / t_n. A trial overshoots when a D + b exceeds the offset, so every D up to this
    // threshold is kept. With equal arrays it is 511.5 + 512 (VA - VR) / VREF.
    function automatic real threshold(input real va);
        real total_p, total_n, slope, intercept;
        total_p = 1024.0 * cap_p[0] + parasitic_p;
        total_n = 1024.0 * cap_n[0] + parasitic_n;
        slope = vref * (cap_p[0] / total_p + cap_n[0] / total_n);
        intercept = vr * 1024.0 * cap_n[0] / total_n - va * 1024.0 * cap_p[0] / total_p
                    - vref * FULL_SCALE * cap_n[0] / total_n;
        return (comparator_offset - intercept) / slope;
    endfunction

    // expected code, the largest D whose trial does not overshoot
    // A sample at VR converts to 511, not 512, because its threshold is 511.5.
    function automatic int expected_code(input real crossing);
        if (crossing < 0.0) return 0;
        if (crossing >= FULL_SCALE) return FULL_SCALE;
        return $rtoi($floor(crossing));
    endfunction

    // compare a code with the rule
    // Within 1e-9 LSB of an integer the model's sum and the rule's closed form can round to opposite sides,
    // so the code just below is accepted there as well.
    function automatic bit code_agrees(input int actual, input real crossing);
        real nearest;
        nearest = $floor(crossing + 0.5);
        if (actual == expected_code(crossing)) return 1'b1;
        return $abs(crossing - nearest) < TIE && nearest >= 1.0 && nearest <= FULL_SCALE
               && actual == $rtoi(nearest) - 1;
    endfunction

    // check one conversion against its sampled VA
    task automatic check_code(input string group, input real current);
        real crossing;
        crossing = threshold(va_sampled);
        if (!code_agrees(code, crossing))
            fail($sformatf("%s: iin %g A, VA %.6f V gives code %0d, the rule gives %0d (threshold %.4f)",
                           group, current, va_sampled, code, expected_code(crossing), crossing));
    endtask

    // wait for DONE, at most two conversions
    task automatic wait_done(input string group);
        bit arrived;
        arrived = 1'b0;
        for (int cycle = 0; cycle < 2 * CYCLES && !arrived; cycle++) begin
            @(posedge clk);
            #1 arrived = done;
        end
        if (!arrived)
            fail($sformatf("%s: no DONE within %0d cycles", group, 2 * CYCLES));
    endtask

    // watch DONE, CODE and the strobes at every falling clock edge
    int         edge_count = 0;
    int         release_edge = 0;
    int         sample_edge = -1;
    int         done_edge = -1;
    int         strobes = 0;
    bit         from_reset = 1'b1;
    logic       done_before = 1'b0;
    logic       sample_top_before = 1'b1;
    logic [9:0] code_before = 10'd0;
    logic       received [0:BITS - 1];

    always @(negedge clk) begin
        edge_count++;
        if (!rst_n) begin
            release_edge = edge_count;
            from_reset = 1'b1;
            sample_edge = -1;
            strobes = 0;
        end else begin
            if (sample_top_before && !dut.sample_top) begin
                sample_edge = edge_count;
                strobes = 0;
            end
            if (dut.strobe) begin
                if (edge_count - sample_edge != FIRST_STROBE + 3 * strobes)
                    fail($sformatf("strobe %0d in cycle %0d after the top plates opened, not %0d", strobes,
                                   edge_count - sample_edge, FIRST_STROBE + 3 * strobes));
                if (strobes < BITS) received[strobes] = dut.comp;
                strobes++;
            end

            if (done && done_before)
                fail("DONE high for more than one cycle");
            if (done && !done_before) begin
                if (from_reset && edge_count - release_edge != RELEASE_TO_DONE)
                    fail($sformatf("first DONE %0d cycles after reset release, not %0d",
                                   edge_count - release_edge, RELEASE_TO_DONE));
                if (!from_reset && edge_count - done_edge != CYCLES)
                    fail($sformatf("DONE %0d cycles after the previous one, not %0d",
                                   edge_count - done_edge, CYCLES));
                if (edge_count - sample_edge != SAMPLE_TO_DONE)
                    fail($sformatf("DONE %0d cycles after the top plates opened, not %0d",
                                   edge_count - sample_edge, SAMPLE_TO_DONE));
                if (strobes != BITS)
                    fail($sformatf("%0d strobes in a conversion, not %0d", strobes, BITS));
                from_reset = 1'b0;
                done_edge = edge_count;
            end
            if (code !== code_before && !(done && !done_before))
                fail($sformatf("CODE moved from %0d to %0d between DONEs", code_before, code));
        end
        done_before = done;
        sample_top_before = dut.sample_top;
        code_before = code;
    end

    // code of a search that keeps the previous decision at one trial
    // The trial at position held (0 for the MSB) gets the decision before it, which for the MSB is the last
    // decision of the previous conversion. Every other trial overshoots when its code exceeds the threshold.
    task automatic held_search(input real crossing, input int held, input logic previous, output int result,
                               output logic true_decision, output logic held_decision);
        logic decision, last;
        result = 0;
        last = previous;
        for (int trial = 0; trial < BITS; trial++) begin
            int candidate;
            candidate = result | (1 << (BITS - 1 - trial));
            decision = candidate > crossing;
            if (trial == held) begin
                true_decision = decision;
                held_decision = last;
                decision = last;
            end
            if (!decision) result = candidate;
            last = decision;
        end
    endtask

    // code that a set of received decisions implies
    function automatic int decided_code;
        int result;
        result = 0;
        for (int trial = 0; trial < BITS; trial++)
            if (!received[trial]) result |= 1 << (BITS - 1 - trial);
        return result;
    endfunction

    // hold the comparator output across the strobe of one trial
    task automatic hold_comparator(input int held);
        @(negedge dut.sample_top);
        repeat (held) @(negedge dut.strobe);
        @(negedge clk);
        if (dut.comp) force dut.comp = 1'b1;
        else force dut.comp = 1'b0;
        @(negedge dut.strobe);
        @(negedge clk);
        release dut.comp;
    endtask

    // compare the logic's outputs with their reset values, every one low
    task automatic check_reset_values(input string when);
        if (dut.code !== 10'd0 || dut.done !== 1'b0 || dut.sample !== 1'b0 || dut.sample_top !== 1'b0
            || dut.strobe !== 1'b0 || dut.precharge !== 1'b0 || dut.dp !== 10'd0)
            fail($sformatf("reset %s: code %0d done %b sample %b sample_top %b strobe %b precharge %b dp %b",
                           when, dut.code, dut.done, dut.sample, dut.sample_top, dut.strobe, dut.precharge,
                           dut.dp));
    endtask

    // assert reset for three cycles from the present instant, then release it and convert one current
    task automatic reset_and_convert(input string when, input int point);
        rst_n = 1'b0;
        #1 check_reset_values(when);
        repeat (3) @(negedge clk) check_reset_values({when, ", held"});
        iin = currents[point];
        @(negedge clk);
        #100 rst_n = 1'b1;
        wait_done("reset");
        check_code("reset", currents[point]);
        if (va_sampled != range_va[point])
            fail($sformatf("reset: VA %.6f V after release, %.6f V for the same current in the range",
                           va_sampled, range_va[point]));
    endtask

    int   group_start;
    int   order [0:11] = '{0, 86, 43, 1, 85, 20, 66, 0, 86, 30, 55, 43};
    int   stuck_point [0:2] = '{55, 31, 22};
    int   stuck_trial [0:2] = '{0, 3, 9};
    logic last_decision, true_decision, held_decision;
    logic [6:0] trim_words [0:1] = '{7'd0, 7'd127};
    real  trim_offsets [0:1] = '{-1.75, 2.5};
    int   trim_points [0:2] = '{0, 43, 86};
    int   expected;

    initial begin
        read_parameters();

        // fixed currents, 20 a decade over the range, then one below and one above it
        for (int point = 0; point < RANGE_POINTS; point++)
            currents[point] = 10e-9 * 10.0 ** (point * $log10(20000.0) / (RANGE_POINTS - 1));
        currents[RANGE_POINTS - 1] = 200e-6;
        currents[BELOW] = 1e-9;
        currents[ABOVE] = 2e-3;

        // convert the range, each current applied at the DONE before its conversion
        group_start = failures;
        iin = currents[0];
        #1200 rst_n = 1'b1;
        for (int point = 0; point < CURRENTS; point++) begin
            wait_done("range");
            check_code("range", currents[point]);
            range_va[point] = va_sampled;
            range_code[point] = code;
            if (point == BELOW && code !== 10'd0)
                fail($sformatf("range: %g A below the range gives code %0d, not 0", currents[point], code));
            if (point == ABOVE && code !== 10'd1023)
                fail($sformatf("range: %g A above the range gives code %0d, not 1023", currents[point], code));
            if (point + 1 < CURRENTS) iin = currents[point + 1];
        end
        $display("range: %0d conversions from 10 nA to 200 uA, then 1 nA and 2 mA, %0d failed checks",
                 CURRENTS, failures - group_start);

        // convert back to back with the input changed at every DONE
        // A far current is applied from just after each sampling edge to the DONE, which the held sample
        // must ignore.
        group_start = failures;
        for (int conversion = 0; conversion < $size(order); conversion++) begin
            int point;
            point = order[conversion];
            iin = currents[point];
            @(negedge dut.sample_top);
            @(negedge clk);
            iin = currents[point] < 1.4e-6 ? currents[ABOVE] : currents[BELOW];
            wait_done("back to back");
            check_code("back to back", currents[point]);
            if (va_sampled != range_va[point])
                fail($sformatf("back to back: VA %.6f V at %g A, %.6f V for the same current in the range",
                               va_sampled, currents[point], range_va[point]));
            if (code !== expected_code(threshold(range_va[point])))
                fail($sformatf("back to back: code %0d at %g A, %0d in the range", code, currents[point],
                               expected_code(threshold(range_va[point]))));
        end
        $display("back to back: %0d conversions with the input changed between them, %0d failed checks",
                 $size(order), failures - group_start);

        // hold the comparator undecided for one strobe, then convert the same current normally
        group_start = failures;
        for (int test = 0; test < $size(stuck_point); test++) begin
            int point;
            point = stuck_point[test];
            iin = currents[point];
            wait_done("undecided comparator");
            check_code("undecided comparator", currents[point]);
            last_decision = received[BITS - 1];

            fork
                hold_comparator(stuck_trial[test]);
                wait_done("undecided comparator");
            join
            held_search(threshold(va_sampled), stuck_trial[test], last_decision, expected, true_decision,
                        held_decision);
            if (held_decision == true_decision)
                fail($sformatf("undecided comparator: trial %0d at %g A holds the decision it takes anyway",
                               stuck_trial[test], currents[point]));
            if (code !== expected)
                fail($sformatf("undecided comparator: code %0d with trial %0d held at %g A, %0d expected",
                               code, stuck_trial[test], currents[point], expected));
            if (code !== decided_code())
                fail($sformatf("undecided comparator: code %0d, the received decisions give %0d",
                               code, decided_code()));

            wait_done("undecided comparator");
            check_code("undecided comparator", currents[point]);
        end
        $display("undecided comparator: %0d held trials and the conversions after them, %0d failed checks",
                 $size(stuck_point), failures - group_start);

        // reset in the middle of the trials and while DONE is high
        group_start = failures;
        @(negedge dut.sample_top);
        repeat (4) @(posedge dut.strobe);
        @(negedge clk);
        #250;
        if (!(dut.strobe && !dut.sample && dut.dp !== 10'd0 && dut.code !== 10'd0))
            fail("reset: the logic is not in the trials with a code loaded, so the reset proves nothing");
        reset_and_convert("in the trials", 20);
        #250;
        if (!(done && code !== 10'd0))
            fail("reset: DONE is not high with a code loaded, so the reset proves nothing");
        reset_and_convert("with DONE high", 70);
        wait_done("reset");
        check_code("reset", currents[70]);
        $display("reset: 2 resets and the conversions after them, %0d failed checks", failures - group_start);

        // trimmed part: a high and a low word with a part offset, the input changed at each DONE
        // The new word reaches the rule at the DONE before its first conversion, which then samples with it.
        group_start = failures;
        for (int test = 0; test < $size(trim_words); test++) begin
            @(posedge done);
            set_word(trim_words[test]);
            part_offset = trim_offsets[test];
            for (int point = 0; point < $size(trim_points); point++) begin
                iin = currents[trim_points[point]];
                wait_done("trim");
                check_code("trim", currents[trim_points[point]]);
                if (corrected != fractional - part_offset)
                    fail($sformatf("trim: corrected code %.4f for fractional %.4f and part offset %.4f",
                                   corrected, fractional, part_offset));
                if (trim_points[point] == RANGE_POINTS - 1
                    && (trim_step * (int'(trim_words[test]) - 64) > 0.0) != (code < range_code[RANGE_POINTS - 1]))
                    fail($sformatf("trim: word %0d gives code %0d at 200 uA against %0d at word 64",
                                   trim_words[test], code, range_code[RANGE_POINTS - 1]));
            end
        end
        $display("trim: words 0 and 127 with part offsets, %0d conversions, %0d failed checks",
                 $size(trim_words) * $size(trim_points), failures - group_start);

        $display("failures = %0d", failures);
        $finish;
    end

    // stop a run that hangs
    initial begin
        #20_000_000;
        fail("the bench did not finish within 20 ms");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
