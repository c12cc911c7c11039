narrow-null model: nn_gain, lag of FB behind OUT with FB's wiring load, tap for gain 10
.include header.spice
.include cells.spice

VOUT OUT 0 dc 0.5 ac 1
VSN SENSE_N 0 0
VSP SENSE_P 0 0.05
VG10 G10 0 {vdd}
XG OUT FB SENSE_P SENSE_N 0 G10 0 0 nn_gain
CFB FB 0 20f

.options reltol=1e-4

.control
set num_threads=1
ac lin 1 1meg 1meg
let lag_ns = -cph(v(fb)) / (2 * pi * 1e6) * 1e9
echo "lag_ns = $&lag_ns"
.endc
.end
