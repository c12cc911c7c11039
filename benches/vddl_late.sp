narrow-null with VDDL ramping 50 us after VDDA: VDDA current and SENSE_P's current before VDDL, then a start from reset; 10 mV in, SENSE_N at -50 mV
.include ../spice/narrow_null.sp
.include include/nn_system.sp
.param vsn=-0.05 vin=0.01 g20=0

* every logic output through a kit buffer on VDDL, so that each line is at 0 V while VDDL is absent
.subckt nn_system_buffered VDDA VDDL VSS IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN
abridge_in [CLK RST_N TEST1 TEST0 EN GAIN] [clk_d rst_d test1_d test0_d en_d gain_d] nn_logic_in
alogic [clk_d rst_d test1_d test0_d en_d gain_d] [pha_d phb_d phc_d pd_d hold_n_d g10_d g20_d] nn_clock_logic
abridge_out [pha_d phb_d phc_d pd_d hold_n_d g10_d g20_d] [pha_l phb_l phc_l pd_l hold_n_l g10_l g20_l] nn_logic_out
xbuf_a pha pha_l VDDL VSS sg13g2_buf_2
xbuf_b phb phb_l VDDL VSS sg13g2_buf_2
xbuf_c phc phc_l VDDL VSS sg13g2_buf_2
xbuf_pd pd pd_l VDDL VSS sg13g2_buf_2
xbuf_hold hold_n hold_n_l VDDL VSS sg13g2_buf_2
xbuf_g10 g10 g10_l VDDL VSS sg13g2_buf_2
xbuf_g20 g20 g20_l VDDL VSS sg13g2_buf_2
xamp VDDA VDDL VSS IBIAS SENSE_P SENSE_N OUT pha phb phc pd hold_n g10 g20 narrow_null
.ends nn_system_buffered

Vdda VDDA 0 pwl(0 0 10u {vdd})
Vddl VDDL 0 pwl(0 0 60u 0 70u {vddl})
* The reference has a supply of its own, so i(Vdda) is the IP's own current.
Vref ref_supply 0 pwl(0 0 10u {vdd})
Iref ref_supply IBIAS pwl(0 0 10u 5u)
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}
Rsp sp_src SENSE_P 2
Rsn sn_src SENSE_N 2

* the clock and the logic's inputs from VDDL, reset released 10 us after VDDL is up
Vclk clk_src 0 pulse(0 {vddl} 70.02u 5n 5n 57.5n 125n)
Rclk clk_src CLK 50
Vrst RST_N 0 pwl(0 0 80u 0 80.001u {vddl})
Vtest1 TEST1 0 0
Vtest0 TEST0 0 0
Ven EN 0 pwl(0 0 60u 0 70u {vddl})
Vgain GAIN 0 0

xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN nn_system_buffered
Cadc OUT 0 5p

.options method=trap reltol=1e-3 abstol=1e-13 rshunt=1e12

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(VDDL) v(xdut.xamp.nol) i(Vdda) i(Vsp)
tran 100n 240u
meas tran idd_a avg i(Vdda) from=40u to=55u
meas tran isp_a avg i(Vsp) from=40u to=55u
meas tran nol_absent avg v(xdut.xamp.nol) from=40u to=55u
meas tran nol_present avg v(xdut.xamp.nol) from=75u to=80u
let vo = v(OUT) - v(SENSE_N)
meas tran vo_v avg vo from=200u to=240u
let idd_off = -idd_a * 1e6
let isp_off = -isp_a * 1e9
let vo_final = vo_v * 1e3
echo "idd_off_ua = $&idd_off"
echo "sense_p_off_na = $&isp_off"
echo "vo_final_mv = $&vo_final"
set wr_singlescale
set wr_vecnames
let vddl = v(VDDL)
let nol = v(xdut.xamp.nol)
let out = v(OUT)
wrdata vddl_late.dat vo vddl nol out
.endc
.end
