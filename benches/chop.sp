narrow-null chop: 50 mV in, chopping from the clock logic; output error, offset, ripple, supply current, chopper overlap
.include include/nn_bench.sp
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY nn_system
.param vsn=0 vin=0.05 g20=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

* frozen in phase A until 42 us, and the divider ratio taken over its last 10 us
* Gain 20 doubles the step at OUT when chopping starts, so its run is 20 us longer.
xclk_reset clk_src clk_chop nn_clock_burst from=0 to=16u
xclk_chop clk_chop 0 nn_clock_burst from=40u to=132u
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 pwl(0 {vddl} 42u {vddl} 42.001u 0)
Ven en_src 0 {vddl}
Vgain gain_src 0 {g20 * vddl}
.tran 100n {112u + 20u * g20}

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.xamp.fb) i(Vdda) v(xdut.pha) v(GAIN)
save v(xdut.xamp.c) v(xdut.xamp.cb) v(xdut.xamp.xcore.f1) v(xdut.xamp.xcore.p1)
run
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let vfb = v(xdut.xamp.fb) - v(SENSE_N)
let idd = -i(Vdda)
let pha = v(xdut.pha)
let gate_c = v(xdut.xamp.c)
let gate_cb = v(xdut.xamp.cb)
let fold1 = v(xdut.xamp.xcore.f1)
let source1 = v(xdut.xamp.xcore.p1)
let gain_pin = v(GAIN)
set wr_singlescale
set wr_vecnames
wrdata chop.dat vo vi vfb idd pha gate_c gate_cb fold1 source1 gain_pin
.endc
.end
