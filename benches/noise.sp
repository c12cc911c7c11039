narrow-null noise: the OTA's own input noise from .noise frozen in phase A, folded by the chopper in the post script (an estimate: ngspice has no periodic noise)
.param vsn=0 vin=0.05 g20=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src 0 dc {vsn + vin} ac 1
Rsp sp_src SENSE_P 2
Vsn sn_src 0 {vsn}
Rsn sn_src SENSE_N 2

* frozen A through the kit buffers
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

xbias VDDA 0 IBIAS ipcore ipfilt off on nn_bias
xshift_a VDDA VDDL 0 pha a ab nn_level_shift
xshift_b VDDA VDDL 0 phb b bb nn_level_shift
xshift_c VDDA VDDL 0 phc c cb nn_level_shift
xshift_pd VDDA VDDL 0 pd off on nn_level_shift
xshift_hold VDDA VDDL 0 hold_n run hold nn_level_shift
xshift_g10 VDDA VDDL 0 g10 tap10 tap10b nn_level_shift
xshift_g20 VDDA VDDL 0 g20 tap20 tap20b nn_level_shift
xcore VDDA 0 SENSE_P fb vi a ab b bb c cb ipcore nn_core

* VI held where chopping puts it (the level shift is 0.67 V at tt), and the OTA's output current read as 1 V/A
Vhold vi 0 {vsn + 10 * vin + 0.67}
Hout nout 0 Vhold 1

* OUT held, so FB sees the divider's own resistance
Vout OUT 0 {vsn + 10 * vin}
xgain OUT fb SENSE_P SENSE_N 0 tap10 tap20 hold nn_gain

* filter as the bias load, on its own output
xfilter VDDA 0 vi outf outf ipfilt off hold run nn_filter
Cadc outf 0 5p

.control
set num_threads=1
noise v(nout) Vsp dec 40 1k 100Meg
setplot noise1
* The output chopper brings the current noise at every harmonic down to the signal band, where
* the signal sees the low-frequency Gm, so the current noise is referred by that Gm alone.
let gm_low = onoise_spectrum[0] / inoise_spectrum[0]
let ota_noise = onoise_spectrum / gm_low
set wr_singlescale
set wr_vecnames
wrdata noise.dat ota_noise
.endc
.end
