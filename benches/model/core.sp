narrow-null model: the chopped core in place, the filter on a node of its own, OUT and VI held; divider ratio at both gains
.include header.spice
.include cells.spice
.include kit_cells.spice
.include top_core.sp
.include params.sp
.param vsn=0 vin=0.05 vstep=1m g20=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src 0 pwl(0 {vsn + vin} 20u {vsn + vin} 20.01u {vsn + vin + vstep})
Rsp sp_src SENSE_P 2
Vsn sn_src 0 {vsn}
Rsn sn_src SENSE_N 2

* OUT is held at the gain times the input, so FB sits near SENSE_P and Vout carries the divider's
* current. VI is held at its loop value, so Vvi carries the OTA's output current.
Vout OUT sn_src {(10 + 10 * g20) * vin}
Vvi vi 0 {vi_start}

* phases as nn_clock makes them (tick 125 ns, PHC at mid-gap), through the kit buffers; the mode
* lines straight, as in the chop testbench
Vpha pha_l 0 pulse(0 {vddl} 125n 0.2n 0.2n 874.8n 2u)
Vphb phb_l 0 pulse(0 {vddl} 1125n 0.2n 0.2n 874.8n 2u)
Vphc phc_l 0 pulse(0 {vddl} 62.5n 0.2n 0.2n 999.8n 2u)
Vpd pd 0 0
Vhold hold_n 0 {vddl}
Vg10 g10 0 {vddl * (1 - g20)}
Vg20 g20 0 {vddl * g20}
xbuf_a pha pha_l VDDL 0 sg13g2_buf_2
xbuf_b phb phb_l VDDL 0 sg13g2_buf_2
xbuf_c phc phc_l VDDL 0 sg13g2_buf_2

xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT pha phb phc pd hold_n g10 g20 vdda_ok vddl_ok vi narrow_null_core

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e12

.control
set num_threads=1
op
let ratio = (v(OUT) - v(SENSE_N)) / (v(xdut.fb) - v(SENSE_N))
echo "ratio = $&ratio"
save i(Vvi) i(Vout) v(xdut.fb) v(SENSE_N) v(SENSE_P) v(OUT)
tran 1n 30u
let iota = i(Vvi)
let iout = i(Vout)
let vfb = v(xdut.fb) - v(SENSE_N)
let vin = v(SENSE_P) - v(SENSE_N)
set wr_singlescale
set wr_vecnames
wrdata core.dat iota iout vfb vin

* ratio at gain 20, on the same mismatch draw
alterparam g20=1
reset
op
let ratio_20 = (v(OUT) - v(SENSE_N)) / (v(xdut.fb) - v(SENSE_N))
echo "ratio_20 = $&ratio_20"
.endc
.end
