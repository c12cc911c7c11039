narrow-null with VDDL absent: VDDA ramps from 0 V in 10 us, then again in 1 ms, while VDDL and the logic's outputs stay at 0 V; VDDA current, OUT, the sense pins' currents and the switches' gate drive through each ramp and for 40 us after it
.include ../spice/narrow_null.sp
.param vsn=0 vin=0.05 ramp=10u

Vdda VDDA 0 pwl(0 0 {ramp} {vdd})
Vddl VDDL 0 0
* The reference has a supply of its own, so i(Vdda) is the IP's own current. It starts once its
* supply passes 1.5 V, as a bandgap would.
Vref ref_supply 0 pwl(0 0 {ramp} {vdd})
Iref ref_supply IBIAS pwl(0 0 {ramp * 1.5 / vdd} 0 {ramp} 5u)

* shunt taps through 2 Ohm Kelvin lines
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}
Rsp sp_src SENSE_P 2
Rsn sn_src SENSE_N 2

* An unpowered nn_clock leaves its outputs (PHA, PHB, PHC, PD, HOLD_N, G10, G20) at 0 V.
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT 0 0 0 0 0 0 0 vdda_ok vddl_ok narrow_null
Cadc OUT 0 5p

* Gear integration at reltol 1e-4, and the slow ramp's step bound to 1 us: with trapezoidal steps
* of 5 us, a watch that flipped late stopped the run with "timestep too small" at IBIAS.
.options method=gear reltol=1e-4 abstol=1e-13 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUT) v(VDDA) v(VDDL) v(SENSE_P) v(xdut.nold) v(xdut.b) v(xdut.tap10) v(xdut.tap20) i(Vdda) i(Vsp) i(Vsn)

* Both ramps run in one deck: the charge that the pins' capacitance takes is the same on both,
* so what differs between them is current that flows for as long as VDDA sits at a level.
* The fast ramp's step is bound to a two-hundredth of it, the slow ramp's to a microsecond.
tran 50n 50u 0 50n
let out = v(OUT)
let vdda = v(VDDA)
let vddl = v(VDDL)
let nold = v(xdut.nold)
let sense_p = v(SENSE_P)
let gate_b = v(xdut.b)
let gate_tap10 = v(xdut.tap10)
let gate_tap20 = v(xdut.tap20)
let idd = -i(Vdda)
let isp = -i(Vsp)
let isn = -i(Vsn)
wrdata no_vddl_fast.dat out vdda vddl nold sense_p gate_b gate_tap10 gate_tap20 idd isp isn

alterparam ramp=1m
reset
tran 1u 1.04m 0 1u
let out = v(OUT)
let vdda = v(VDDA)
let vddl = v(VDDL)
let nold = v(xdut.nold)
let sense_p = v(SENSE_P)
let gate_b = v(xdut.b)
let gate_tap10 = v(xdut.tap10)
let gate_tap20 = v(xdut.tap20)
let idd = -i(Vdda)
let isp = -i(Vsp)
let isn = -i(Vsn)
wrdata no_vddl_slow.dat out vdda vddl nold sense_p gate_b gate_tap10 gate_tap20 idd isp isn
.endc
.end
