narrow-null model: C_I, nn_integrator at its bias, whole and with its half let go
.include header.spice
.include cells.spice
.include params.sp
.param g20=0

VDD vdda 0 {vdd}
VI vi 0 dc {vi_start} ac 1
VG20 g20 0 {vdd * g20}
VG20B g20b 0 {vdd * (1 - g20)}
xint vdda 0 vi g20 g20b nn_integrator

.control
set num_threads=1
ac lin 1 100k 100k
let c_pf = imag(-i(VI)) / (2 * pi * 100e3) * 1e12
echo "c_i_pf = $&c_pf"

alterparam g20=1
reset
ac lin 1 100k 100k
let c_pf = imag(-i(VI)) / (2 * pi * 100e3) * 1e12
echo "c_i_20_pf = $&c_pf"
.endc
.end
