narrow-null noise: input noise of the whole circuit at 10 kHz from .noise frozen in phase A, the OTA's part folded by the chopper in the post script and the filter's and bias's part through the closed loop unfolded (an estimate: ngspice has no periodic noise)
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

* the blocks as narrow_null wires them, with the OTA's output and the filter's output brought out
* The VDDA detector's sink draws from VDDA directly; the detector is not on the loop.
xbias VDDA 0 IBIAS ipcore ipfilt VDDA off on nn_bias
xshift_a VDDA VDDL 0 pha a ab 0 0 nn_level_shift
xshift_b VDDA VDDL 0 phb b bb 0 0 nn_level_shift
xshift_c VDDA VDDL 0 phc c cb 0 0 nn_level_shift
xshift_pd VDDA VDDL 0 pd off on 0 0 nn_level_shift_static
xshift_hold VDDA VDDL 0 hold_n run hold 0 0 nn_level_shift_static
xshift_g10 VDDA VDDL 0 g10 tap10 tap10b 0 0 nn_level_shift_static
xshift_g20 VDDA VDDL 0 g20 tap20 tap20b 0 0 nn_level_shift_static
xcore VDDA 0 SENSE_P fb vo a ab b bb c cb ipcore nn_core
xint VDDA 0 vi tap20 tap20b nn_integrator
xfilter VDDA 0 vi outf outf ipfilt off hold run nn_filter
xgain OUT fb SENSE_P SENSE_N 0 tap10 tap20 hold nn_gain
Cadc OUT 0 5p
cwfb fb 0 20f
cwvi vi 0 50f

* loop switches, noiseless, set for the closed loop
Rloop vo vi 1m noisy=0
Rfilter outf OUT 1m noisy=0
Rhold vo vh 1G noisy=0
Rout vout OUT 1G noisy=0

* VI and OUT held for the open loop, first near where chopping puts them, and the OTA's output
* current read as 1 V/A
Vhold vh 0 {vsn + 10 * vin + 0.67}
Hout nout 0 Vhold 1
Vout vout 0 {vsn + 10 * vin}

.control
set num_threads=1
* Powers, not densities, so that the devices' parts add and a negative one shows. The summary at
* every point (the last argument of noise) writes each device's part.
set sqrnoise

* closed loop: the whole circuit's noise at OUT, referred to SENSE_P by the loop's own gain
op
echo "vi_v = $&v(vi)"
echo "out_v = $&v(OUT)"
alter Vhold dc = v(vi)
alter Vout dc = v(OUT)
noise v(OUT) Vsp dec 40 1k 100Meg 1
setplot noise1
write noise_loop.raw

* open loop at the closed loop's VI and OUT: the OTA's output current, with FB on the divider's
* own resistance
alter Rloop = 1G
alter Rfilter = 1G
alter Rhold = 1m
alter Rout = 1m
noise v(nout) Vsp dec 40 1k 100Meg 1
setplot noise3
write noise_ota.raw

* the OTA's frozen density, referred by its low-frequency Gm
let ota_noise = sqrt(onoise_spectrum * inoise_spectrum[0] / onoise_spectrum[0])
set wr_singlescale
set wr_vecnames
wrdata noise.dat ota_noise
.endc
.end
