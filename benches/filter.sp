nn_filter block testbench

* filter in its own loop
* IPB comes from nn_bias, whose sink has a finite output resistance that the supply rejection
* must see. The bias has its own quiet supply, and a resistor stands in for the core's diode.
VDDA VDDA 0 dc {vdd} ac 0
VDDR VDDR 0 dc {vdd}
VI VI 0 dc 0.95 ac 1
VSN SENSE_N 0 dc 0
IREF VDDR IBIAS 5u
XBIAS VDDR 0 IBIAS IPCORE IPB VDDR 0 VDDR nn_bias
RCORE VDDR IPCORE 200k
ILOAD OUT 0 0
X1 VDDA 0 VI OUT OUT IPB 0 0 VDDA nn_filter
CADC OUT 0 5p
XGAIN OUT FB SENSE_N SENSE_N 0 VDDA 0 0 nn_gain

* copy with the amplifier loop broken at OUTS
* The inductor closes the loop at DC and the 1 F cap drives OUTS with VINJ at AC, so the loop
* gain is -v(OUTB)/v(OUTSB) with the C1 path and the load left in place. With OUTS held, the
* C1 path is positive feedback with gain above one in the kHz range, so this loop gain has
* right-half-plane poles there and its phase climbs before it falls. Read the margin only at
* the crossover, where that path is 30 dB down.
VDDB VDDB 0 dc {vdd}
VIB VIB 0 dc 0.95
VSNB SENSE_NB 0 dc 0
IPBB IPBB 0 5u
X2 VDDB 0 VIB OUTB OUTSB IPBB 0 0 VDDB nn_filter
LBREAK OUTB OUTSB 1G
CBREAK OUTSB INJ 1
VINJ INJ 0 dc 0 ac 1
CADCB OUTB 0 5p
XGAINB OUTB FBB SENSE_NB SENSE_NB 0 VDDB 0 0 nn_gain

.control
set num_threads=1

* operating point and supply current
op
let vshift = v(vi) - v(out)
let idd = -i(vdda) * 1e6
echo "vshift_v = $&vshift"
echo "idd_ua = $&idd"
let vi_low = 0.05 + vshift
let vi_mid = 0.6 + vshift
let vi_high = 1.2 + vshift
set vi_low = $&vi_low
set vi_mid = $&vi_mid
set vi_high = $&vi_high
set vshift = $&vshift

* output against VI, OUT 50 mV to 1.2 V (full scale frozen, with raw offset)
set follow_error = 0
foreach level $vi_low $vi_mid $vi_high
  alter vi dc = $level
  op
  let shift = v(vi) - v(out)
  let error = abs(shift - $vshift) * 1000
  echo "vi $level V: out $&v(out) V, shift $&shift V"
  if error > $follow_error
    set follow_error = $&error
  end
end
echo "follow_error_mv = $follow_error"
let tail_room_v = v(vdda) - v(x1.tail)
echo "tail_room_v = $&tail_room_v"

* sourcing 40 uA at OUT = 1.16 V
alter vi dc = 1.56
op
let unloaded = v(vi) - v(out)
let extra = 40e-6 - i(vsn)
set unloaded = $&unloaded
set extra = $&extra
alter iload dc = $extra
op
let source_shift_mv = (v(vi) - v(out) - $unloaded) * 1000
let source_ua = (i(vsn) + $extra) * 1e6
echo "source_ua = $&source_ua"
echo "source_shift_mv = $&source_shift_mv"
alter iload dc = 0

* bottom of the range with SENSE_N at -50 mV
alter vsn dc = -0.05
alter vi dc = $vi_low
op
echo "out_low_v = $&v(out)"
alter vsn dc = 0
alter vi dc = 0.95

* VI to OUT and the broken amplifier loop
ac dec 50 1 100meg
let response = v(out)
let response_mag = mag(response)
let response_phase = 180 / pi * cph(response)
meas ac corner when response_phase = -90
meas ac peak find response_mag at = corner
let f0_khz = corner / 1000
let q = peak
echo "f0_khz = $&f0_khz"
echo "q = $&q"
let loop = -v(outb) / v(outsb)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity when loop_db = 0 fall = 1
meas ac unity_phase find loop_phase at = unity
let amp_gbw_mhz = unity / 1e6
let amp_pm_deg = 180 + unity_phase - 360 * floor((unity_phase + 180) / 360)
echo "amp_gbw_mhz = $&amp_gbw_mhz"
echo "amp_pm_deg = $&amp_pm_deg"

* supply rejection at 10 kHz, VI held, mid-range and at the top with the divider's most current
alter @vi[acmag] = 0
alter @vdda[acmag] = 1
ac lin 1 10k 10k
let psr_db = -db(v(out))
echo "psr_db = $&psr_db"
alter vi dc = $vi_high
ac lin 1 10k 10k
let psr_top_db = -db(v(out))
echo "psr_top_db = $&psr_top_db"
.endc
.end
