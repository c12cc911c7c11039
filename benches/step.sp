narrow-null step: frozen A from reset, chopping from 60 us, 50 to 60 mV (half at gain 20) at 110 us and back at 210 us; settling of the chop-period mean to 1 %
.include include/nn_bench.sp
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY nn_system
.param vsn=0 g20=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src sn_src pwl(0 {0.05 / (1 + g20)} 110u {0.05 / (1 + g20)} 110.1u {0.06 / (1 + g20)} 210u {0.06 / (1 + g20)}
+ 210.1u {0.05 / (1 + g20)})
Vsn sn_src 0 {vsn}

* The start from reset settles frozen in A with the clock stopped.
xclk_reset clk_src clk_chop nn_clock_burst from=0 to=16u
xclk_chop clk_chop 0 nn_clock_burst from=58u to=310u
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 pwl(0 {vddl} 60u {vddl} 60.001u 0)
Ven en_src 0 {vddl}
Vgain gain_src 0 {g20 * vddl}

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) v(GAIN)
tran 100n 310u
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let pha = v(xdut.pha)
let gain_pin = v(GAIN)

set wr_singlescale
set wr_vecnames
wrdata step.dat vo vi pha gain_pin
.endc
.end
