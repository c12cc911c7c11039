narrow-null powerdown: chopping from 16 us, EN low from 30 us; VDDA current, OUT, the sense pins' currents and IBIAS over the last 5 us of power-down
.include include/nn_bench.sp
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY nn_system
.param vsn=0 vin=0.05 g20=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
* The reference has a supply of its own, so i(Vdda) is the IP's own current.
Vref ref_supply 0 {vdd}
Iref ref_supply IBIAS 5u
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

* The clock stops once the logic has taken EN in and walked its lines to power-down.
xclk clk_src 0 nn_clock_burst from=0 to=34u
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 0
Ven en_src 0 pwl(0 {vddl} 30u {vddl} 30.001u 0)
Vgain gain_src 0 {g20 * vddl}

.control
set num_threads=1
save v(OUT) v(xdut.pha) v(xdut.pd) i(Vdda) i(Vsp) i(Vsn) v(IBIAS)
tran 100n 54u
let out = v(OUT)
let pha = v(xdut.pha)
let pd = v(xdut.pd)
let idd = -i(Vdda)
let isp = -i(Vsp)
let isn = -i(Vsn)
let ibias = v(IBIAS)
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat out pha pd idd isp isn ibias
.endc
.end
