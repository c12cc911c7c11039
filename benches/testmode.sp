narrow-null testmode: frozen A from reset, B at 60 us, A again at 210 us, 50 mV in; settling to 0.5 mV
.include include/nn_bench.sp
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY nn_system
.param vsn=0 vin=0.05 g20=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

* TEST = 01 (frozen A), 10 (frozen B) from 60 us, 01 again from 210 us
* The clock runs only through reset and each mode change.
xclk_reset clk_src clk_b nn_clock_burst from=0 to=16u
xclk_b clk_b clk_a nn_clock_burst from=56u to=62u
xclk_a clk_a 0 nn_clock_burst from=206u to=212u
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddl})
Vtest1 test1_src 0 pwl(0 0 60u 0 60.001u {vddl} 210u {vddl} 210.001u 0)
Vtest0 test0_src 0 pwl(0 {vddl} 60u {vddl} 60.001u 0 210u 0 210.001u {vddl})
Ven en_src 0 {vddl}
Vgain gain_src 0 {g20 * vddl}

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) v(GAIN)
tran 100n 360u
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let pha = v(xdut.pha)
let gain_pin = v(GAIN)

set wr_singlescale
set wr_vecnames
wrdata testmode.dat vo vi pha gain_pin
.endc
.end
