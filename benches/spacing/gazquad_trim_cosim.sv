// ----------------------------------------------------------------------------
// gazquad_trim_cosim.sv   gazquad_trim with one input and one output vector
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module gazquad_trim_cosim (
    input  logic [1:0]  sense,    // fb, compare_out
    output logic [21:0] drive     // select, dac, compare_clock, duty, skew, finished
);

    logic              fb, compare_out;
    logic              rst_n, start, selftest_start;
    logic [2:0]        select;
    logic [6:0]        dac;
    logic              compare_clock;
    logic [4:0]        duty, skew;
    logic              busy, done, saturated;
    logic signed [7:0] selftest_error;
    logic              selftest_valid, selftest_saturated;
    logic              done_seen = 1'b0;
    logic              valid_seen = 1'b0;

    assign {fb, compare_out} = sense;
    assign drive = {select, dac, compare_clock, duty, skew, valid_seen};

    gazquad_trim trim (
        .clk(fb), .rst_n, .start, .selftest_start, .compare_out, .select, .dac, .compare_clock,
        .duty, .skew, .busy, .done, .saturated, .selftest_error, .selftest_valid, .selftest_saturated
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

    always @(posedge fb) begin
        if (start)
            $display("trim_event start %.4f", $realtime);
        if (done && !done_seen) begin
            done_seen  <= 1'b1;
            done_cycle <= cycle;
            $display("trim_event done %.4f zero %0d duty %0d skew %0d saturated %0d",
                     $realtime, trim.zero_code, duty, skew, saturated);
        end
        if (selftest_start)
            $display("trim_event selftest %.4f", $realtime);
        if (selftest_valid && !valid_seen) begin
            valid_seen <= 1'b1;
            $display("trim_event valid %.4f error %0d saturated %0d readings %0d %0d %0d",
                     $realtime, selftest_error, selftest_saturated,
                     trim.reading_i, trim.reading_q, trim.reading_x);
        end
    end

    // A decision is taken on the rising fb edge at which the wait runs out,
    // from the codes still in place and the strobe half a cycle earlier.
    always @(posedge fb)
        if (rst_n && !start && trim.wait_count == 1)
            $display("trim_event decision %.4f select %0d dac %0d duty %0d skew %0d out %0d",
                     $realtime, select, dac, duty, skew, compare_out);

endmodule
