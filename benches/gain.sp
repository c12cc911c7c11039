narrow-null gain: input stepped through 10, 35, 60, 85 and 110 mV, chopping; incremental gain error
.include include/nn_bench.sp
.param vsn=0

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
* The first level is held 200 us: mismatch samples at fast_hot with SENSE_N at -50 mV start stuck
* near OUT = 20 mV and came up only 85 us after reset, then settled within another 60 us.
Vsp sp_src sn_src pwl(0 0.01 200u 0.01 200.1u 0.035 300u 0.035 300.1u 0.06 400u 0.06 400.1u 0.085 500u 0.085 500.1u 0.11)
Vsn sn_src 0 {vsn}

Vrst rst_src 0 pwl(0 0 10u 0 10.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 0

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) 
tran 100n 600u
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let pha = v(xdut.pha)

set wr_singlescale
set wr_vecnames
wrdata gain.dat vo vi pha 
.endc
.end
