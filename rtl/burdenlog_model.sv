// burdenlog real-number model

`timescale 1ns / 1ps

module burdenlog_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        iin,
    input  logic [6:0] trim_k,
    input  real        part_offset,
    output logic [9:0] code,
    output logic       done,
    output real        fractional,
    output real        corrected,
    output real        va_sampled
);

    localparam int  BITS = 10;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real KELVIN = 273.15;
    localparam int  DEFAULT_WORD = 64;

    // parameters from the block runs at one corner
    real temp_c;
    real iref;
    real core_is, core_nf, core_ise, core_ne, core_ikf;
    real dda_gain, dda_offset;
    real vr;
    real k_ratio, trim_step;
    real cap_p [0:BITS];
    real cap_n [0:BITS];
    real parasitic_p, parasitic_n;
    real comparator_offset;
    logic [14:0] scalars_read = '0;

    // SAR logic and its analog side
    logic       sample, sample_top, strobe, precharge, comp;
    logic [9:0] dp;
    real        vt, held_va;

    burdenlog_sar sar (
        .clk       (clk),
        .rst_n     (rst_n),
        .comp      (comp),
        .sample    (sample),
        .sample_top(sample_top),
        .strobe    (strobe),
        .precharge (precharge),
        .dp        (dp),
        .code      (code),
        .done      (done)
    );

    // note a scalar parameter as read, refusing a second copy
    function automatic bit mark_scalar(input int index);
        if (scalars_read[index]) return 1'b0;
        scalars_read[index] = 1'b1;
        return 1'b1;
    endfunction

    // store one parameter by name
    function automatic bit set_parameter(input string name, input real value);
        if (name == "temp_c") begin temp_c = value; return mark_scalar(0); end
        else if (name == "iref") begin iref = value; return mark_scalar(1); end
        else if (name == "core_is") begin core_is = value; return mark_scalar(2); end
        else if (name == "core_nf") begin core_nf = value; return mark_scalar(3); end
        else if (name == "core_ise") begin core_ise = value; return mark_scalar(4); end
        else if (name == "core_ne") begin core_ne = value; return mark_scalar(5); end
        else if (name == "core_ikf") begin core_ikf = value; return mark_scalar(6); end
        else if (name == "dda_gain") begin dda_gain = value; return mark_scalar(7); end
        else if (name == "dda_offset") begin dda_offset = value; return mark_scalar(8); end
        else if (name == "vr") begin vr = value; return mark_scalar(9); end
        else if (name == "k_ratio") begin k_ratio = value; return mark_scalar(10); end
        else if (name == "parasitic_p") begin parasitic_p = value; return mark_scalar(11); end
        else if (name == "parasitic_n") begin parasitic_n = value; return mark_scalar(12); end
        else if (name == "comparator_offset") begin comparator_offset = value; return mark_scalar(13); end
        else if (name == "trim_step") begin trim_step = value; return mark_scalar(14); end
        else if (name.len() > 6 && name.substr(0, 3) == "cap_" && name.substr(5, 5) == "_") begin
            string side, index;
            int    bit_index;
            side = name.substr(4, 4);
            index = name.substr(6, name.len() - 1);
            if (index == "dummy") begin
                bit_index = BITS;
            end else begin
                for (int place = 0; place < index.len(); place++)
                    if (index[place] < "0" || index[place] > "9") return 1'b0;
                bit_index = index.atoi();
                if (bit_index >= BITS) return 1'b0;
            end
            if (side == "p") cap_p[bit_index] = value;
            else if (side == "n") cap_n[bit_index] = value;
            else return 1'b0;
        end
        else return 1'b0;
        return 1'b1;
    endfunction

    // read the parameter file named by +model_params
    initial begin
        string path, name;
        real   value;
        int    file, count, found;

        for (int bit_index = 0; bit_index <= BITS; bit_index++) begin
            cap_p[bit_index] = -1.0;
            cap_n[bit_index] = -1.0;
        end
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model: no parameter file, give +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: can't open %s", path);
        found = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s = %f\n", name, value);
            if (count != 2)
                $fatal(1, "model: unreadable line in %s after %0d parameters", path, found);
            found++;
            if (!set_parameter(name, value))
                $fatal(1, "model: unknown or repeated parameter %s in %s", name, path);
        end
        $fclose(file);
        if (scalars_read != '1)
            $fatal(1, "model: %s lacks a scalar parameter (read %b)", path, scalars_read);
        if (found != 15 + 2 * (BITS + 1))
            $fatal(1, "model: %s holds %0d parameters, not %0d", path, found, 15 + 2 * (BITS + 1));
        for (int bit_index = 0; bit_index <= BITS; bit_index++)
            if (!(cap_p[bit_index] > 0.0 && cap_n[bit_index] > 0.0))
                $fatal(1, "model: capacitor %0d missing or not positive in %s", bit_index, path);

        if (!(iref > 0.0 && core_is > 0.0 && core_nf > 0.0 && core_ne > 0.0 && core_ikf > 0.0
              && dda_gain > 0.0 && vr > 0.0 && k_ratio > 0.0 && trim_step != 0.0))
            $fatal(1, "model: a scale parameter in %s is missing or not positive", path);

        vt = BOLTZMANN * (temp_c + KELVIN) / CHARGE;
    end

    // reference of the trim word, K moving by trim_step of its default value a step (negative, K falls)
    function automatic real reference;
        return k_ratio * vt * (1.0 + trim_step * (int'(trim_k) - DEFAULT_WORD));
    endfunction

    // one array's emitter current at an emitter-base voltage
    // Gummel-Poon forward law: ideal current over the high-injection factor, plus recombination.
    function automatic real core_current(input real vbe);
        real ideal, qb;
        ideal = core_is * $exp(vbe / (core_nf * vt));
        qb = (1.0 + $sqrt(1.0 + 4.0 * ideal / core_ikf)) / 2.0;
        return ideal / qb + core_ise * $exp(vbe / (core_ne * vt));
    endfunction

    // emitter-base voltage that carries a current
    function automatic real core_voltage(input real current);
        real low, high, middle;
        low = 0.0;
        high = 1.5;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (core_current(middle) < current) low = middle;
            else high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // amplifier output, VA = VR + G (VIN - VREF) + offset
    // No current leaves IN at its zero-current voltage, so an input at or below zero reads as that voltage.
    function automatic real amplifier_output(input real current);
        real vin;
        vin = current > 0.0 ? core_voltage(current) : 0.0;
        return vr + dda_gain * (vin - core_voltage(iref)) + dda_offset;
    endfunction

    // hold VA as the top plates open; VR is a fixed level
    always @(negedge sample_top) begin
        held_va = amplifier_output(iin);
        va_sampled = held_va;
    end

    // top-plate voltages above VMID for a bottom-plate pattern
    // A set bit takes the P unit to VREF and the N unit to VSS; the dummies go to VSS.
    function automatic real top_difference(input logic [9:0] pattern);
        real sum_p, sum_n, total_p, total_n, vref;
        vref = reference();
        sum_p = -cap_p[BITS] * held_va;
        sum_n = -cap_n[BITS] * vr;
        total_p = cap_p[BITS] + parasitic_p;
        total_n = cap_n[BITS] + parasitic_n;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            sum_p += cap_p[bit_index] * ((pattern[bit_index] ? vref : 0.0) - held_va);
            sum_n += cap_n[bit_index] * ((pattern[bit_index] ? 0.0 : vref) - vr);
            total_p += cap_p[bit_index];
            total_n += cap_n[bit_index];
        end
        return sum_p / total_p - sum_n / total_n;
    endfunction

    // comparator, latched on the strobe
    always @(posedge strobe or negedge rst_n) begin
        if (!rst_n) comp <= 1'b0;
        else comp <= top_difference(dp) > comparator_offset;
    end

    // fractional code from the residue after the last trial, less half an LSB
    always @(posedge done) begin
        real step;
        step = (top_difference(10'h3ff) - top_difference(10'h000)) / 1023.0;
        fractional = code - top_difference(code) / step - 0.5;
        corrected = fractional - part_offset;
    end

endmodule
