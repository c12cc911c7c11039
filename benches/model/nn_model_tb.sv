// Runs nn_model with nn_clock as the chop testbench runs the transistors, and writes OUT - SENSE_N
`timescale 1ns / 1ps

module nn_model_tb;

    parameter real GM = 108e-6;
    parameter real ROUT = 5.5e9;
    parameter real VI0 = 1.17;
    parameter real VOS_RAW = 0.0;
    parameter real VOS_RES = 0.0;
    parameter real C_I = 80e-12;
    parameter real C_I_20 = 40e-12;
    parameter real F0 = 80e3;
    parameter real Q = 0.7;
    parameter real T_FT = 0.0;
    parameter real F_FT = 10e6;
    parameter real VSHIFT = 0.67;
    parameter real RATIO = 10.0;
    parameter real RATIO_20 = 20.0;
    parameter real TAU_DIV = 12e-9;
    parameter real V_START = 0.965;
    parameter real R_HOLD = 26e3;
    parameter real Q_VI_AB = 0.0;
    parameter real Q_VI_BA = 0.0;
    parameter real Q_OUT_A_ON = 0.0;
    parameter real Q_OUT_A_OFF = 0.0;
    parameter real Q_OUT_B_ON = 0.0;
    parameter real Q_OUT_B_OFF = 0.0;
    parameter real DELAY_Q_ON = 3e-9;
    parameter real RISE_Q_ON = 1.5e-9;
    parameter real TAU_Q_ON = 5e-9;
    parameter real DELAY_Q_OFF = 3e-9;
    parameter real RISE_Q_OFF = 1.5e-9;
    parameter real TAU_Q_OFF = 4e-9;
    parameter real Z_A0 = 1e16;
    parameter real Z_A1 = 1e8;
    parameter real Z_B0 = 0.0;
    parameter real Z_B1 = 2e11;
    parameter real VSENSE_P = 0.05;
    parameter real VSENSE_N = 0.0;
    parameter real RESET_NS = 2000.0;
    parameter real FROZEN_NS = 40000.0;
    parameter bit  GAIN = 1'b0;
    parameter real START_NS = 90000.0;
    parameter real STOP_NS = 110000.0;
    parameter real SAMPLE_NS = 1.0;
    parameter real STEP = 1.0;
    parameter string FILE = "model.dat";

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [1:0] test = 2'b01;
    logic pha, phb, phc, pd, hold_n, g10, g20, ready;
    real sense_p = VSENSE_P;
    real sense_n = VSENSE_N;
    real out, vi;
    integer file;

    nn_clock clock (.CLK(clk), .RST_N(rst_n), .TEST(test), .EN(1'b1), .GAIN(GAIN), .VDDA_OK(1'b1), .VDDL_OK(1'b1),
                    .PHA(pha), .PHB(phb), .PHC(phc), .PD(pd), .HOLD_N(hold_n), .G10(g10), .G20(g20), .READY(ready));

    nn_model #(
        .GM(GM), .ROUT(ROUT), .VI0(VI0), .VOS_RAW(VOS_RAW), .VOS_RES(VOS_RES), .C_I(C_I), .C_I_20(C_I_20),
        .F0(F0), .Q(Q), .T_FT(T_FT), .F_FT(F_FT), .VSHIFT(VSHIFT), .RATIO(RATIO), .RATIO_20(RATIO_20),
        .TAU_DIV(TAU_DIV), .V_START(V_START), .R_HOLD(R_HOLD),
        .Q_VI_AB(Q_VI_AB), .Q_VI_BA(Q_VI_BA), .Q_OUT_A_ON(Q_OUT_A_ON), .Q_OUT_A_OFF(Q_OUT_A_OFF),
        .Q_OUT_B_ON(Q_OUT_B_ON), .Q_OUT_B_OFF(Q_OUT_B_OFF),
        .DELAY_Q_ON(DELAY_Q_ON), .RISE_Q_ON(RISE_Q_ON), .TAU_Q_ON(TAU_Q_ON),
        .DELAY_Q_OFF(DELAY_Q_OFF), .RISE_Q_OFF(RISE_Q_OFF), .TAU_Q_OFF(TAU_Q_OFF), .Z_A0(Z_A0), .Z_A1(Z_A1), .Z_B0(Z_B0), .Z_B1(Z_B1), .STEP(STEP)
    ) model (
        .sense_p(sense_p), .sense_n(sense_n), .pha(pha), .phb(phb), .phc(phc), .pd(pd), .hold_n(hold_n),
        .g10(g10), .g20(g20), .out(out), .vi(vi)
    );

    // as the testbenches' clock source, whose 5 ns edges cross the logic's 0.55 V threshold at
    // 22.29 ns and 85.21 ns into each period at VDDL 1.2 V
    initial begin
        #22.29;
        forever begin
            clk = 1'b1;
            #62.92 clk = 1'b0;
            #62.08;
        end
    end

    initial begin
        file = $fopen(FILE, "w");
        if (file == 0) $fatal(1, "can't open %s", FILE);
        $fdisplay(file, "time vo vi pha");
        #(RESET_NS) rst_n = 1'b1;
        #(FROZEN_NS - RESET_NS) test = 2'b00;
        #(START_NS - FROZEN_NS);
        while ($realtime < STOP_NS) begin
            $fdisplay(file, "%.10e %.9e %.9e %0d", $realtime * 1e-9, out - sense_n, vi, pha);
            #(SAMPLE_NS);
        end
        $fclose(file);
        $display("model run done");
        $finish;
    end

endmodule
