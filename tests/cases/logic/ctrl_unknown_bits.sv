// ----------------------------------------------------------------------------
// ctrl_unknown_bits.sv   gazquad_ctrl ports with three unknown output bits
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module gazquad_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       early,
    input  logic       late,
    input  logic       compare_out,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       bias_enable,
    output logic       loop_enable,
    output logic       preset,
    output logic [1:0] ratio,
    output logic [3:0] band,
    output logic [4:0] duty,
    output logic [4:0] skew,
    output logic [3:0] select,
    output logic [6:0] dac,
    output logic       compare_clock,
    output logic       locked,
    output logic       ref_lost
);

    // band[2] unknown, ref_lost floating, prdata[5] unknown at address 3 only
    assign prdata        = (paddr == 4'd3) ? 8'b00x0_0000 : 8'd0;
    assign bias_enable   = 1'b0;
    assign loop_enable   = 1'b0;
    assign preset        = 1'b1;
    assign ratio         = 2'd2;
    assign band          = 4'b1x00;
    assign duty          = 5'd16;
    assign skew          = 5'd16;
    assign select        = 4'd0;
    assign dac           = 7'd0;
    assign compare_clock = 1'b0;
    assign locked        = 1'b0;
    assign ref_lost      = 1'bz;

endmodule
