narrow-null startup: supplies ramp in 10 us, reset released at 20 us; power-down from 90 to 105 us with reset from 95 to 105.5 us, then wake; settling to 1 %, power-down current and OUT
.include include/nn_bench.sp
.param vsn=0 vin=0.05 g20=0

Vdda VDDA 0 pwl(0 0 10u {vdd})
Vddl VDDL 0 pwl(0 0 10u {vddl})
* The reference has a supply of its own, so i(Vdda) is the IP's own current.
Vref ref_supply 0 pwl(0 0 10u {vdd})
Iref ref_supply IBIAS pwl(0 0 10u 5u)
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

* The clock stops while power-down holds the logic. Stopped through the supply ramp and reset as
* well, the run stopped with "timestep too small" at SENSE_P just after the ramp.
xclk_run clk_src clk_wake nn_clock_burst from=0 to=92u
xclk_wake clk_wake 0 nn_clock_burst from=103u to=230u
* Reset is asserted again in power-down and released 0.5 us after EN rises, which gives the wake
* the hold that a reset gives.
Vrst rst_src 0 pwl(0 0 20u 0 20.001u {vddl} 95u {vddl} 95.001u 0 105.5u 0 105.501u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 0
Ven en_src 0 pwl(0 {vddl} 90u {vddl} 90.001u 0 105u 0 105.001u {vddl})
Vgain gain_src 0 {g20 * vddl}

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) v(xdut.pd) i(Vdda) v(GAIN)
tran 100n 230u
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let out = v(OUT)
let pha = v(xdut.pha)
let pd = v(xdut.pd)
let idd = -i(Vdda)
let gain_pin = v(GAIN)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vo vi out pha pd idd gain_pin
.endc
.end
