nn_level_shift testbench
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* supplies
Vdd VDDA 0 {vdd}
Vddl VDDL 0 {vddl}

* 500 kHz phase through a kit buffer
Vph PH 0 dc 0 pulse(0 {vddl} 100n 1n 1n 999n 2u)
Xbuf IN PH VDDL 0 sg13g2_buf_2
X1 VDDA VDDL 0 IN Q QB 0 0 nn_level_shift
CQ Q 0 200f
CQB QB 0 200f

* the mode lines' shifter on the same input, on its own supply so that idd_ua stays the phase shifter's
Vdd3 VDDA3 0 {vdd}
X3 VDDA3 VDDL 0 IN Q3 QB3 0 0 nn_level_shift_static
CQ3 Q3 0 200f
CQB3 QB3 0 200f

* static trip point, separate supply so the transient current stays clean
Vdd2 VDDA2 0 {vdd}
Vtrip IN2 0 0
X2 VDDA2 VDDL 0 IN2 Q2 QB2 0 0 nn_level_shift
CQ2 Q2 0 200f
CQB2 QB2 0 200f

.control
set num_threads=1
save v(in) v(q) v(qb) v(in2) i(vdd) v(q2) v(vdda) v(vddl) v(q3) v(qb3)

* trip point of the input NMOS against the latch
dc Vtrip 0 1.5 1m
let vhalf = v(vdda)[0]/2
set vhalf = "$&vhalf"
meas dc trip_v find v(in2) when v(q2)=$vhalf rise=1
let margin_v = v(vddl)[0] - trip_v
echo "trip_v = $&trip_v"
echo "margin_v = $&margin_v"

tran 50p 6.1u 0 50p
let vtop = v(vdda)[0]
let vlow = v(vddl)[0]
let vinhalf = vlow/2
set vinhalf = "$&vinhalf"

* delays on the second and third periods
* A shifter that stops switching leaves the delays and crossings unmeasured. They are set first,
* so that they then read -1 and the run still prints its rail check.
let trise2 = -1
let tfall2 = -1
let trise3 = -1
let tfall3 = -1
let tcross_r = -1
let tcross_f = -1
let cross_rise_v = -1
let cross_fall_v = -1
meas tran trise2 trig v(in) val=$vinhalf rise=2 targ v(q) val=$vhalf rise=2
meas tran tfall2 trig v(in) val=$vinhalf fall=2 targ v(q) val=$vhalf fall=2
meas tran trise3 trig v(in) val=$vinhalf rise=3 targ v(q) val=$vhalf rise=3
meas tran tfall3 trig v(in) val=$vinhalf fall=3 targ v(q) val=$vhalf fall=3
let tpd_rise_ns = 1e9*max(trise2, trise3)
let tpd_fall_ns = 1e9*max(tfall2, tfall3)
let skew_ns = tpd_rise_ns - tpd_fall_ns
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "skew_ns = $&skew_ns"

* crossing of Q and QB
let diff = v(q) - v(qb)
meas tran tcross_r when diff=0 rise=2
meas tran tcross_f when diff=0 fall=2
meas tran cross_rise_v find v(q) when diff=0 rise=2
meas tran cross_fall_v find v(q) when diff=0 fall=2
let cross_v = cross_rise_v
if abs(cross_fall_v - vtop/2) > abs(cross_rise_v - vtop/2)
  let cross_v = cross_fall_v
end
echo "cross_rise_v = $&cross_rise_v"
echo "cross_fall_v = $&cross_fall_v"
echo "cross_v = $&cross_v"

* rail check at the end of every half period, for both shifters
let ok = 1
let static_ok = 1
let k = 0
while k < 6
  let tend = 1.1u + k*1u - 20n
  set tend = "$&tend"
  meas tran qend find v(q) at=$tend
  meas tran qbend find v(qb) at=$tend
  meas tran q3end find v(q3) at=$tend
  meas tran qb3end find v(qb3) at=$tend
  if k % 2 = 0
    if qend < 0.9*vtop
      let ok = 0
    end
    if qbend > 0.1*vtop
      let ok = 0
    end
    if q3end < 0.9*vtop
      let static_ok = 0
    end
    if qb3end > 0.1*vtop
      let static_ok = 0
    end
  else
    if qend > 0.1*vtop
      let ok = 0
    end
    if qbend < 0.9*vtop
      let ok = 0
    end
    if q3end > 0.1*vtop
      let static_ok = 0
    end
    if qb3end < 0.9*vtop
      let static_ok = 0
    end
  end
  let k = k + 1
end
echo "ok = $&ok"
echo "static_ok = $&static_ok"

* the mode lines' shifter: its slower, rising output sets its delay
let tstatic = -1
meas tran tstatic trig v(in) val=$vinhalf rise=2 targ v(q3) val=$vhalf rise=2
let tpd_static_ns = 1e9*tstatic
echo "tpd_static_ns = $&tpd_static_ns"

* idle current late in the high half period
meas tran istat avg i(vdd) from=2.6u to=3.0u
let istat_na = -istat*1e9
echo "istat_na = $&istat_na"

* supply current over two whole periods
meas tran iavg avg i(vdd) from=2.05u to=6.05u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
