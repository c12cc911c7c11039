nn_core block bench: gm, gain, balance point, phase signs, supply current
.param vcm=0.05

* frozen-phase copy, VI held by a source
VDD1 vdd1 0 {vdd}
IPB1 ipb1 0 5u
VCM1 cm1 0 {vcm}
VDIF1 sp1 cm1 0
RP1 sp1 inp1 10
RN1 cm1 inn1 4.5k
VHOLD vi1 0 0.8
VA1 a1 0 {vdd}
VAB1 ab1 0 0
VB1 b1 0 0
VBB1 bb1 0 {vdd}
VC1 c1 0 {vdd}
VCB1 cb1 0 0
X1 vdd1 0 inp1 inn1 vi1 a1 ab1 b1 bb1 c1 cb1 ipb1 nn_core
* Copy of XMP1 at the same bias, for its threshold. The extracted core renumbers its devices, so
* XMP1 itself can't be probed there.
EGREF gref 0 x1.g1 0 1
ETREF tref 0 x1.t 0 1
EFREF fref 0 x1.f1 0 1
XREF fref gref tref vdd1 sg13_hv_pmos w=128u l=4u ng=16

* chopping copy on the real integrator
VDD2 vdd2 0 {vdd}
IPB2 ipb2 0 5u
VCM2 cm2 0 {vcm}
VDIF2 sp2 cm2 pwl(0 2m 10u 2m 10.01u -2m 20u -2m)
RP2 sp2 inp2 10
RN2 cm2 inn2 4.5k
XCI vi2 0 cap_cmim w=230.5u l=230.5u
* VI is held at 0.9 V for the operating point and released at 10 ns. Left open, the integrator has no
* DC solution and the frozen copy's sweeps lose accuracy with it.
SHOLD vi2 hold2 ctl2 0 swhold
VHOLD2 hold2 0 0.9
VCTL2 ctl2 0 pwl(0 1 10n 1 11n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e15
X2 vdd2 0 inp2 inn2 vi2 a2 ab2 b2 bb2 c2 cb2 ipb2 nn_core

* chop phases, 500 kHz from the start of phase A, gaps 125 ns, C switching at mid-gap
VA2 a2 0 pwl(0 {vdd} 873n {vdd} 875n 0 1998n 0 2u {vdd}) r=0
VAB2 ab2 0 pwl(0 0 873n 0 875n {vdd} 1998n {vdd} 2u 0) r=0
VB2 b2 0 pwl(0 0 1000n 0 1002n {vdd} 1873n {vdd} 1875n 0 2u 0) r=0
VBB2 bb2 0 pwl(0 {vdd} 1000n {vdd} 1002n 0 1873n 0 1875n {vdd} 2u {vdd}) r=0
VC2 c2 0 pwl(0 {vdd} 936.5n {vdd} 938.5n 0 1936.5n 0 1938.5n {vdd} 2u {vdd}) r=0
VCB2 cb2 0 pwl(0 0 936.5n 0 938.5n {vdd} 1936.5n {vdd} 1938.5n 0 2u 0) r=0

.control
set num_threads=1

* supply current, frozen A
op
let vddv = v(vdd1)
let idd = -i(vdd1) * 1e6
set vdd_s = "$&vddv"
set idd_s = "$&idd"

* balance point and output resistance, zero input
dc VHOLD 0.3 2.0 5m
let iout = i(vhold)
meas dc vi0 find v(vi1) when iout=0
* VI window of the loop, OUT 0.05 to 1.15 V plus the filter's level shift (0.61 to 0.73 V)
let lo = 0.65
let hi = 1.9
meas dc i_lo find iout at=$&lo
meas dc i_hi find iout at=$&hi
set vi0_s = "$&vi0"
set lo_s = "$&lo"
set hi_s = "$&hi"
set ilo_s = "$&i_lo"
set ihi_s = "$&i_hi"
let vi0_up = vi0 + 10m
dc VHOLD $&vi0 $&vi0_up 1m
let rout = 10m / (i(vhold)[0] - i(vhold)[10])
set rout_s = "$&rout"
alter @vhold[dc] = $vi0_s

* transconductance and sign, frozen A
dc VDIF1 -1m 1m 0.5m
let gm = (i(vhold)[4] - i(vhold)[0]) / 2m
let step = i(vhold)[3] - i(vhold)[2]
let sign = step / abs(step)
let gm_us = gm * 1e6
let rout = $rout_s
let a_ota_db = 20 * log10(gm * rout)
let a_lo = abs(($vi0_s - $lo_s) * gm / $ilo_s)
let a_hi = abs(($hi_s - $vi0_s) * gm / $ihi_s)
let a_window_db = 20 * log10(a_lo * (a_lo lt a_hi) + a_hi * (a_hi le a_lo))
let rout_gohm = rout / 1e9
let vos_window = abs($ilo_s / gm) * 1e6 * (abs($ilo_s) gt abs($ihi_s)) + abs($ihi_s / gm) * 1e6 * (abs($ihi_s) ge abs($ilo_s))
set vw_s = "$&vos_window"
set gm_s = "$&gm_us"
set sign_a_s = "$&sign"
set a_s = "$&a_ota_db"
set aw_s = "$&a_window_db"
set rg_s = "$&rout_gohm"

* pair saturation with the gates at -50 mV
alter @vcm1[dc] = -0.05
op
let vtp = abs(@n.xref.nsg13_hv_pmos[vth])
let fold = (v(x1.g1) + vtp - v(x1.f1)) * 1e3
let vf = v(x1.f1)
set fold_s = "$&fold"
set vf_s = "$&vf"
alter @vcm1[dc] = 0.05

* frozen B
alter @va1[dc] = 0
alter @vab1[dc] = $vdd_s
alter @vb1[dc] = $vdd_s
alter @vbb1[dc] = 0
alter @vc1[dc] = 0
alter @vcb1[dc] = $vdd_s
dc VDIF1 -1m 1m 0.5m
let gm_b = (i(vhold)[4] - i(vhold)[0]) / 2m * 1e6
let step = i(vhold)[3] - i(vhold)[2]
let sign = step / abs(step)
set gm_b_s = "$&gm_b"
set sign_b_s = "$&sign"

* chopping, VI ramps up for +2 mV and down for -2 mV
tran 5n 20u 0 10n
meas tran vi_0 find v(vi2) at=20n
meas tran vi_10 find v(vi2) at=10u
meas tran vi_20 find v(vi2) at=20u
let up = (vi_10 - vi_0) * 1e3
let down = (vi_20 - vi_10) * 1e3
set up_s = "$&up"
set down_s = "$&down"

echo "gm_us = $gm_s"
echo "gm_b_us = $gm_b_s"
echo "vi0_v = $vi0_s"
echo "rout_gohm = $rg_s"
echo "a_ota_db = $a_s"
echo "a_window_db = $aw_s"
echo "vos_window_uv = $vw_s"
echo "sign_a = $sign_a_s"
echo "sign_b = $sign_b_s"
echo "idd_ua = $idd_s"
echo "fold_margin_mv = $fold_s"
echo "vfold_v = $vf_s"
echo "ramp_up_mv = $up_s"
echo "ramp_down_mv = $down_s"
.endc
.end
