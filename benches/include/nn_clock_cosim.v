// nn_clock for ngspice's d_cosim through Verilator, whose shim takes one input and one output vector
`timescale 1ns / 1ps
module nn_clock_cosim (
    input  [5:0] in,
    output [6:0] out
);
    nn_clock clock (.CLK(in[5]), .RST_N(in[4]), .TEST(in[3:2]), .EN(in[1]), .GAIN(in[0]),
                    .PHA(out[6]), .PHB(out[5]), .PHC(out[4]), .PD(out[3]), .HOLD_N(out[2]), .G10(out[1]),
                    .G20(out[0]));
endmodule
