nn_vdda_good testbench: VDDA swept from 0 V to the corner's supply, VDDL at its level, the 1 uA sink; where VDDA_OK is high
* An ideal sink stands in for nn_bias's. Below the stack's two drops it pulls IP under VSS until a
* junction carries the 1 uA, where nn_bias's sink would leave IP near VSS; VDDA_OK is low either way.
Vdd VDDA 0 0
Vddl VDDL 0 {vddl}
Igood IP 0 1u
Voff OFF 0 0
X1 VDDA VDDL 0 IP OFF VDDA_OK nn_vdda_good
.dc Vdd 0 {vdd} 5m

.control
set num_threads=1
run
* high where VDDA_OK is above half of VDDL
let half = v(vddl)[0] / 2
let high = v(vdda_ok) gt half
let swept = length(high)
let top = v(vdda)[swept - 1]
* the lowest VDDA with VDDA_OK high, and the highest with it low; the loop is held below the first
* and released from the second up to the supply. Where VDDA_OK never rises the first reads 99 V, and
* where it is low at the supply the second does.
let ok_from_v = vecmin(v(vdda) * high + 99 * (1 - high))
let ok_above_v = vecmax(v(vdda) * (1 - high))
if high[swept - 1] < 0.5
  let ok_above_v = 99
end
* the stack's node at the supply, an analog figure that mismatch moves
let ip_v = v(ip)[swept - 1]
echo "swept = $&swept"
echo "top_v = $&top"
echo "ip_v = $&ip_v"
echo "ok_from_v = $&ok_from_v"
echo "ok_above_v = $&ok_above_v"
.endc
.end
