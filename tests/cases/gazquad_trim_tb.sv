// ----------------------------------------------------------------------------
// gazquad_trim_tb.sv   trim logic against a behavioural detector
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module gazquad_trim_tb;

    // ------------------------------------------------------------------------
    // Case, from plusargs
    // ------------------------------------------------------------------------
    real offset;                  // shared path, DAC codes
    real zero_offset;             // zero source alone, DAC codes
    real i_forward, i_reverse;    // route offsets, deg of reading
    real q_forward, q_reverse;
    real x_forward, x_reverse;
    real duty_centre;             // duty code of 50 % ck duty
    real duty_slope;              // DAC codes a duty code on the CK duty source
    real skew_slope;              // deg of I-to-Q mode a skew code
    real duty_to_skew;            // deg of I-to-Q mode a duty code
    real e1_start, e2_start, e3_start;   // spacing errors at mid codes, deg
    int  sweep;                   // self-tests, each with the errors and offset moved on
    real sweep_step;              // deg added to e1 and taken from e2 each time
    real offset_step;             // DAC codes added to the shared offset each time

    localparam real PERIOD = 20.0;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              start = 1'b0;
    logic              selftest_start = 1'b0;
    logic              compare_out = 1'b0;
    logic [3:0]        select;
    logic [6:0]        dac;
    logic              compare_clock;
    logic [4:0]        duty, skew;
    logic              busy, done, saturated;
    logic signed [7:0] error_i_q, error_q_ib, error_ib_qb, error_qb_i;
    logic [6:0]        largest_magnitude;
    logic [1:0]        largest_index;
    logic              selftest_valid, selftest_saturated;

    gazquad_trim dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Spacing errors
    // ------------------------------------------------------------------------
    // The trims move the I-to-Q mode only: e1 and e3 up, e2 and e4 down.
    real e1_shift = 0.0;

    function automatic real mode_shift(input logic [4:0] duty_code, input logic [4:0] skew_code);
        mode_shift = duty_to_skew * (real'(duty_code) - 16.0) + skew_slope * (real'(skew_code) - 16.0);
    endfunction

    function automatic real error(input int index, input logic [4:0] duty_code, input logic [4:0] skew_code);
        real x;
        x = mode_shift(duty_code, skew_code);
        case (index)
            1: error = e1_start + e1_shift + x;
            2: error = e2_start - e1_shift - x;
            3: error = e3_start + x;
            default: error = -(e1_start + e2_start + e3_start) - x;
        endcase
    endfunction

    function automatic real i_to_q_mode();
        i_to_q_mode = (error(1, duty, skew) + error(3, duty, skew)) / 2.0;
    endfunction

    // ------------------------------------------------------------------------
    // Detector and comparator
    // ------------------------------------------------------------------------
    // avgp - avgn in DAC codes, 0.25 deg of reading a code. A reverse source
    // reads minus the spacing plus its own route offset.
    function automatic real reading_deg(input logic [3:0] source);
        real a, b, c;
        a = error(1, duty, skew) + error(2, duty, skew);
        b = error(2, duty, skew) + error(3, duty, skew);
        c = error(1, duty, skew) + error(3, duty, skew);
        case (source)
            4'd3:    reading_deg =  a + i_forward;
            4'd4:    reading_deg =  b + q_forward;
            4'd5:    reading_deg =  c + x_forward;
            4'd11:   reading_deg = -a + i_reverse;
            4'd12:   reading_deg = -b + q_reverse;
            4'd13:   reading_deg = -c + x_reverse;
            default: reading_deg = 0.0;
        endcase
    endfunction

    function automatic real detector(input logic [3:0] source);
        real value;
        if (source == 4'd1)
            value = zero_offset;
        else if (source == 4'd2)
            value = duty_slope * (real'(duty) - duty_centre);
        else
            value = 4.0 * reading_deg(source);
        detector = value + offset + (real'(dac) - 64.0);
    endfunction

    function automatic bit source_on(input logic [3:0] source);
        source_on = (source >= 4'd1 && source <= 4'd5) || (source >= 4'd11 && source <= 4'd13);
    endfunction

    // Scrambled once the decision register has taken it, so a state that
    // used compare_out directly would go wrong.
    always @(posedge compare_clock)
        compare_out <= #2 (detector(select) > 0.0);

    always @(negedge compare_clock)
        compare_out <= #1 1'($urandom);

    // ------------------------------------------------------------------------
    // Settling at every strobe
    // ------------------------------------------------------------------------
    // A wait of N cycles leaves N - 1.5 cycles to the strobe.
    localparam real DAC_SETTLE    = 0.5 * PERIOD;
    localparam real DUTY_SETTLE   = 1.5 * PERIOD;
    localparam real SKEW_SETTLE   = 2.5 * PERIOD;
    localparam real WIDE_SETTLE   = 1.0 * PERIOD;   // more for a trim step of 4 codes or more
    localparam int  WIDE_STEP     = 4;
    localparam real SOURCE_SETTLE = 3.5 * PERIOD;
    localparam real START_SETTLE  = 4.5 * PERIOD;

    realtime dac_changed = 0, duty_changed = 0, skew_changed = 0, select_changed = 0;
    bit      from_off = 1'b1;
    int      settle_failures = 0;
    int      strobes = 0;
    int      unfit_strobes = 0;

    real duty_need = DUTY_SETTLE, skew_need = SKEW_SETTLE;
    int  duty_last = 16, skew_last = 16;

    function automatic real trim_need(input int now, input int last, input real need);
        trim_need = ((now > last ? now - last : last - now) >= WIDE_STEP) ? need + WIDE_SETTLE : need;
    endfunction

    always @(dac) dac_changed = $realtime;
    always @(duty) begin
        duty_changed = $realtime;
        duty_need    = trim_need(duty, duty_last, DUTY_SETTLE);
        duty_last    = duty;
    end
    always @(skew) begin
        skew_changed = $realtime;
        skew_need    = trim_need(skew, skew_last, SKEW_SETTLE);
        skew_last    = skew;
    end
    logic [3:0] last_source = 4'd0;
    always @(select) begin
        select_changed = $realtime;
        from_off       = !source_on(last_source);
        last_source    = select;
    end

    function automatic bit settled(input realtime since, input real need);
        settled = ($realtime - since) >= need - 0.001;
    endfunction

    always @(posedge compare_clock) begin
        strobes++;
        if (!source_on(select))
            unfit_strobes++;
        if (!settled(dac_changed, DAC_SETTLE) || !settled(duty_changed, duty_need) ||
            !settled(skew_changed, skew_need) ||
            !settled(select_changed, from_off ? START_SETTLE : SOURCE_SETTLE)) begin
            settle_failures++;
            $display("unsettled strobe at %0t: select %0d dac %0d duty %0d skew %0d", $realtime,
                     select, dac, duty, skew);
        end
    end

    // ------------------------------------------------------------------------
    // Balance codes at the end of each conversion
    // ------------------------------------------------------------------------
    // operation values of gazquad_trim: 3 forward, 4 reverse, 6 self-test
    int forward_codes [8];
    int reverse_codes [8];
    int pre_skew_forward = -1, pre_skew_reverse = -1;

    always @(posedge clk) begin
        if (dut.wait_count == 1 && dut.bit_index == 0) begin
            case (int'(dut.operation))
                3: pre_skew_forward = dut.balance_code[6:0];
                4: pre_skew_reverse = dut.balance_code[6:0];
                6: if (select[3]) reverse_codes[select[2:0]] = dut.balance_code[6:0];
                   else           forward_codes[select[2:0]] = dut.balance_code[6:0];
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Run and check
    // ------------------------------------------------------------------------
    // cycles from the edge that takes a start to the edge that finishes
    int  failures = 0;
    int  cycles;
    int  trim_strobes;
    real expected [4];
    real measured [4];
    real largest_expected;
    int  index_expected;
    real worst, sum [4];
    real reading_sum [3];
    real unchopped;

    // ------------------------------------------------------------------------
    // Solve, recomputed from the chopped readings
    // ------------------------------------------------------------------------
    int solve_mismatches = 0;

    function automatic int half_away(input int twice);
        half_away = (twice >= 0) ? (twice + 1) / 2 : -((1 - twice) / 2);
    endfunction

    task automatic check_solve();
        int a, b, c, wanted [4], got [4], magnitude, index;
        a = dut.reading_i;
        b = dut.reading_q;
        c = dut.reading_x;
        wanted[0] = half_away(a - b + c);
        wanted[1] = half_away(a + b - c);
        wanted[2] = half_away(b + c - a);
        wanted[3] = half_away(-(a + b + c));
        got[0] = error_i_q;
        got[1] = error_q_ib;
        got[2] = error_ib_qb;
        got[3] = error_qb_i;
        magnitude = 0;
        index = 0;
        for (int k = 0; k < 4; k++) begin
            if (wanted[k] > 127) wanted[k] = 127;
            if (wanted[k] < -127) wanted[k] = -127;
            if ((wanted[k] < 0 ? -wanted[k] : wanted[k]) > magnitude) begin
                magnitude = wanted[k] < 0 ? -wanted[k] : wanted[k];
                index = k;
            end
        end
        if (got[0] != wanted[0] || got[1] != wanted[1] || got[2] != wanted[2] || got[3] != wanted[3] ||
            largest_magnitude != magnitude || largest_index != index) begin
            solve_mismatches++;
            $display("solve of %0d %0d %0d: %0d %0d %0d %0d largest %0d at %0d", a, b, c,
                     got[0], got[1], got[2], got[3], largest_magnitude, largest_index);
        end
    endtask

    task automatic fail(input string text);
        $display("FAIL %s", text);
        failures++;
    endtask

    task automatic self_test(output int taken, output int decisions);
        int strobes_before;
        strobes_before = strobes;
        @(negedge clk);
        selftest_start = 1'b1;
        @(negedge clk);
        selftest_start = 1'b0;
        taken = 0;
        while (!selftest_valid && taken < 400) begin
            @(negedge clk);
            taken++;
        end
        decisions = strobes - strobes_before;
        if (!selftest_valid)
            fail("self-test never finished");
        if (select !== 4'd0 || dac !== 7'd0 || busy !== 1'b0)
            fail("detector not off and parked after the self-test");
    endtask

    initial begin
        int decisions;
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("zero_offset=%f", zero_offset)) zero_offset = 0.0;
        if (!$value$plusargs("i_forward=%f", i_forward)) i_forward = 0.0;
        if (!$value$plusargs("i_reverse=%f", i_reverse)) i_reverse = 0.0;
        if (!$value$plusargs("q_forward=%f", q_forward)) q_forward = 0.0;
        if (!$value$plusargs("q_reverse=%f", q_reverse)) q_reverse = 0.0;
        if (!$value$plusargs("x_forward=%f", x_forward)) x_forward = 0.0;
        if (!$value$plusargs("x_reverse=%f", x_reverse)) x_reverse = 0.0;
        if (!$value$plusargs("duty_centre=%f", duty_centre)) duty_centre = 16.0;
        if (!$value$plusargs("duty_slope=%f", duty_slope)) duty_slope = 7.2;
        if (!$value$plusargs("skew_slope=%f", skew_slope)) skew_slope = 0.61;
        if (!$value$plusargs("duty_to_skew=%f", duty_to_skew)) duty_to_skew = 0.88;
        if (!$value$plusargs("e1=%f", e1_start)) e1_start = 0.0;
        if (!$value$plusargs("e2=%f", e2_start)) e2_start = 0.0;
        if (!$value$plusargs("e3=%f", e3_start)) e3_start = 0.0;
        if (!$value$plusargs("sweep=%d", sweep)) sweep = 1;
        if (!$value$plusargs("sweep_step=%f", sweep_step)) sweep_step = 0.0;
        if (!$value$plusargs("offset_step=%f", offset_step)) offset_step = 0.0;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        if (duty !== 5'd16 || skew !== 5'd16 || dac !== 7'd0 || select !== 4'd0 || busy !== 1'b0)
            fail("reset state");

        // trims
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < 400) begin
            @(negedge clk);
            cycles++;
        end
        trim_strobes = strobes;
        $display("trim_cycles = %0d", cycles);
        $display("trim_decisions = %0d", trim_strobes);
        $display("duty = %0d", duty);
        $display("skew = %0d", skew);
        $display("zero_code = %0d", dut.zero_code);
        $display("forward_code = %0d", pre_skew_forward);
        $display("reverse_code = %0d", pre_skew_reverse);
        $display("target_code = %0d", dut.target_code);
        $display("saturated = %0d", saturated);
        $display("i_to_q_mode_deg = %.3f", i_to_q_mode());
        if (!done)
            fail("trims never finished");
        if (select !== 4'd0 || dac !== 7'd0)
            fail("detector not off and parked after the trims");

        // self-tests, the errors moved on between them
        worst = 0.0;
        for (int k = 0; k < 4; k++)
            sum[k] = 0.0;
        for (int k = 0; k < 3; k++)
            reading_sum[k] = 0.0;
        for (int run = 0; run < sweep; run++) begin
            if (run > 0) begin
                e1_shift += sweep_step;
                offset   += offset_step;
            end
            self_test(cycles, decisions);
            check_solve();
            measured[0] = 0.125 * real'(error_i_q);
            measured[1] = 0.125 * real'(error_q_ib);
            measured[2] = 0.125 * real'(error_ib_qb);
            measured[3] = 0.125 * real'(error_qb_i);
            reading_sum[0] += 0.125 * real'(dut.reading_i) - (error(1, duty, skew) + error(2, duty, skew));
            reading_sum[1] += 0.125 * real'(dut.reading_q) - (error(2, duty, skew) + error(3, duty, skew));
            reading_sum[2] += 0.125 * real'(dut.reading_x) - (error(1, duty, skew) + error(3, duty, skew));
            for (int k = 0; k < 4; k++) begin
                expected[k] = error(k + 1, duty, skew);
                sum[k] += measured[k] - expected[k];
                if ((measured[k] - expected[k]) > worst)
                    worst = measured[k] - expected[k];
                if ((expected[k] - measured[k]) > worst)
                    worst = expected[k] - measured[k];
            end
        end

        largest_expected = 0.0;
        index_expected = 0;
        for (int k = 0; k < 4; k++) begin
            if ((expected[k] < 0 ? -expected[k] : expected[k]) > largest_expected) begin
                largest_expected = expected[k] < 0 ? -expected[k] : expected[k];
                index_expected = k;
            end
        end
        unchopped = 0.25 * real'(int'(dut.zero_code) - forward_codes[3]);

        $display("selftest_cycles = %0d", cycles);
        $display("selftest_decisions = %0d", decisions);
        for (int k = 0; k < 4; k++) begin
            $display("error%0d_deg = %.3f", k + 1, measured[k]);
            $display("expected%0d_deg = %.3f", k + 1, expected[k]);
        end
        $display("largest_deg = %.3f", 0.125 * real'(largest_magnitude));
        $display("largest_index = %0d", largest_index);
        $display("expected_largest_deg = %.3f", largest_expected);
        $display("expected_index = %0d", index_expected);
        $display("selftest_saturated = %0d", selftest_saturated);
        $display("unchopped_i_deg = %.3f", unchopped);
        $display("i_reading_deg = %.3f", expected[0] + expected[1]);
        for (int k = 0; k < 3; k++) begin
            $display("forward%0d_code = %0d", k + 3, forward_codes[k + 3]);
            $display("reverse%0d_code = %0d", k + 3, reverse_codes[k + 3]);
        end
        $display("sweep_worst_deg = %.4f", worst);
        for (int k = 0; k < 4; k++)
            $display("sweep_mean%0d_deg = %.4f", k + 1, sum[k] / real'(sweep));
        $display("sweep_reading_mean_i_deg = %.4f", reading_sum[0] / real'(sweep));
        $display("sweep_reading_mean_q_deg = %.4f", reading_sum[1] / real'(sweep));
        $display("sweep_reading_mean_x_deg = %.4f", reading_sum[2] / real'(sweep));
        $display("solve_mismatches = %0d", solve_mismatches);
        $display("settle_failures = %0d", settle_failures);
        $display("strobes_with_the_detector_off = %0d", unfit_strobes);
        if (solve_mismatches != 0)
            fail("solved errors differ from the readings' own solve");
        if (settle_failures != 0)
            fail("a strobe came before its codes had settled");
        if (unfit_strobes != 0)
            fail("a strobe with the detector off");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
