narrow-null vdda_late: VDDL up and reset released at 2 us, VDDA ramps to 1.5 V in 10 us from 15 us, rests there, and ramps on to its level from 85 us; power-down by EN alone from 175 to 190 us, then wake; settling to 1 % and READY after each
.include include/nn_bench.sp
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY nn_system
.param vsn=0 vin=0.05 g20=0 stop=315u

* VDDA rests at 1.5 V, below VDDA_OK's threshold at every corner, as a slow ramp would. The
* watch's VDDL_OK already rises there, so only VDDA_OK keeps the loop held and READY low.
Vdda VDDA 0 pwl(0 0 15u 0 25u 1.5 85u 1.5 95u {vdd})
Vddl VDDL 0 {vddl}
* The reference has a supply of its own, so i(Vdda) is the IP's own current.
Vref ref_supply 0 pwl(0 0 15u 0 25u 1.5 85u 1.5 95u {vdd})
Iref ref_supply IBIAS pwl(0 0 15u 0 25u 5u)
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

* The logic runs from the start, so its hold after reset, and the settle count after it, would be
* over before VDDA is up; the clock stops while EN low holds it.
xclk_run clk_src clk_wake nn_clock_burst from=0 to=180u
xclk_wake clk_wake 0 nn_clock_burst from=188u to={stop}
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 0
Ven en_src 0 pwl(0 {vddl} 175u {vddl} 175.001u 0 190u 0 190.001u {vddl})
Vgain gain_src 0 {g20 * vddl}

.tran 100n {stop}

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) v(xdut.pd) v(GAIN) v(READY) v(xdut.vdda_ok)
run
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let pha = v(xdut.pha)
let pd = v(xdut.pd)
let gain_pin = v(GAIN)
let ready = v(READY)
let vdda_ok = v(xdut.vdda_ok)
set wr_singlescale
set wr_vecnames
wrdata vdda_late.dat vo vi pha pd gain_pin ready vdda_ok
.endc
.end
