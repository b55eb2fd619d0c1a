// SAR control as one d_cosim instance

module burdenlog_sar_cosim (
    input  logic [2:0]  in_bits,
    output logic [24:0] out_bits
);

    logic       sample;
    logic       sample_top;
    logic       strobe;
    logic       precharge;
    logic [9:0] dp;
    logic [9:0] code;
    logic       done;

    burdenlog_sar sar (
        .clk       (in_bits[0]),
        .comp      (in_bits[1]),
        .rst_n     (in_bits[2]),
        .sample    (sample),
        .sample_top(sample_top),
        .strobe    (strobe),
        .precharge (precharge),
        .dp        (dp),
        .code      (code),
        .done      (done)
    );

    assign out_bits = {done, code, dp, precharge, strobe, sample_top, sample};

endmodule
