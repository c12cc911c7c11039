narrow-null psrr: 20 mV pp at 10 kHz on VDDA, 50 mV in, chopping; input-referred rejection
.include include/nn_bench.sp
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY nn_system
.param vsn=0 vin=0.05 g20=0

* The start from reset settles frozen in A with the clock stopped, and chopping starts at 80 us.
* The step at OUT from frozen A to chopping (0.1 mV at 110 mV in) settles within 30 us, so the
* ripple starts at 100 us and is read over one period from 110 us.
Vdda VDDA 0 dc {vdd} sin({vdd} 10m 10k 100u)
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

xclk_reset clk_src clk_chop nn_clock_burst from=0 to=16u
xclk_chop clk_chop 0 nn_clock_burst from=78u to=210u
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 pwl(0 {vddl} 80u {vddl} 80.001u 0)
Ven en_src 0 {vddl}
Vgain gain_src 0 {g20 * vddl}

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) v(VDDA) v(GAIN)
tran 100n 210u
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let pha = v(xdut.pha)
let gain_pin = v(GAIN)
let vdda = v(VDDA)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vo vi pha vdda gain_pin
.endc
.end
