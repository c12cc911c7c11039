narrow-null with VDDL absent: VDDA ramps in 10 us while VDDL and the logic's outputs stay at 0 V; VDDA current, OUT and the sense pins' currents over 40 to 50 us
.include ../spice/narrow_null.sp
.param vsn=0 vin=0.05

Vdda VDDA 0 pwl(0 0 10u {vdd})
Vddl VDDL 0 0
* The reference has a supply of its own, so i(Vdda) is the IP's own current.
Vref ref_supply 0 pwl(0 0 10u {vdd})
Iref ref_supply IBIAS pwl(0 0 10u 5u)

* shunt taps through 2 Ohm Kelvin lines
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}
Rsp sp_src SENSE_P 2
Rsn sn_src SENSE_N 2

* An unpowered nn_clock leaves its outputs (PHA, PHB, PHC, PD, HOLD_N, G10, G20) at 0 V.
xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT 0 0 0 0 0 0 0 narrow_null
Cadc OUT 0 5p

.options method=trap reltol=1e-3 abstol=1e-13 rshunt=1e12

.control
set num_threads=1
save v(OUT) v(VDDL) v(xdut.nol) i(Vdda) i(Vsp) i(Vsn)
tran 100n 50u
let out = v(OUT)
let vddl = v(VDDL)
let nol = v(xdut.nol)
let idd = -i(Vdda)
let isp = -i(Vsp)
let isn = -i(Vsn)
set wr_singlescale
set wr_vecnames
wrdata no_vddl.dat out vddl nol idd isp isn
.endc
.end
