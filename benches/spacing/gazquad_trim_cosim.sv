// ----------------------------------------------------------------------------
// gazquad_trim_cosim.sv   gazquad_trim with one input and one output vector
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module gazquad_trim_cosim (
    input  logic [1:0]  sense,    // fb, compare_out
    output logic [22:0] drive     // select, dac, compare_clock, duty, skew, finished
);

    logic              fb, compare_out;
    logic              rst_n, start, selftest_start;
    logic [3:0]        select;
    logic [6:0]        dac;
    logic              compare_clock;
    logic [4:0]        duty, skew;
    logic              busy, done, saturated;
    logic signed [7:0] error_i_q, error_q_ib, error_ib_qb, error_qb_i;
    logic [6:0]        largest_magnitude;
    logic [1:0]        largest_index;
    logic              selftest_valid, selftest_saturated;
    logic              done_seen = 1'b0;
    logic              valid_seen = 1'b0;

    assign {fb, compare_out} = sense;
    assign drive = {select, dac, compare_clock, duty, skew, valid_seen};

    gazquad_trim trim (
        .clk(fb), .rst_n, .start, .selftest_start, .compare_out, .select, .dac, .compare_clock,
        .duty, .skew, .busy, .done, .saturated, .error_i_q, .error_q_ib, .error_ib_qb,
        .error_qb_i, .largest_magnitude, .largest_index, .selftest_valid, .selftest_saturated
    );

    // ------------------------------------------------------------------------
    // Sequence on fb cycles
    // ------------------------------------------------------------------------
    // Reset for one fb cycle, trims from cycle 2, self-test one cycle after
    // done. Events go to the simulator log for the bench script.
    int cycle = 0;
    int done_cycle = 0;

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        selftest_start = 1'b0;
    end

    always @(negedge fb) begin
        cycle <= cycle + 1;
        rst_n <= (cycle >= 1);
        start <= (cycle == 2);
        selftest_start <= done_seen && (cycle == done_cycle + 1);
    end

    // ------------------------------------------------------------------------
    // Balance codes
    // ------------------------------------------------------------------------
    // Taken on the edge that ends each conversion. The operation values are
    // those of gazquad_trim: 3 I-to-Q forward, 4 I-to-Q reverse, 6 self-test.
    int pre_skew_forward = 0, pre_skew_reverse = 0;
    int forward_codes [3] = '{0, 0, 0};
    int reverse_codes [3] = '{0, 0, 0};

    always @(posedge fb) begin
        if (trim.wait_count == 1 && trim.bit_index == 0) begin
            case (int'(trim.operation))
                3: pre_skew_forward = trim.balance_code[6:0];
                4: pre_skew_reverse = trim.balance_code[6:0];
                6: if (select[2:0] >= 3'd3 && select[2:0] <= 3'd5) begin
                       if (select[3]) reverse_codes[select[2:0] - 3'd3] = trim.balance_code[6:0];
                       else           forward_codes[select[2:0] - 3'd3] = trim.balance_code[6:0];
                   end
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------
    always @(posedge fb) begin
        if (start)
            $display("trim_event start %.4f", $realtime);
        if (done && !done_seen) begin
            done_seen  <= 1'b1;
            done_cycle <= cycle;
            $display("trim_event done %.4f zero %0d duty %0d skew %0d saturated %0d target %0d forward %0d reverse %0d",
                     $realtime, trim.zero_code, duty, skew, saturated, trim.target_code,
                     pre_skew_forward, pre_skew_reverse);
        end
        if (selftest_start)
            $display("trim_event selftest %.4f", $realtime);
        if (selftest_valid && !valid_seen) begin
            valid_seen <= 1'b1;
            $display("trim_event valid %.4f errors %0d %0d %0d %0d largest %0d index %0d saturated %0d forward %0d %0d %0d reverse %0d %0d %0d",
                     $realtime, error_i_q, error_q_ib, error_ib_qb, error_qb_i, largest_magnitude,
                     largest_index, selftest_saturated, forward_codes[0], forward_codes[1],
                     forward_codes[2], reverse_codes[0], reverse_codes[1], reverse_codes[2]);
        end
    end

    // The decision register takes compare_out on the rising fb edge that ends
    // the strobe. The codes are still those of the strobe there.
    always @(posedge fb)
        if (rst_n && compare_clock)
            $display("trim_event decision %.4f select %0d dac %0d duty %0d skew %0d out %0d",
                     $realtime, select, dac, duty, skew, compare_out);

endmodule
