narrow-null sag: chopping at 50 mV in from 2 us, then VDDL falls from its level to 0 V between 20 and 120 us; current out of SENSE_P, the input chopper's gate drives, VDDL_OK and the watch's force
.include include/nn_bench.sp
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY nn_system_buffered
.param vsn=0 vin=0.05 g20=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 pwl(0 {vddl} 20u {vddl} 120u 0)
* The reference has a supply of its own, so i(Vdda) is the IP's own current.
Vref ref_supply 0 {vdd}
Iref ref_supply IBIAS 5u
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

* The bench's clock and pins keep their level: the logic stands for one that still runs, while
* its kit buffers take every line down with VDDL.
xclk clk_src 0 nn_clock_burst from=0 to=130u
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 0
Ven en_src 0 {vddl}
Vgain gain_src 0 {g20 * vddl}
.tran 100n 130u

.control
set num_threads=1
save v(SENSE_P) v(VDDL) i(Vsp) i(Vdda) v(xdut.xamp.a) v(xdut.xamp.ab) v(xdut.xamp.b) v(xdut.xamp.bb)
save v(xdut.vddl_ok) v(xdut.xamp.nold) v(xdut.pha)
run
let sense_p = v(SENSE_P)
let vddl = v(VDDL)
let isp = -i(Vsp)
let idd = -i(Vdda)
let gate_a = v(xdut.xamp.a)
let gate_ab = v(xdut.xamp.ab)
let gate_b = v(xdut.xamp.b)
let gate_bb = v(xdut.xamp.bb)
let vddl_ok = v(xdut.vddl_ok)
let nold = v(xdut.xamp.nold)
let pha = v(xdut.pha)
set wr_singlescale
set wr_vecnames
wrdata sag.dat sense_p vddl isp idd gate_a gate_ab gate_b gate_bb vddl_ok nold pha
.endc
.end
