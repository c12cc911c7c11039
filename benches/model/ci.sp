narrow-null model: C_I, nn_integrator at its bias, whole and with its half let go
.include header.spice
.include cells.spice
.include params.sp

VI vi 0 dc {vi_start} ac 1
VHALF half_on 0 {vdd}
xint vi 0 half_on nn_integrator

.control
set num_threads=1
ac lin 1 100k 100k
let c_pf = imag(-i(VI)) / (2 * pi * 100e3) * 1e12
echo "c_i_pf = $&c_pf"

alter VHALF dc=0
ac lin 1 100k 100k
let c_pf = imag(-i(VI)) / (2 * pi * 100e3) * 1e12
echo "c_i_20_pf = $&c_pf"
.endc
.end
