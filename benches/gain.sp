narrow-null gain: input stepped through 10, 35, 60, 85 and 110 mV (half at gain 20), chopping; incremental gain error
.include include/nn_bench.sp
.param vsn=0 g20=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
* 80 us a level: at slow_cold each level's 2 us mean was within 0.05 mV of its end 46 to 55 us in
Vsp sp_src sn_src pwl(0 {0.01 / (1 + g20)} 80u {0.01 / (1 + g20)} 80.1u {0.035 / (1 + g20)} 160u {0.035 / (1 + g20)}
+ 160.1u {0.06 / (1 + g20)} 240u {0.06 / (1 + g20)} 240.1u {0.085 / (1 + g20)} 320u {0.085 / (1 + g20)} 320.1u {0.11 / (1 + g20)})
Vsn sn_src 0 {vsn}

Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 0
Ven en_src 0 {vddl}
Vgain gain_src 0 {g20 * vddl}

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) v(GAIN)
tran 100n 400u
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let pha = v(xdut.pha)
let gain_pin = v(GAIN)

set wr_singlescale
set wr_vecnames
wrdata gain.dat vo vi pha gain_pin
.endc
.end
