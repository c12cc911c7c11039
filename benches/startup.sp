narrow-null startup: both supplies ramp in 10 us, reset released at 20 us, 50 mV in; settling to 1 %
.include include/nn_bench.sp
.param vsn=0 vin=0.05

Vdda VDDA 0 pwl(0 0 10u {vdd})
Vddl VDDL 0 pwl(0 0 10u {vddl})
Iref VDDA IBIAS pwl(0 0 10u 5u)
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

Vrst rst_src 0 pwl(0 0 20u 0 20.001u {vddl})
Vtest1 test1_src 0 0
Vtest0 test0_src 0 0

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) 
tran 100n 220u
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let pha = v(xdut.pha)

set wr_singlescale
set wr_vecnames
wrdata startup.dat vo vi pha 
.endc
.end
