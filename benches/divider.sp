narrow-null nn_gain: divider ratio at each tap, read at FB with the other switches off
* ratio_error is printed twice, for gain 10 and for gain 20, as |ratio / gain - 1| in percent.
VOUT OUT 0 {vdd}
VSN SENSE_N 0 0
VSP SENSE_P 0 0
VON ON 0 {vdd}

XG10 OUT FB10 SENSE_P SENSE_N 0 ON 0 0 nn_gain
XG20 OUT FB20 SENSE_P SENSE_N 0 0 ON 0 nn_gain

.control
set num_threads=1
op
let error10 = 100 * abs(v(OUT) / v(FB10) / 10 - 1)
let error20 = 100 * abs(v(OUT) / v(FB20) / 20 - 1)
echo "ratio_error = $&error10"
echo "ratio_error = $&error20"
.endc
.end
