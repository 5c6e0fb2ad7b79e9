// ----------------------------------------------------------------------------
// gazquad_trim_cosim_tb.sv   event lines of the co-simulation wrapper
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module gazquad_trim_cosim_tb;

    // I and Q spacing readings fixed, I-to-Q 0.8 deg at skew 16, deg
    localparam real I_READING  = 1.5;
    localparam real Q_READING  = -0.5;
    localparam real X_READING  = 0.8;
    localparam real SKEW_STEP  = 1.22;
    localparam real OFFSET     = 2.6;     // shared path, DAC codes

    logic        fb = 1'b0;
    logic        compare_out = 1'b0;
    logic [22:0] drive;
    logic [3:0]  select;
    logic [6:0]  dac;
    logic [4:0]  duty, skew;
    logic        compare_clock, finished;

    gazquad_trim_cosim cosim (.sense({fb, compare_out}), .drive);

    assign {select, dac, compare_clock, duty, skew, finished} = drive;

    always #10 fb = ~fb;

    function automatic real reading();
        real x;
        x = X_READING + SKEW_STEP * (real'(skew) - 16.0);
        case (select)
            4'd2:    reading = 1.8 * (real'(duty) - 16.0);
            4'd3:    reading =  I_READING;
            4'd4:    reading =  Q_READING;
            4'd5:    reading =  x;
            4'd11:   reading = -I_READING;
            4'd12:   reading = -Q_READING;
            4'd13:   reading = -x;
            default: reading = 0.0;
        endcase
    endfunction

    always @(posedge compare_clock)
        compare_out <= #2 (4.0 * reading() + OFFSET + real'(dac) - 64.0 > 0.0);

    initial begin
        fork
            wait (finished);
            #20000;
        join_any
        #40 $finish;
    end

endmodule
