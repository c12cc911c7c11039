narrow-null step: 50 to 60 mV (half at gain 20) at 120 us and back at 220 us, chopping; settling of the chop-period mean to 1 %
.include include/nn_bench.sp
.param vsn=0 g20=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src sn_src pwl(0 {0.05 / (1 + g20)} 120u {0.05 / (1 + g20)} 120.1u {0.06 / (1 + g20)} 220u {0.06 / (1 + g20)}
+ 220.1u {0.05 / (1 + g20)})
Vsn sn_src 0 {vsn}

Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 0
Ven en_src 0 {vddl}
Vgain gain_src 0 {g20 * vddl}

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) v(GAIN)
tran 100n 320u
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let pha = v(xdut.pha)
let gain_pin = v(GAIN)

set wr_singlescale
set wr_vecnames
wrdata step.dat vo vi pha gain_pin
.endc
.end
