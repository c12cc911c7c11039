narrow-null model: nn_filter in place, frozen in phase A, its input from the testbench; shift, VI to OUT, charge into OUT, VI's hold
.include header.spice
.include cells.spice
.include kit_cells.spice
.include top_filter.sp
.include params.sp
.param vsn=0 vin=0.05

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src 0 {vsn + vin}
Rsp sp_src SENSE_P 2
Vsn sn_src 0 {vsn}
Rsn sn_src SENSE_N 2
VI vi_in 0 dc {vi_start} ac 1

Vpha pha_l 0 {vddl}
Vphb phb_l 0 0
Vphc phc_l 0 {vddl}
Vpd pd 0 0
Vhold hold_n 0 {vddl}
Vg10 g10 0 {vddl}
Vg20 g20 0 0
xbuf_a pha pha_l VDDL 0 sg13g2_buf_2
xbuf_b phb phb_l VDDL 0 sg13g2_buf_2
xbuf_c phc phc_l VDDL 0 sg13g2_buf_2

xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT pha phb phc pd hold_n g10 g20 vdda_ok vddl_ok vi_in narrow_null_filter
Cadc OUT 0 5p

* 10 fC into OUT at 1 us, a 2 ns triangle
IQ 0 OUT pwl(0 0 1u 0 1.001u 10u 1.002u 0)

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e12

.control
set num_threads=1
op
let vshift = v(vi_in) - v(OUT)
echo "vshift_v = $&vshift"

* VI to OUT
ac lin 40 50k 2meg
let real_part = real(v(OUT))
let imag_part = imag(v(OUT))
set wr_singlescale
set wr_vecnames
wrdata filter_ac.dat real_part imag_part

* OUT's answer to the charge
tran 0.1n 1.6u 0 0.2n
let dout = v(OUT)
wrdata filter_q.dat dout

* VI's hold: its current at two levels of VI gives the start level and the resistance
alter Vhold dc=0
dc VI 0.5 1.1 0.6
let current = -i(VI)
let level = v(vi_in)
let r_hold = (level[1] - level[0]) / (current[1] - current[0])
let v_start = level[1] - current[1] * r_hold
echo "r_hold_ohm = $&r_hold"
echo "v_start_v = $&v_start"
.endc
.end
