narrow-null model: C_I, nn_integrator at its bias
.include header.spice
.include cells.spice
.include params.sp

VI vi 0 dc {vi_start} ac 1
xint vi 0 nn_integrator

.control
set num_threads=1
ac lin 1 100k 100k
let c_pf = imag(-i(VI)) / (2 * pi * 100e3) * 1e12
echo "c_i_pf = $&c_pf"
.endc
.end
