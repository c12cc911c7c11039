nn_integrator bench: C_I at gain 10 and at gain 20, from the AC current into VI
* Each copy holds VI at 1 V with 1 V of AC and reads C = Im(I) / (2 pi f) at 10 kHz. There the
* switch's few hundred ohms in series with 40 pF change the reading by under 1e-7.

VDD vdda 0 {vdd}
VI10 vi10 0 dc 1 ac 1
VI20 vi20 0 dc 1 ac 1

* gain 10: G20 low and G20B high, so the switch joins the half to VI
XGAIN10 vdda 0 vi10 0 vdda nn_integrator
* gain 20: the switch is off
XGAIN20 vdda 0 vi20 vdda 0 nn_integrator

* The half at gain 20 hangs on two off switches, and the operating point needs 1 TOhm on every
* node to converge. It adds only to the real part of the current.
.options rshunt=1e12

.control
set num_threads=1
ac lin 1 1e4 1e4
let c10 = -imag(i(vi10)) / (2 * pi * 1e4) * 1e12
let c20 = -imag(i(vi20)) / (2 * pi * 1e4) * 1e12
let ratio = c10 / c20
echo "c_gain10_pf = $&c10"
echo "c_gain20_pf = $&c20"
echo "c_ratio = $&ratio"
.endc
.end
