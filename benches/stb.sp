narrow-null stb: loop gains, frozen in phase A; the overall loop broken at FB, the filter amplifier's at OUTS
.param vsn=0 vin=0.05 g20=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src 0 {vsn + vin}
Rsp sp_src SENSE_P 2
Vsn sn_src 0 {vsn}
Rsn sn_src SENSE_N 2

* frozen A: PHA and PHC high, PHB low, through the kit buffers
Vpha pha_l 0 {vddl}
Vphb phb_l 0 0
Vphc phc_l 0 {vddl}
xbuf_a pha pha_l VDDL 0 sg13g2_buf_2
xbuf_b phb phb_l VDDL 0 sg13g2_buf_2
xbuf_c phc phc_l VDDL 0 sg13g2_buf_2

* powered, running, tap of the gain that g20 selects
Vpd pd_l 0 0
Vrun hold_n_l 0 {vddl}
Vg10 g10_l 0 {(1 - g20) * vddl}
Vg20 g20_l 0 {g20 * vddl}
xbuf_pd pd pd_l VDDL 0 sg13g2_buf_2
xbuf_hold hold_n hold_n_l VDDL 0 sg13g2_buf_2
xbuf_g10 g10 g10_l VDDL 0 sg13g2_buf_2
xbuf_g20 g20 g20_l VDDL 0 sg13g2_buf_2

* the blocks as narrow_null wires them, with both loops brought out
* The VDDA detector's sink draws from VDDA directly; the detector is not on the loop.
xbias VDDA 0 IBIAS ipcore ipfilt VDDA off on nn_bias
xshift_a VDDA VDDL 0 pha a ab 0 0 nn_level_shift
xshift_b VDDA VDDL 0 phb b bb 0 0 nn_level_shift
xshift_c VDDA VDDL 0 phc c cb 0 0 nn_level_shift
xshift_pd VDDA VDDL 0 pd off on 0 0 nn_level_shift_static
xshift_hold VDDA VDDL 0 hold_n run hold 0 0 nn_level_shift_static
xshift_g10 VDDA VDDL 0 g10 tap10 tap10b 0 0 nn_level_shift_static
xshift_g20 VDDA VDDL 0 g20 tap20 tap20b 0 0 nn_level_shift_static
xcore VDDA 0 SENSE_P inn vi a ab b bb c cb ipcore nn_core
xint VDDA 0 vi tap20 tap20b nn_integrator
xfilter VDDA 0 vi OUT outs ipfilt off hold run nn_filter
xgain OUT fb SENSE_P SENSE_N 0 tap10 tap20 hold nn_gain
Cadc OUT 0 5p

* At gain 20 the half of C_I that is let go has no DC path but its switch's leakage, which a cold
* operating point does not find. rshunt puts 1 TOhm on every node, as the transient testbenches do.
.options rshunt=1e12

* Each loop is closed at DC through 1 GH and driven at AC through 1 F. The loop not being
* measured is closed by its 1 Ohm resistor and its 1 F is taken out (1 aF); the one measured has
* its resistor opened to 1 TOhm.
Lloop fb inn 1G
Cloop inject_loop inn 1
Vloop inject_loop 0 dc 0 ac 1
Rloop fb inn 1T
Lamp OUT outs 1G
Camp inject_amp outs 1e-18
Vamp inject_amp 0 dc 0 ac 0
Ramp OUT outs 1

.control
set num_threads=1
ac dec 20 10 100Meg
let loop = -v(fb) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_phase_low find loop_phase at=100
meas ac loop_fc when loop_db=0 fall=1
meas ac loop_phase_fc find loop_phase at=loop_fc
* phase taken into (-180, 180] before the margin
let loop_pm = 180 + loop_phase_fc - 360 * floor((loop_phase_fc + 180) / 360)
let loop_fc_khz = loop_fc / 1e3
echo "loop_fc_khz = $&loop_fc_khz"
echo "loop_pm_deg = $&loop_pm"

alter Vloop acmag=0
alter Vamp acmag=1
alter Rloop = 1
alter Cloop = 1e-18
alter Ramp = 1e12
alter Camp = 1
ac dec 20 10 100Meg
let amp = -v(OUT) / v(outs)
let amp_db = db(amp)
let amp_phase = 180 / pi * cph(amp)
meas ac amp_fc when amp_db=0 fall=1
meas ac amp_phase_fc find amp_phase at=amp_fc
* C1 closes a positive loop around the open amplifier, so its phase climbs past 180 below crossover
let amp_pm = 180 + amp_phase_fc - 360 * floor((amp_phase_fc + 180) / 360)
echo "amp_pm_deg = $&amp_pm"
.endc
.end
