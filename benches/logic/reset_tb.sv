// ----------------------------------------------------------------------------
// reset_tb.sv   unknown output bits of gazquad_ctrl around reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

    logic       ref_clk     = 1'b0;
    logic       rst_n;
    logic       fb          = 1'b0;
    logic       early       = 1'b0;
    logic       late        = 1'b0;
    logic       compare_out = 1'b0;
    logic       psel        = 1'b0;
    logic       penable     = 1'b0;
    logic       pwrite      = 1'b0;
    logic [3:0] paddr       = 4'd0;
    logic [7:0] pwdata      = 8'd0;
    logic [7:0] prdata;
    logic       bias_enable, loop_enable, preset, compare_clock, locked, ref_lost;
    logic [1:0] ratio;
    logic [3:0] band;
    logic [4:0] duty, skew;
    logic [3:0] select;
    logic [6:0] dac;

    gazquad_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Unknown bits, every read address
    // ------------------------------------------------------------------------
    localparam int WIDTH = 41;

    logic [WIDTH-1:0] unknown = '0;
    bit               clocks  = 1'b0;

    task automatic survey(input string label);
        logic [WIDTH-1:0] outputs;
        int               count;
        count = 0;
        for (int address = 0; address < 16; address++) begin
            paddr = 4'(address);
            #1;
            outputs = {prdata, bias_enable, loop_enable, preset, ratio, band, duty, skew,
                       select, dac, compare_clock, locked, ref_lost};
            for (int k = 0; k < WIDTH; k++) begin
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                    unknown[k] = 1'b1;
                    count++;
                end
            end
        end
        paddr = 4'd0;
        $display("%s: %0d unknown output bits over 16 read addresses", label, count);
    endtask

    // ------------------------------------------------------------------------
    // Clocks: 50 MHz reference, 47 MHz feedback
    // ------------------------------------------------------------------------
    always #10     if (clocks) ref_clk = ~ref_clk;
    always #10.638 if (clocks) fb      = ~fb;

    // rst_n leaves X at 1 ns, since an initial value raises no edge for the
    // asynchronous resets
    initial begin
        #1 rst_n = 1'b0;
        #4 survey("reset, no clock edge yet");

        clocks = 1'b1;
        #1000 survey("reset, 1 us of clocks");

        rst_n = 1'b1;
        #400 survey("200 ns after reset");

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
