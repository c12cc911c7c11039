narrow-null with VDDL ramping 50 us after VDDA: VDDA current and SENSE_P's current before VDDL, then a start from reset; 10 mV in, SENSE_N at -50 mV
.include include/nn_bench.sp
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY nn_system_buffered
.param vsn=-0.05 vin=0.01 g20=0

Vdda VDDA 0 pwl(0 0 10u {vdd})
Vddl VDDL 0 pwl(0 0 60u 0 70u {vddl})
* The reference has a supply of its own, so i(Vdda) is the IP's own current.
Vref ref_supply 0 pwl(0 0 10u {vdd})
Iref ref_supply IBIAS pwl(0 0 10u 5u)
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

* the clock and the logic's inputs from VDDL, reset released 10 us after VDDL is up
xclk clk_src 0 nn_clock_burst from=70u to=240u
Vrst rst_src 0 pwl(0 0 80u 0 80.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 0
Ven en_src 0 pwl(0 0 60u 0 70u {vddl})
Vgain gain_src 0 0

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(VDDL) v(xdut.xamp.nold) i(Vdda) i(Vsp)
tran 100n 240u
meas tran idd_a avg i(Vdda) from=40u to=55u
meas tran isp_a avg i(Vsp) from=40u to=55u
meas tran nold_absent avg v(xdut.xamp.nold) from=40u to=55u
meas tran nold_present avg v(xdut.xamp.nold) from=75u to=80u
let vo = v(OUT) - v(SENSE_N)
meas tran vo_v avg vo from=200u to=240u
let idd_off = -idd_a * 1e6
let isp_off = -isp_a * 1e9
let vo_final = vo_v * 1e3
echo "idd_off_ua = $&idd_off"
echo "sense_p_off_na = $&isp_off"
echo "vo_final_mv = $&vo_final"
set wr_singlescale
set wr_vecnames
let vddl = v(VDDL)
let nold = v(xdut.xamp.nold)
let out = v(OUT)
wrdata vddl_late.dat vo vddl nold out
.endc
.end
