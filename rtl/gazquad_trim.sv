// ----------------------------------------------------------------------------
// gazquad_trim.sv   detector auto-zero, trim searches and self-test
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module gazquad_trim #(
    parameter int DUTY_RISES     = 1,  // CK duty reading rises with the duty code
    parameter int SKEW_RISES     = 1,  // I-to-Q reading rises with the skew code
    parameter int DUTY_HALF_STEP = 4,  // DAC codes in half a duty step
    parameter int SKEW_HALF_STEP = 2,  // DAC codes in half a skew step
    parameter int START_WAIT     = 5,  // cycles from the off state to the first decision
    parameter int SOURCE_WAIT    = 4,  // cycles after a source change
    parameter int DUTY_WAIT      = 2,  // cycles after a duty step
    parameter int SKEW_WAIT      = 3,  // cycles after a skew step
    parameter int DAC_WAIT       = 2   // cycles after a DAC-only step
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              selftest_start,
    input  logic              compare_out,
    output logic [2:0]        select,
    output logic [6:0]        dac,
    output logic              compare_clock,
    output logic [4:0]        duty,
    output logic [4:0]        skew,
    output logic              busy,
    output logic              done,
    output logic              saturated,
    output logic signed [7:0] selftest_error,
    output logic              selftest_valid,
    output logic              selftest_saturated
);

    // ------------------------------------------------------------------------
    // Encodings
    // ------------------------------------------------------------------------
    localparam logic [2:0] SOURCE_OFF       = 3'd0;
    localparam logic [2:0] SOURCE_ZERO      = 3'd1;
    localparam logic [2:0] SOURCE_DUTY      = 3'd2;
    localparam logic [2:0] SOURCE_I_SPACING = 3'd3;
    localparam logic [2:0] SOURCE_Q_SPACING = 3'd4;
    localparam logic [2:0] SOURCE_I_TO_Q    = 3'd5;

    typedef enum logic [2:0] {
        OP_IDLE,
        OP_ZERO,
        OP_DUTY,
        OP_SKEW,
        OP_I_SPACING,
        OP_Q_SPACING,
        OP_I_TO_Q,
        OP_SOLVE
    } operation_t;

    localparam int WAIT_WIDTH = 4;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    operation_t             operation;
    logic [2:0]             bit_index;      // bit under trial
    logic                   neighbour;      // final half-step comparison
    logic [WAIT_WIDTH-1:0]  wait_count;     // cycles to the next decision edge
    logic                   strobe_fall;    // toggles on the falling edge of a strobe
    logic                   strobe_rise;    // follows it on the next rising edge
    logic [6:0]             zero_code;
    logic [6:0]             conversion;     // result bits of the running conversion or search
    logic                   clamped;        // a self-test DAC code left 0..127
    logic signed [6:0]      reading_i;      // I spacing, Q spacing and I-to-Q, 0.25 deg a code
    logic signed [6:0]      reading_q;
    logic signed [6:0]      reading_x;
    logic                   saturated_readings;

    // ------------------------------------------------------------------------
    // Trial codes
    // ------------------------------------------------------------------------
    // keep the trial bit when the comparator says the code is still low
    logic              keep;
    logic [6:0]        cleared;
    logic [6:0]        trial;
    logic signed [6:0] reading;
    logic [7:0]        trial_offset_code;
    logic [7:0]        centre_code;

    always_comb begin
        case (operation)
            OP_DUTY: keep = (DUTY_RISES != 0) ? ~compare_out : compare_out;
            OP_SKEW: keep = (SKEW_RISES != 0) ? ~compare_out : compare_out;
            default: keep = ~compare_out;
        endcase
        cleared = keep ? conversion : conversion & ~(7'd1 << bit_index);
        trial   = cleared | ((7'd1 << bit_index) >> 1);
    end

    assign reading = 7'sd32 - $signed({1'b0, cleared[5:0]});

    assign trial_offset_code = offset_code(zero_code, trial[5:0]);
    assign centre_code       = offset_code(zero_code, 6'd32);

    // self-test DAC code, offset -32..31 around the auto-zero code
    function automatic logic [7:0] offset_code(input logic [6:0] zero, input logic [5:0] offset);
        logic signed [8:0] code;
        code = $signed({2'b00, zero}) + $signed({3'b000, offset}) - 9'sd32;
        if (code < 0)
            offset_code = {1'b1, 7'd0};
        else if (code > 127)
            offset_code = {1'b1, 7'd127};
        else
            offset_code = {1'b0, code[6:0]};
    endfunction

    // neighbour comparison code, half a step past the auto-zero code
    function automatic logic [6:0] half_step_code(input logic [6:0] zero, input int half_step, input int rises);
        int code;
        code = (rises != 0) ? int'(zero) - half_step : int'(zero) + half_step;
        if (code < 0)
            half_step_code = 7'd0;
        else if (code > 127)
            half_step_code = 7'd127;
        else
            half_step_code = 7'(code);
    endfunction

    // ------------------------------------------------------------------------
    // Solve for the four spacing errors
    // ------------------------------------------------------------------------
    // a = e1 + e2, b = e2 + e3, c = e1 + e3 and e1 + e2 + e3 + e4 = 0
    logic signed [9:0] wide_i, wide_q, wide_x;
    logic signed [9:0] twice_error [4];
    logic signed [8:0] error_rounded [4];
    logic signed [8:0] largest;

    assign wide_i = 10'(reading_i);
    assign wide_q = 10'(reading_q);
    assign wide_x = 10'(reading_x);

    always_comb begin
        twice_error[0] =   wide_i - wide_q + wide_x;
        twice_error[1] =   wide_i + wide_q - wide_x;
        twice_error[2] = - wide_i + wide_q + wide_x;
        twice_error[3] = - wide_i - wide_q - wide_x;

        // halves rounded away from zero
        for (int k = 0; k < 4; k++) begin
            if (twice_error[k] >= 0)
                error_rounded[k] = 9'((twice_error[k] + 10'sd1) >>> 1);
            else
                error_rounded[k] = 9'(-((-twice_error[k] + 10'sd1) >>> 1));
        end

        largest = error_rounded[0];
        for (int k = 1; k < 4; k++) begin
            if ((error_rounded[k] < 0 ? -error_rounded[k] : error_rounded[k]) >
                (largest < 0 ? -largest : largest))
                largest = error_rounded[k];
        end
    end

    assign busy = (operation != OP_IDLE);

    // ------------------------------------------------------------------------
    // Comparator strobe
    // ------------------------------------------------------------------------
    // compare_clock is high from the falling clock edge before a decision to
    // the rising edge that takes it, so the averages settle for all but half a
    // cycle of every wait. Each edge moves one flip-flop, so the pulse cannot
    // glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_fall <= 1'b0;
        else if (wait_count == 1)
            strobe_fall <= ~strobe_fall;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_rise <= 1'b0;
        else
            strobe_rise <= strobe_fall;
    end

    assign compare_clock = strobe_fall ^ strobe_rise;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    // Every step sets its codes and waits. compare_out is read on the edge at
    // which the wait runs out.
    //
    // The averages settle with about 10 ns after a DAC step and 12 ns after a
    // source or trim step, since the comparator input loads the last pole. A
    // wait of N cycles leaves N - 0.5 cycles to settle. Two cycles leave a
    // 4-code step within a quarter code, and the larger steps only matter when
    // the reading lies near their own threshold, several degrees out. A skew
    // step moves the reading by about 6 codes a code, so it waits three.
    // Duty errors are taken up by the skew search, so duty waits two.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            operation          <= OP_IDLE;
            bit_index          <= '0;
            neighbour          <= 1'b0;
            wait_count         <= '0;
            zero_code          <= 7'd64;
            conversion         <= '0;
            clamped            <= 1'b0;
            reading_i          <= '0;
            reading_q          <= '0;
            reading_x          <= '0;
            saturated_readings <= 1'b0;
            select             <= SOURCE_OFF;
            dac                <= 7'd64;
            duty               <= 5'd16;
            skew               <= 5'd16;
            done               <= 1'b0;
            saturated          <= 1'b0;
            selftest_error     <= '0;
            selftest_valid     <= 1'b0;
            selftest_saturated <= 1'b0;
        end else if (start) begin

            // auto-zero, first trial at mid-scale
            operation     <= OP_ZERO;
            bit_index     <= 3'd6;
            neighbour     <= 1'b0;
            conversion    <= 7'd64;
            select        <= SOURCE_ZERO;
            dac           <= 7'd64;
            wait_count    <= WAIT_WIDTH'(START_WAIT);
            done          <= 1'b0;
            saturated     <= 1'b0;
            selftest_valid <= 1'b0;

        end else if (selftest_start && operation == OP_IDLE) begin

            // I spacing conversion, first trial at offset 0
            operation          <= OP_I_SPACING;
            bit_index          <= 3'd5;
            conversion         <= 7'd32;
            clamped            <= centre_code[7];
            select             <= SOURCE_I_SPACING;
            dac                <= centre_code[6:0];
            wait_count         <= WAIT_WIDTH'(SOURCE_WAIT);
            selftest_valid     <= 1'b0;
            saturated_readings <= 1'b0;

        end else if (wait_count > 1) begin

            // settle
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
                        dac        <= trial;
                        bit_index  <= bit_index - 1'b1;
                        wait_count <= WAIT_WIDTH'(DAC_WAIT);
                    end else begin
                        zero_code  <= cleared;
                        dac        <= cleared;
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
                    if (neighbour) begin
                        if (!keep)
                            duty <= conversion[4:0];
                        saturated  <= keep ? (duty == 5'd31) : (conversion[4:0] == 5'd0);
                        operation  <= OP_SKEW;
                        bit_index  <= 3'd4;
                        neighbour  <= 1'b0;
                        conversion <= 7'd16;
                        skew       <= 5'd16;
                        dac        <= zero_code;
                        select     <= SOURCE_I_TO_Q;
                        wait_count <= WAIT_WIDTH'(SOURCE_WAIT);
                    end else if (bit_index != 0) begin
                        conversion <= trial;
                        duty       <= trial[4:0];
                        bit_index  <= bit_index - 1'b1;
                        wait_count <= WAIT_WIDTH'(DUTY_WAIT);
                    end else begin
                        conversion <= cleared;
                        if (cleared[4:0] == 5'd31) begin
                            duty       <= cleared[4:0];
                            saturated  <= 1'b1;
                            operation  <= OP_SKEW;
                            bit_index  <= 3'd4;
                            conversion <= 7'd16;
                            skew       <= 5'd16;
                            select     <= SOURCE_I_TO_Q;
                            wait_count <= WAIT_WIDTH'(SOURCE_WAIT);
                        end else begin
                            duty       <= cleared[4:0] + 1'b1;
                            dac        <= half_step_code(zero_code, DUTY_HALF_STEP, DUTY_RISES);
                            neighbour  <= 1'b1;
                            wait_count <= WAIT_WIDTH'(DUTY_WAIT);
                        end
                    end
                end

                // ------------------------------------------------------------
                // Skew search
                // ------------------------------------------------------------
                OP_SKEW: begin
                    if (neighbour) begin
                        if (!keep)
                            skew <= conversion[4:0];
                        saturated  <= saturated | (keep ? (skew == 5'd31) : (conversion[4:0] == 5'd0));
                        operation  <= OP_IDLE;
                        neighbour  <= 1'b0;
                        dac        <= zero_code;
                        select     <= SOURCE_OFF;
                        done       <= 1'b1;
                    end else if (bit_index != 0) begin
                        conversion <= trial;
                        skew       <= trial[4:0];
                        bit_index  <= bit_index - 1'b1;
                        wait_count <= WAIT_WIDTH'(SKEW_WAIT);
                    end else begin
                        conversion <= cleared;
                        if (cleared[4:0] == 5'd31) begin
                            skew       <= cleared[4:0];
                            saturated  <= 1'b1;
                            operation  <= OP_IDLE;
                            dac        <= zero_code;
                            select     <= SOURCE_OFF;
                            done       <= 1'b1;
                        end else begin
                            skew       <= cleared[4:0] + 1'b1;
                            dac        <= half_step_code(zero_code, SKEW_HALF_STEP, SKEW_RISES);
                            neighbour  <= 1'b1;
                            wait_count <= WAIT_WIDTH'(SKEW_WAIT);
                        end
                    end
                end

                // ------------------------------------------------------------
                // Self-test conversions
                // ------------------------------------------------------------
                OP_I_SPACING, OP_Q_SPACING, OP_I_TO_Q: begin
                    if (bit_index != 0) begin
                        conversion <= trial;
                        dac        <= trial_offset_code[6:0];
                        clamped    <= clamped | trial_offset_code[7];
                        bit_index  <= bit_index - 1'b1;
                        wait_count <= WAIT_WIDTH'(DAC_WAIT);
                    end else begin
                        saturated_readings <= saturated_readings | clamped |
                                              (cleared[5:0] == 6'd0) | (cleared[5:0] == 6'd63);
                        bit_index  <= 3'd5;
                        conversion <= 7'd32;
                        clamped    <= centre_code[7];
                        dac        <= centre_code[6:0];
                        wait_count <= WAIT_WIDTH'(SOURCE_WAIT);
                        case (operation)
                            OP_I_SPACING: begin
                                reading_i <= reading;
                                operation <= OP_Q_SPACING;
                                select    <= SOURCE_Q_SPACING;
                            end
                            OP_Q_SPACING: begin
                                reading_q <= reading;
                                operation <= OP_I_TO_Q;
                                select    <= SOURCE_I_TO_Q;
                            end
                            default: begin
                                reading_x  <= reading;
                                operation  <= OP_SOLVE;
                                select     <= SOURCE_OFF;
                                dac        <= zero_code;
                                wait_count <= '0;
                            end
                        endcase
                    end
                end

                default: ;
            endcase

        end else if (operation == OP_SOLVE) begin

            // readings settle for one cycle before the solve
            selftest_error     <= 8'(largest);
            selftest_saturated <= saturated_readings;
            selftest_valid     <= 1'b1;
            operation          <= OP_IDLE;

        end
    end

endmodule
