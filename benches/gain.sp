narrow-null gain: input at 10, 35, 60, 85 and 110 mV (half at gain 20), each settled frozen in A and read chopping; incremental gain error
.include include/nn_bench.sp
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY nn_system
.param vsn=0 g20=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src sn_src pwl(0 {0.01 / (1 + g20)} 141u {0.01 / (1 + g20)} 141.1u {0.035 / (1 + g20)} 281u {0.035 / (1 + g20)} 281.1u {0.06 / (1 + g20)}
+ 421u {0.06 / (1 + g20)} 421.1u {0.085 / (1 + g20)} 561u {0.085 / (1 + g20)} 561.1u {0.11 / (1 + g20)})
Vsn sn_src 0 {vsn}

* Each level settles for 100 us frozen in A with the clock stopped, then chops for 40 us, and the
* figure is read over the last 25 us. The input moves 1 us after the phase is frozen again.
xclk_reset clk_src clk_1 nn_clock_burst from=0 to=16u
xclk_level1 clk_1 clk_2 nn_clock_burst from=98u to=142u
xclk_level2 clk_2 clk_3 nn_clock_burst from=238u to=282u
xclk_level3 clk_3 clk_4 nn_clock_burst from=378u to=422u
xclk_level4 clk_4 clk_5 nn_clock_burst from=518u to=562u
xclk_level5 clk_5 0 nn_clock_burst from=658u to=700u
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 pwl(0 {vddl} 100u {vddl} 100.001u 0 140u 0 140.001u {vddl} 240u {vddl} 240.001u 0
+ 280u 0 280.001u {vddl} 380u {vddl} 380.001u 0 420u 0 420.001u {vddl} 520u {vddl} 520.001u 0 560u 0
+ 560.001u {vddl} 660u {vddl} 660.001u 0)
Ven en_src 0 {vddl}
Vgain gain_src 0 {g20 * vddl}

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) v(GAIN)
tran 100n 700u
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let pha = v(xdut.pha)
let gain_pin = v(GAIN)

set wr_singlescale
set wr_vecnames
wrdata gain.dat vo vi pha gain_pin
.endc
.end
