// burdenlog SAR control

module burdenlog_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       sample,
    output logic       sample_top,
    output logic       strobe,
    output logic       precharge,
    output logic [9:0] dp,
    output logic [9:0] code,
    output logic       done
);

    localparam logic [5:0] LAST = 6'd49;
    localparam logic [5:0] TRACK = 6'd16;
    localparam logic [5:0] TRIALS_END = 6'd46;

    logic [5:0] count;
    logic [9:0] trial;
    logic [3:0] bit_index;
    logic [1:0] phase;

    // count cycles of one conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else if (count == LAST) begin
            count <= '0;
        end else begin
            count <= count + 6'd1;
        end
    end

    // open the top plates at the start of cycle 16
    // Every flop resets to 0, so every output is low in reset. The bridges start low in ngspice's operating
    // point and after its reset, and Verilator starts its flops at 0 before the reset reaches them at the
    // first clock edge, so the logic and the bridges agree from the start.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_top <= 1'b0;
        end else begin
            sample_top <= (count == LAST) || (count < TRACK - 6'd1);
        end
    end

    // track from the middle of cycle 49 to the middle of cycle 16, half a cycle after the top plates open
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample <= 1'b0;
        end else begin
            sample <= (count < TRACK) || (count == LAST);
        end
    end

    // track the cycle within each three-cycle trial
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 2'd0;
        end else if (count == TRACK - 6'd1 || phase == 2'd2) begin
            phase <= 2'd0;
        end else begin
            phase <= phase + 2'd1;
        end
    end

    // step through the bits, three cycles each
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial     <= 10'd0;
            bit_index <= 4'd0;
            strobe    <= 1'b0;
            code      <= 10'd0;
            done      <= 1'b0;
        end else begin
            strobe <= 1'b0;
            done   <= 1'b0;

            if (count == TRACK - 6'd1) begin
                trial     <= 10'b10_0000_0000;
                bit_index <= 4'd9;
            end else if (count >= TRACK && count < TRIALS_END) begin
                if (phase == 2'd1) begin
                    strobe <= 1'b1;
                end
                if (phase == 2'd2) begin
                    // a high comparator output means the trial overshot
                    if (comp) begin
                        trial[bit_index] <= 1'b0;
                    end
                    if (bit_index != 4'd0) begin
                        trial[bit_index - 4'd1] <= 1'b1;
                        bit_index <= bit_index - 4'd1;
                    end
                end
            end else if (count == LAST - 6'd1) begin
                code <= trial;
                done <= 1'b1;
            end
        end
    end

    // precharge the arrays in the half cycle before tracking
    // The result is already loaded, so the plates leave the code pattern for levels near VA and VR and
    // the tracking phase draws little charge from the amplifier and the VR follower.
    assign precharge = !sample && (count == LAST);

    // hold the trial on the bottom plates until the precharge
    // DP keeps the precharge pattern through tracking and moves only at the sampling edge, where the DAC's
    // break-before-make covers it. A DP edge together with the SAMPLE edge let the trial gates glitch.
    // In reset DP is the cleared trial.
    assign dp = (!sample && !precharge) ? trial : 10'h3ff;

endmodule
