narrow-null testmode: frozen A from reset, B at 100 us, A again at 450 us, 50 mV in; settling to 0.5 mV
.include include/nn_bench.sp
.param vsn=0 vin=0.05

Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Iref VDDA IBIAS 5u
Vsp sp_src 0 {vsn + vin}
Vsn sn_src 0 {vsn}

* TEST = 01 (frozen A), 10 (frozen B) from 100 us, 01 again from 450 us
Vrst rst_src 0 pwl(0 0 10u 0 10.001u {vddl})
Vtest1 test1_src 0 pwl(0 0 100u 0 100.001u {vddl} 450u {vddl} 450.001u 0)
Vtest0 test0_src 0 pwl(0 {vddl} 100u {vddl} 100.001u 0 450u 0 450.001u {vddl})

.control
set num_threads=1
save v(OUT) v(SENSE_N) v(SENSE_P) v(xdut.pha) 
tran 10n 800u 0 10n
let vo = v(OUT) - v(SENSE_N)
let vi = v(SENSE_P) - v(SENSE_N)
let pha = v(xdut.pha)

set wr_singlescale
set wr_vecnames
wrdata testmode.dat vo vi pha 
.endc
.end
