// ----------------------------------------------------------------------------
// gazquad_trim.sv   detector auto-zero, trim searches and self-test
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module gazquad_trim #(
    parameter int DUTY_RISES     = 1,  // CK duty reading rises with the duty code
    parameter int SKEW_RISES     = 1,  // I-to-Q reading rises with the skew code
    parameter int DUTY_HALF_STEP = 4,  // DAC codes in half a duty step
    parameter int SKEW_HALF_STEP = 2,  // DAC codes in half a skew step
    parameter int REVERSE_BITS   = 6,  // reverse I-to-Q window, +-32 codes about its expected balance
    parameter int SELFTEST_BITS  = 5,  // every self-test conversion
    parameter int START_WAIT     = 6,  // cycles from the off state to the acting edge
    parameter int SOURCE_WAIT    = 5,
    parameter int DUTY_WAIT      = 3,
    parameter int SKEW_WAIT      = 4,
    parameter int DUTY_WIDE_WAIT = 4,  // a duty step of 4 codes or more
    parameter int SKEW_WIDE_WAIT = 5   // a skew step of 4 codes or more
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              selftest_start,
    input  logic              compare_out,
    output logic [3:0]        select,
    output logic [6:0]        dac,
    output logic              compare_clock,
    output logic [4:0]        duty,
    output logic [4:0]        skew,
    output logic              busy,
    output logic              done,
    output logic              saturated,
    output logic signed [7:0] error_i_q,
    output logic signed [7:0] error_q_ib,
    output logic signed [7:0] error_ib_qb,
    output logic signed [7:0] error_qb_i,
    output logic [6:0]        largest_magnitude,
    output logic [1:0]        largest_index,
    output logic              selftest_valid,
    output logic              selftest_saturated
);

    // ------------------------------------------------------------------------
    // Encodings
    // ------------------------------------------------------------------------
    localparam logic [3:0] SOURCE_OFF       = 4'd0;
    localparam logic [3:0] SOURCE_ZERO      = 4'd1;
    localparam logic [3:0] SOURCE_DUTY      = 4'd2;
    localparam logic [3:0] SOURCE_I_SPACING = 4'd3;
    localparam logic [3:0] SOURCE_Q_SPACING = 4'd4;
    localparam logic [3:0] SOURCE_I_TO_Q    = 4'd5;
    localparam logic [3:0] REVERSE          = 4'd8;

    typedef enum logic [2:0] {
        OP_IDLE,
        OP_ZERO,
        OP_DUTY,
        OP_FORWARD,
        OP_REVERSE,
        OP_SKEW,
        OP_SELFTEST,
        OP_SOLVE
    } operation_t;

    localparam int WAIT_WIDTH = 4;
    localparam int STEP_WAIT  = 1;   // a conversion step, its trial already shown

    // a step that changes the source and a trim code waits for the slower
    localparam int DUTY_SOURCE_WAIT = (DUTY_WAIT > SOURCE_WAIT) ? DUTY_WAIT : SOURCE_WAIT;
    localparam int SKEW_SOURCE_WAIT = (SKEW_WAIT > SOURCE_WAIT) ? SKEW_WAIT : SOURCE_WAIT;

    localparam logic [6:0] REVERSE_FIRST  = 7'(1 << (REVERSE_BITS - 1));
    localparam logic [6:0] REVERSE_TOP    = 7'((1 << REVERSE_BITS) - 1);
    localparam logic [6:0] SELFTEST_FIRST = 7'(1 << (SELFTEST_BITS - 1));
    localparam logic [6:0] SELFTEST_TOP   = 7'((1 << SELFTEST_BITS) - 1);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    operation_t             operation;
    logic [2:0]             bit_index;       // bit under trial
    logic                   neighbour;       // final half-step comparison
    logic [WAIT_WIDTH-1:0]  wait_count;      // cycles to the acting edge
    logic                   compare_held;    // compare_out, registered
    logic                   strobe_fall;
    logic                   strobe_rise;
    logic [6:0]             conversion;      // result bits of the running conversion or search
    logic signed [8:0]      window_low;      // DAC code of conversion result 0
    logic [6:0]             window_top;      // all ones of the running conversion
    logic                   clamped;         // a trial code left 0..127
    logic [6:0]             dac_code;        // DAC code of the trial under test
    logic [6:0]             zero_code;
    logic [6:0]             forward_code;    // forward balance code of the present source
    logic [6:0]             target_code;     // I-to-Q balance of a zero reading
    logic signed [7:0]      reading_i;       // reverse minus forward, 0.125 deg a code
    logic signed [7:0]      reading_q;
    logic signed [7:0]      reading_x;
    logic                   saturated_readings;

    // ------------------------------------------------------------------------
    // Trial and balance codes
    // ------------------------------------------------------------------------
    // keep the trial bit when the comparator says the code is still low
    logic              keep;
    logic [6:0]        cleared;
    logic [6:0]        trial;
    logic [7:0]        trial_code;       // clamp flag and code
    logic [7:0]        balance_code;
    logic              balance_end;      // the conversion ended at a window end
    logic signed [7:0] chopped;

    always_comb begin
        case (operation)
            OP_DUTY: keep = (DUTY_RISES != 0) ? ~compare_held : compare_held;
            OP_SKEW: keep = (SKEW_RISES != 0) ? ~compare_held : compare_held;
            default: keep = ~compare_held;
        endcase
        cleared = keep ? conversion : conversion & ~(7'd1 << bit_index);
        trial   = cleared | ((7'd1 << bit_index) >> 1);
    end

    // The averages take longer to follow a search step of 4 codes or more
    logic wide_step;
    assign wide_step = bit_index >= 3;

    assign trial_code   = window_code(window_low, trial);
    assign balance_code = window_code(window_low, cleared);
    assign balance_end  = balance_code[7] || cleared == 7'd0 || cleared == window_top;
    assign chopped      = $signed({1'b0, balance_code[6:0]}) - $signed({1'b0, forward_code});

    function automatic logic [7:0] window_code(input logic signed [8:0] low, input logic [6:0] offset);
        logic signed [9:0] code;
        code = 10'(low) + $signed({3'b000, offset});
        if (code < 0)
            window_code = {1'b1, 7'd0};
        else if (code > 127)
            window_code = {1'b1, 7'd127};
        else
            window_code = {1'b0, code[6:0]};
    endfunction

    // neighbour comparison code, half a step past the search's own DAC code
    function automatic logic [6:0] half_step_code(input logic [6:0] centre, input int half_step, input int rises);
        int code;
        code = (rises != 0) ? int'(centre) - half_step : int'(centre) + half_step;
        if (code < 0)
            half_step_code = 7'd0;
        else if (code > 127)
            half_step_code = 7'd127;
        else
            half_step_code = 7'(code);
    endfunction

    // ------------------------------------------------------------------------
    // Pre-skew I-to-Q balance
    // ------------------------------------------------------------------------
    // Both conversions truncate, so the mean of the two balances lies half a
    // code above the mean of the two codes. The first skew decision at code
    // 16 is the forward balance against that target, which reduces to R > F.
    logic signed [8:0] reverse_centre;
    logic [7:0]        reverse_first_code;
    logic [7:0]        target_sum;
    logic              first_high;
    logic              first_keep;
    logic [6:0]        first_trial;

    assign reverse_centre     = $signed({1'b0, zero_code, 1'b0}) - $signed({2'b00, cleared});
    assign reverse_first_code = window_code(reverse_centre, 7'd0);
    assign target_sum         = {1'b0, forward_code} + {1'b0, balance_code[6:0]} + 8'd1;
    assign first_high         = balance_code[6:0] > forward_code;
    assign first_keep         = (SKEW_RISES != 0) ? ~first_high : first_high;
    assign first_trial        = first_keep ? 7'd24 : 7'd8;

    // ------------------------------------------------------------------------
    // Solve for the four spacing errors
    // ------------------------------------------------------------------------
    // a = e1 + e2, b = e2 + e3, c = e1 + e3 and e1 + e2 + e3 + e4 = 0
    logic signed [9:0] wide_i, wide_q, wide_x;
    logic signed [9:0] twice_error [4];
    logic signed [8:0] error_rounded [4];
    logic [8:0]        magnitude_rounded [4];
    logic signed [7:0] error_limited [4];
    logic [6:0]        magnitude [4];
    logic              error_clipped;
    logic [6:0]        largest_low, largest_high, largest;
    logic [1:0]        index_low, index_high, largest_at;

    assign wide_i = 10'(reading_i);
    assign wide_q = 10'(reading_q);
    assign wide_x = 10'(reading_x);

    // Halves are rounded away from zero, so each magnitude follows from its
    // doubled value alone, beside the signed result and not after it.
    function automatic logic signed [8:0] half_away(input logic signed [9:0] doubled);
        logic signed [9:0] odd;
        odd       = doubled & 10'sd1;
        half_away = 9'((doubled + ((doubled < 0) ? -odd : odd)) >>> 1);
    endfunction

    function automatic logic [8:0] half_magnitude(input logic signed [9:0] doubled);
        logic [9:0] size;
        size           = (doubled < 0) ? 10'(-doubled) : 10'(doubled);
        half_magnitude = 9'((size + 10'd1) >> 1);
    endfunction

    always_comb begin
        twice_error[0] =   wide_i - wide_q + wide_x;
        twice_error[1] =   wide_i + wide_q - wide_x;
        twice_error[2] = - wide_i + wide_q + wide_x;
        twice_error[3] = - wide_i - wide_q - wide_x;

        error_clipped = 1'b0;
        for (int k = 0; k < 4; k++) begin
            error_rounded[k]     = half_away(twice_error[k]);
            magnitude_rounded[k] = half_magnitude(twice_error[k]);
            if (magnitude_rounded[k] > 9'd127) begin
                error_limited[k] = (twice_error[k] < 0) ? -8'sd127 : 8'sd127;
                magnitude[k]     = 7'd127;
                error_clipped    = 1'b1;
            end else begin
                error_limited[k] = 8'(error_rounded[k]);
                magnitude[k]     = 7'(magnitude_rounded[k]);
            end
        end

        // the first of equal magnitudes wins
        {largest_low, index_low}   = (magnitude[1] > magnitude[0]) ? {magnitude[1], 2'd1} : {magnitude[0], 2'd0};
        {largest_high, index_high} = (magnitude[3] > magnitude[2]) ? {magnitude[3], 2'd3} : {magnitude[2], 2'd2};
        {largest, largest_at}      = (largest_high > largest_low) ? {largest_high, index_high}
                                                                  : {largest_low, index_low};
    end

    assign busy = (operation != OP_IDLE);

    // ------------------------------------------------------------------------
    // DAC
    // ------------------------------------------------------------------------
    // In a conversion, compare_held holds the decision on the present trial a
    // cycle before the sequencer acts on it. The DAC shows the next trial
    // from that register at once and the strobe follows half a cycle later,
    // so a conversion decides one bit a cycle while no state takes
    // compare_out unregistered.
    logic converting;
    logic showing_next;

    assign converting   = (operation == OP_ZERO) || (operation == OP_FORWARD) ||
                          (operation == OP_REVERSE) || (operation == OP_SELFTEST);
    assign showing_next = converting && (wait_count == 1) && (bit_index != 0);
    assign dac          = showing_next ? trial_code[6:0] : dac_code;

    // ------------------------------------------------------------------------
    // Comparator strobe and decision register
    // ------------------------------------------------------------------------
    // compare_clock is high from a falling edge to the rising edge at which
    // compare_held takes the decision: 1.5 cycles before the acting edge after
    // a source or trim change, and in every cycle that shows a next trial.
    // Each edge moves one flip-flop, so the pulse cannot glitch. The
    // comparator's latch holds its output past the strobe.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_fall <= 1'b0;
        else if (wait_count == 2 || showing_next)
            strobe_fall <= ~strobe_fall;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strobe_rise  <= 1'b0;
            compare_held <= 1'b0;
        end else begin
            strobe_rise  <= strobe_fall;
            compare_held <= compare_out;
        end
    end

    assign compare_clock = strobe_fall ^ strobe_rise;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    // Every step sets its codes and loads the wait to its acting edge. The DAC
    // is summed after the averaging RC and settles within the half cycle to
    // the strobe. The DAC is parked at 0 whenever the detector is off, since
    // its ladder then draws no current. A conversion step registers the trial
    // that the DAC has shown since the last edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            operation          <= OP_IDLE;
            bit_index          <= '0;
            neighbour          <= 1'b0;
            wait_count         <= '0;
            conversion         <= '0;
            window_low         <= '0;
            window_top         <= 7'd127;
            clamped            <= 1'b0;
            zero_code          <= 7'd64;
            forward_code       <= 7'd64;
            target_code        <= 7'd64;
            reading_i          <= '0;
            reading_q          <= '0;
            reading_x          <= '0;
            saturated_readings <= 1'b0;
            select             <= SOURCE_OFF;
            dac_code           <= 7'd0;
            duty               <= 5'd16;
            skew               <= 5'd16;
            done               <= 1'b0;
            saturated          <= 1'b0;
            error_i_q          <= '0;
            error_q_ib         <= '0;
            error_ib_qb        <= '0;
            error_qb_i         <= '0;
            largest_magnitude  <= '0;
            largest_index      <= '0;
            selftest_valid     <= 1'b0;
            selftest_saturated <= 1'b0;
        end else if (start) begin

            // auto-zero, first trial at mid-scale
            operation      <= OP_ZERO;
            bit_index      <= 3'd6;
            neighbour      <= 1'b0;
            conversion     <= 7'd64;
            window_low     <= '0;
            window_top     <= 7'd127;
            clamped        <= 1'b0;
            select         <= SOURCE_ZERO;
            dac_code       <= 7'd64;
            wait_count     <= WAIT_WIDTH'(START_WAIT);
            done           <= 1'b0;
            saturated      <= 1'b0;
            selftest_valid <= 1'b0;

        end else if (selftest_start && operation == OP_IDLE) begin

            // I spacing forward, first trial at the auto-zero code
            operation          <= OP_SELFTEST;
            bit_index          <= 3'(SELFTEST_BITS - 1);
            conversion         <= SELFTEST_FIRST;
            window_low         <= $signed({2'b00, zero_code}) - $signed({2'b00, SELFTEST_FIRST});
            window_top         <= SELFTEST_TOP;
            clamped            <= 1'b0;
            select             <= SOURCE_I_SPACING;
            dac_code           <= zero_code;
            wait_count         <= WAIT_WIDTH'(START_WAIT);
            selftest_valid     <= 1'b0;
            saturated_readings <= 1'b0;

        end else if (wait_count > 1) begin

            wait_count <= wait_count - 1'b1;

        end else if (wait_count == 1) begin
            wait_count <= '0;

            case (operation)

                // ------------------------------------------------------------
                // Auto-zero
                // ------------------------------------------------------------
                OP_ZERO: begin
                    if (bit_index != 0) begin
                        conversion <= trial;
                        dac_code   <= trial;
                        bit_index  <= bit_index - 1'b1;
                        wait_count <= WAIT_WIDTH'(STEP_WAIT);
                    end else begin
                        zero_code  <= cleared;
                        dac_code   <= cleared;
                        operation  <= OP_DUTY;
                        bit_index  <= 3'd4;
                        neighbour  <= 1'b0;
                        conversion <= 7'd16;
                        duty       <= 5'd16;
                        select     <= SOURCE_DUTY;
                        wait_count <= WAIT_WIDTH'(SOURCE_WAIT);
                    end
                end

                // ------------------------------------------------------------
                // Duty search
                // ------------------------------------------------------------
                OP_DUTY: begin
                    if (neighbour || (bit_index == 0 && cleared[4:0] == 5'd31)) begin
                        if (neighbour) begin
                            if (!keep)
                                duty <= conversion[4:0];
                            saturated <= keep ? (duty == 5'd31) : (conversion[4:0] == 5'd0);
                        end else begin
                            duty      <= 5'd31;
                            saturated <= 1'b1;
                        end

                        // I-to-Q forward at skew 16
                        operation  <= OP_FORWARD;
                        bit_index  <= 3'd6;
                        neighbour  <= 1'b0;
                        conversion <= 7'd64;
                        window_low <= '0;
                        window_top <= 7'd127;
                        skew       <= 5'd16;
                        dac_code   <= 7'd64;
                        select     <= SOURCE_I_TO_Q;
                        wait_count <= WAIT_WIDTH'(DUTY_SOURCE_WAIT);
                    end else if (bit_index != 0) begin
                        conversion <= trial;
                        duty       <= trial[4:0];
                        bit_index  <= bit_index - 1'b1;
                        wait_count <= WAIT_WIDTH'(wide_step ? DUTY_WIDE_WAIT : DUTY_WAIT);
                    end else begin
                        conversion <= cleared;
                        duty       <= cleared[4:0] + 1'b1;
                        dac_code   <= half_step_code(zero_code, DUTY_HALF_STEP, DUTY_RISES);
                        neighbour  <= 1'b1;
                        wait_count <= WAIT_WIDTH'(DUTY_WAIT);
                    end
                end

                // ------------------------------------------------------------
                // I-to-Q in both polarities
                // ------------------------------------------------------------
                // The reverse balance lies near twice the auto-zero code less
                // the forward one, off by the routes' offsets alone, so a
                // narrow window around it serves.
                OP_FORWARD: begin
                    if (bit_index != 0) begin
                        conversion <= trial;
                        dac_code   <= trial;
                        bit_index  <= bit_index - 1'b1;
                        wait_count <= WAIT_WIDTH'(STEP_WAIT);
                    end else begin
                        forward_code <= cleared;
                        saturated    <= saturated | balance_end;
                        operation    <= OP_REVERSE;
                        bit_index    <= 3'(REVERSE_BITS - 1);
                        conversion   <= REVERSE_FIRST;
                        window_low   <= reverse_centre - $signed({2'b00, REVERSE_FIRST});
                        window_top   <= REVERSE_TOP;
                        select       <= SOURCE_I_TO_Q | REVERSE;
                        dac_code     <= reverse_first_code[6:0];
                        clamped      <= reverse_first_code[7];
                        wait_count   <= WAIT_WIDTH'(SOURCE_WAIT);
                    end
                end

                OP_REVERSE: begin
                    if (bit_index != 0) begin
                        conversion <= trial;
                        dac_code   <= trial_code[6:0];
                        clamped    <= clamped | trial_code[7];
                        bit_index  <= bit_index - 1'b1;
                        wait_count <= WAIT_WIDTH'(STEP_WAIT);
                    end else begin
                        saturated   <= saturated | clamped | balance_end;
                        target_code <= target_sum[7:1];

                        // skew search from its second decision
                        operation  <= OP_SKEW;
                        bit_index  <= 3'd3;
                        neighbour  <= 1'b0;
                        conversion <= first_trial;
                        skew       <= first_trial[4:0];
                        dac_code   <= target_sum[7:1];
                        select     <= SOURCE_I_TO_Q;
                        wait_count <= WAIT_WIDTH'(SKEW_SOURCE_WAIT);
                    end
                end

                // ------------------------------------------------------------
                // Skew search
                // ------------------------------------------------------------
                OP_SKEW: begin
                    if (neighbour || (bit_index == 0 && cleared[4:0] == 5'd31)) begin
                        if (neighbour) begin
                            if (!keep)
                                skew <= conversion[4:0];
                            saturated <= saturated | (keep ? (skew == 5'd31) : (conversion[4:0] == 5'd0));
                        end else begin
                            skew      <= 5'd31;
                            saturated <= 1'b1;
                        end
                        operation <= OP_IDLE;
                        neighbour <= 1'b0;
                        dac_code  <= 7'd0;
                        select    <= SOURCE_OFF;
                        done      <= 1'b1;
                    end else if (bit_index != 0) begin
                        conversion <= trial;
                        skew       <= trial[4:0];
                        bit_index  <= bit_index - 1'b1;
                        wait_count <= WAIT_WIDTH'(wide_step ? SKEW_WIDE_WAIT : SKEW_WAIT);
                    end else begin
                        conversion <= cleared;
                        skew       <= cleared[4:0] + 1'b1;
                        dac_code   <= half_step_code(target_code, SKEW_HALF_STEP, SKEW_RISES);
                        neighbour  <= 1'b1;
                        wait_count <= WAIT_WIDTH'(SKEW_WAIT);
                    end
                end

                // ------------------------------------------------------------
                // Self-test conversions
                // ------------------------------------------------------------
                // I spacing, Q spacing and I-to-Q, each forward then reverse,
                // every conversion in the same window around the auto-zero
                // code. Both codes truncate alike, so their difference needs
                // no half-code correction.
                OP_SELFTEST: begin
                    if (bit_index != 0) begin
                        conversion <= trial;
                        dac_code   <= trial_code[6:0];
                        clamped    <= clamped | trial_code[7];
                        bit_index  <= bit_index - 1'b1;
                        wait_count <= WAIT_WIDTH'(STEP_WAIT);
                    end else begin
                        saturated_readings <= saturated_readings | clamped | balance_end;
                        bit_index  <= 3'(SELFTEST_BITS - 1);
                        conversion <= SELFTEST_FIRST;
                        clamped    <= 1'b0;
                        dac_code   <= zero_code;
                        wait_count <= WAIT_WIDTH'(SOURCE_WAIT);

                        if (!select[3]) begin
                            forward_code <= balance_code[6:0];
                            select       <= select | REVERSE;
                        end else begin
                            case (select[2:0])
                                SOURCE_I_SPACING[2:0]: begin
                                    reading_i <= chopped;
                                    select    <= SOURCE_Q_SPACING;
                                end
                                SOURCE_Q_SPACING[2:0]: begin
                                    reading_q <= chopped;
                                    select    <= SOURCE_I_TO_Q;
                                end
                                default: begin
                                    reading_x  <= chopped;
                                    operation  <= OP_SOLVE;
                                    select     <= SOURCE_OFF;
                                    dac_code   <= 7'd0;
                                    wait_count <= '0;
                                end
                            endcase
                        end
                    end
                end

                default: ;
            endcase

        end else if (operation == OP_SOLVE) begin

            error_i_q          <= error_limited[0];
            error_q_ib         <= error_limited[1];
            error_ib_qb        <= error_limited[2];
            error_qb_i         <= error_limited[3];
            largest_magnitude  <= largest;
            largest_index      <= largest_at;
            selftest_saturated <= saturated_readings | error_clipped;
            selftest_valid     <= 1'b1;
            operation          <= OP_IDLE;

        end
    end

endmodule
