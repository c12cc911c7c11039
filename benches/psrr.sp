narrow-null psrr: 20 mV pp at 10 kHz on VDDA, 50 mV in, chopping; input-referred rejection
.include include/nn_bench.sp
.param vsn=0 vin=0.05 g20=0

* Ripple starts at 80 us, after the loop has settled: from the hold level at OUT near 0.3 V, OUT
* slews up at about 35 mV/us and was within 0.03 mV of its final value by 80 us at fast_hot with
* OUT at 1.1 V.
Vdda VDDA 0 dc {vdd} sin({vdd} 10m 10k 80u)
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 0
Ven en_src 0 {vddl}
Vgain gain_src 0 {g20 * vddl}

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) v(VDDA) v(GAIN)
tran 100n 190u
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let pha = v(xdut.pha)
let gain_pin = v(GAIN)
let vdda = v(VDDA)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vo vi pha vdda gain_pin
.endc
.end
