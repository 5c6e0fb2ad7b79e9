// ----------------------------------------------------------------------------
// gazquad_trim_tb.sv   trim logic against a behavioural detector
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module gazquad_trim_tb;

    // ------------------------------------------------------------------------
    // Case, from plusargs
    // ------------------------------------------------------------------------
    real offset;            // detector offset, DAC codes
    real duty_centre;       // duty code of 50 % ck duty
    real duty_slope;        // DAC codes a duty code on the CK duty source
    real skew_slope;        // deg of I-to-Q a skew code
    real duty_to_skew;      // deg of I-to-Q a duty code
    real e1_start, e2_start, e3_start;   // spacing errors at mid codes, deg

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              start = 1'b0;
    logic              selftest_start = 1'b0;
    logic              compare_out = 1'b0;
    logic [2:0]        select;
    logic [6:0]        dac;
    logic              compare_clock;
    logic [4:0]        duty, skew;
    logic              busy, done, saturated;
    logic signed [7:0] selftest_error;
    logic              selftest_valid, selftest_saturated;

    gazquad_trim dut (.*);

    always #10 clk = ~clk;

    // ------------------------------------------------------------------------
    // Spacing errors and detector
    // ------------------------------------------------------------------------
    // The trims move the I-to-Q mode only: e1 and e3 up, e2 and e4 down.
    function automatic real mode(input logic [4:0] duty_code, input logic [4:0] skew_code);
        mode = duty_to_skew * (real'(duty_code) - 16.0) + skew_slope * (real'(skew_code) - 16.0);
    endfunction

    function automatic real error(input int index, input logic [4:0] duty_code, input logic [4:0] skew_code);
        real x;
        x = mode(duty_code, skew_code);
        case (index)
            1: error = e1_start + x;
            2: error = e2_start - x;
            3: error = e3_start + x;
            default: error = -(e1_start + e2_start + e3_start) - x;
        endcase
    endfunction

    // avgp - avgn in DAC codes (0.25 deg of spacing a code)
    function automatic real detector(input logic [2:0] source);
        real value;
        case (source)
            3'd2: value = duty_slope * (real'(duty) - duty_centre);
            3'd3: value = 4.0 * (error(1, duty, skew) + error(2, duty, skew));
            3'd4: value = 4.0 * (error(2, duty, skew) + error(3, duty, skew));
            3'd5: value = 4.0 * (error(1, duty, skew) + error(3, duty, skew));
            default: value = 0.0;
        endcase
        detector = value + offset + (real'(dac) - 64.0);
    endfunction

    always @(posedge compare_clock)
        compare_out <= #2 (detector(select) > 0.0);

    // ------------------------------------------------------------------------
    // Run and check
    // ------------------------------------------------------------------------
    real largest, measured, residual, half_step;
    int  failures = 0;
    int  cycles;

    initial begin
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("duty_centre=%f", duty_centre)) duty_centre = 16.0;
        if (!$value$plusargs("duty_slope=%f", duty_slope)) duty_slope = 7.2;
        if (!$value$plusargs("skew_slope=%f", skew_slope)) skew_slope = 0.61;
        if (!$value$plusargs("duty_to_skew=%f", duty_to_skew)) duty_to_skew = 0.88;
        if (!$value$plusargs("e1=%f", e1_start)) e1_start = 0.0;
        if (!$value$plusargs("e2=%f", e2_start)) e2_start = 0.0;
        if (!$value$plusargs("e3=%f", e3_start)) e3_start = 0.0;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        if (duty !== 5'd16 || skew !== 5'd16 || dac !== 7'd64 || select !== 3'd0 || busy !== 1'b0) begin
            $display("FAIL reset state");
            failures++;
        end

        // trims
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 1;
        while (!done && cycles < 400) begin
            @(negedge clk);
            cycles++;
        end
        residual = 4.0 * (error(1, duty, skew) + error(3, duty, skew)) / 4.0;
        $display("trim_cycles = %0d", cycles);
        $display("duty = %0d", duty);
        $display("skew = %0d", skew);
        $display("zero_code = %0d", dut.zero_code);
        $display("saturated = %0d", saturated);
        $display("i_to_q_residual_deg = %.3f", residual);
        if (!done) begin
            $display("FAIL trims never finished");
            failures++;
        end

        // self-test
        @(negedge clk);
        selftest_start = 1'b1;
        @(negedge clk);
        selftest_start = 1'b0;
        cycles = 1;
        while (!selftest_valid && cycles < 400) begin
            @(negedge clk);
            cycles++;
        end
        largest = 0.0;
        for (int k = 1; k <= 4; k++)
            if ((error(k, duty, skew) < 0 ? -error(k, duty, skew) : error(k, duty, skew)) >
                (largest < 0 ? -largest : largest))
                largest = error(k, duty, skew);
        measured = 0.25 * real'(selftest_error);
        $display("selftest_cycles = %0d", cycles);
        $display("selftest_reading_deg = %.3f", measured);
        $display("selftest_expected_deg = %.3f", largest);
        $display("selftest_saturated = %0d", selftest_saturated);
        if (!selftest_valid) begin
            $display("FAIL self-test never finished");
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
