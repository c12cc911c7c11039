nn_bias testbench
Vdd VDDA 0 {vdd}
Iref VDDA IBIAS 5u
Vcore IPCORE 0 {vdd-0.9}
Vfilt IPFILT 0 {vdd-0.9}
Vgood IPGOOD 0 {vdd-2.4}
X1 VDDA 0 IBIAS IPCORE IPFILT IPGOOD 0 VDDA nn_bias

.control
set num_threads=1

* sink currents at the nominal pin voltage
op
let vdda = v(vdda)
let ipcore_ua = -i(vcore)*1e6
let ipfilt_ua = -i(vfilt)*1e6
let ipgood_ua = -i(vgood)*1e6
let vibias_v = v(ibias)
let idd_ua = -i(vdd)*1e6
echo "ipcore_ua = $&ipcore_ua"
echo "ipfilt_ua = $&ipfilt_ua"
echo "ipgood_ua = $&ipgood_ua"
echo "vibias_v = $&vibias_v"
echo "idd_ua = $&idd_ua"

* regulation from 1.0 V to VDDA - 0.6 V
* Sweep points are kept in shell variables, because the op plot's vectors are gone once dc runs.
let vhigh = vdda - 0.6
let vnom = vdda - 0.9
set vtop = "$&vdda"
set vhigh = "$&vhigh"
set vnom = "$&vnom"
dc Vcore 0.5 $vtop 0.01
let icore = -i(vcore)
meas dc ilow find icore at=1.0
meas dc ihigh find icore at=$vhigh
meas dc inom find icore at=$vnom
meas dc imin min icore from=1.0 to=$vtop
meas dc imax max icore from=1.0 to=$vtop
let ipcore_reg_pct = 100*(ihigh - ilow)/inom
let ipcore_span_pct = 100*(imax - imin)/inom
let rout_mohm = ($vhigh - 1.0)/(ihigh - ilow)*1e-6
echo "ipcore_reg_pct = $&ipcore_reg_pct"
echo "ipcore_span_pct = $&ipcore_span_pct"
echo "ipcore_rout_mohm = $&rout_mohm"
.endc
.end
