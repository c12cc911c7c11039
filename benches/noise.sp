narrow-null noise: input noise density from .noise, frozen in phase A (an estimate: ngspice has no periodic noise)
.include ../spice/narrow_null.sp
.param vsn=0 vin=0.05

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

xamp VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT pha phb phc narrow_null
Cadc OUT 0 5p

.control
set num_threads=1
noise v(OUT, SENSE_N) Vsp lin 1 10k 10k
setplot noise1
let en_nv = inoise_spectrum * 1e9
echo "en_nv = $&en_nv"
.endc
.end
