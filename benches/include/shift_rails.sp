* what both shifter testbenches share: supplies, a 500 kHz phase through a kit buffer into IN,
* 200 fF on Q and QB, and the rail check of every half period
.options method=gear reltol=1e-4

* supplies
Vdd VDDA 0 {vdd}
Vddl VDDL 0 {vddl}

* 500 kHz phase through a kit buffer
Vph PH 0 dc 0 pulse(0 {vddl} 100n 1n 1n 999n 2u)
Xbuf IN PH VDDL 0 sg13g2_buf_2
CQ Q 0 200f
CQB QB 0 200f

.control
set num_threads=1
save v(in) v(q) v(qb) v(vdda) v(vddl)
tran 50p 6.1u 0 50p
let vtop = v(vdda)[0]
let vhalf = vtop/2
set vhalf = "$&vhalf"
let vinhalf = v(vddl)[0]/2
set vinhalf = "$&vinhalf"

* delays on the second period, left at -1 if the shifter stops switching
let trise = -1
let tfall = -1
meas tran trise trig v(in) val=$vinhalf rise=2 targ v(q) val=$vhalf rise=2
meas tran tfall trig v(in) val=$vinhalf fall=2 targ v(q) val=$vhalf fall=2
let tpd_rise_ns = 1e9*trise
let tpd_fall_ns = 1e9*tfall
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"

* rail check at the end of every half period
let ok = 1
let k = 0
while k < 6
  let tend = 1.1u + k*1u - 20n
  set tend = "$&tend"
  meas tran qend find v(q) at=$tend
  meas tran qbend find v(qb) at=$tend
  if k % 2 = 0
    if qend < 0.9*vtop
      let ok = 0
    end
    if qbend > 0.1*vtop
      let ok = 0
    end
  else
    if qend > 0.1*vtop
      let ok = 0
    end
    if qbend < 0.9*vtop
      let ok = 0
    end
  end
  let k = k + 1
end
echo "ok = $&ok"
.endc
