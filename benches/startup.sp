narrow-null startup: supplies ramp in 10 us, reset released at 20 us; power-down from 105 to 120 us with reset from 110 to 120.5 us, then wake; settling to 1 %, READY, power-down current and OUT
.include include/nn_bench.sp
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY nn_system
.param vsn=0 vin=0.05 g20=0 stop=245u

Vdda VDDA 0 pwl(0 0 10u {vdd})
Vddl VDDL 0 pwl(0 0 10u {vddl})
* The reference has a supply of its own, so i(Vdda) is the IP's own current.
Vref ref_supply 0 pwl(0 0 10u {vdd})
Iref ref_supply IBIAS pwl(0 0 10u 5u)
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

* The clock stops while power-down holds the logic. Stopped through the supply ramp and reset as
* well, the run stopped with "timestep too small" at SENSE_P just after the ramp.
xclk_run clk_src clk_wake nn_clock_burst from=0 to=110u
xclk_wake clk_wake 0 nn_clock_burst from=118u to={stop}
* Reset is asserted again in power-down and released 0.5 us after EN rises, which gives the wake
* the hold that a reset gives.
Vrst rst_src 0 pwl(0 0 20u 0 20.001u {vddl} 110u {vddl} 110.001u 0 120.5u 0 120.501u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 0
Ven en_src 0 pwl(0 {vddl} 105u {vddl} 105.001u 0 120u 0 120.001u {vddl})
Vgain gain_src 0 {g20 * vddl}

.tran 100n {stop}

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) v(xdut.pd) i(Vdda) v(GAIN) v(READY)
run
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let out = v(OUT)
let pha = v(xdut.pha)
let pd = v(xdut.pd)
let idd = -i(Vdda)
let gain_pin = v(GAIN)
let ready = v(READY)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vo vi out pha pd idd gain_pin ready
.endc
.end
