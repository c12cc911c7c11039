// nn_clock for ngspice's d_cosim through Verilator, whose shim takes one input and one output vector
`timescale 1ns / 1ps
module nn_clock_cosim (
    input  [7:0] in,
    output [7:0] out
);
    nn_clock clock (.CLK(in[7]), .RST_N(in[6]), .TEST(in[5:4]), .EN(in[3]), .GAIN(in[2]), .VDDA_OK(in[1]),
                    .VDDL_OK(in[0]), .PHA(out[7]), .PHB(out[6]), .PHC(out[5]), .PD(out[4]), .HOLD_N(out[3]),
                    .G10(out[2]), .G20(out[1]), .READY(out[0]));
endmodule
