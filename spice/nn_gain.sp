* nn_gain: feedback divider of narrow-null with its gain taps, referred to SENSE_N

.subckt nn_gain OUT FB SENSE_P SENSE_N VSS G10 G20 HOLD
* twenty equal rhigh units of 2.55 kOhm (20.5 x 38.2 um, 783 um2 each, so the single unit under the
* gain-20 tap still holds the gain to 0.5 % at 3 sigma)
XR1 OUT n19 VSS rhigh w=20.5u l=38.2u
XR2 n19 n18 VSS rhigh w=20.5u l=38.2u
XR3 n18 n17 VSS rhigh w=20.5u l=38.2u
XR4 n17 n16 VSS rhigh w=20.5u l=38.2u
XR5 n16 n15 VSS rhigh w=20.5u l=38.2u
XR6 n15 n14 VSS rhigh w=20.5u l=38.2u
XR7 n14 n13 VSS rhigh w=20.5u l=38.2u
XR8 n13 n12 VSS rhigh w=20.5u l=38.2u
XR9 n12 n11 VSS rhigh w=20.5u l=38.2u
XR10 n11 n10 VSS rhigh w=20.5u l=38.2u
XR11 n10 n9 VSS rhigh w=20.5u l=38.2u
XR12 n9 n8 VSS rhigh w=20.5u l=38.2u
XR13 n8 n7 VSS rhigh w=20.5u l=38.2u
XR14 n7 n6 VSS rhigh w=20.5u l=38.2u
XR15 n6 n5 VSS rhigh w=20.5u l=38.2u
XR16 n5 n4 VSS rhigh w=20.5u l=38.2u
XR17 n4 n3 VSS rhigh w=20.5u l=38.2u
XR18 n3 TAP10 VSS rhigh w=20.5u l=38.2u
XR19 TAP10 TAP20 VSS rhigh w=20.5u l=38.2u
XR20 TAP20 SENSE_N VSS rhigh w=20.5u l=38.2u

* tap switches
* They carry only the pair gate's charge, so their resistance stays out of the ratio. While HOLD is
* high neither tap is on and FB sits on SENSE_P, so the OTA sees no input while VI is held.
XS10 FB G10 TAP10 VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 200 Ohm, a tenth of R_FB
XS20 FB G20 TAP20 VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XS10
XSH FB HOLD SENSE_P VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, carries no current

* wire load estimates
CW1 FB VSS 20f
CW2 OUT VSS 30f
CW3 TAP10 VSS 10f
CW4 TAP20 VSS 10f
.ends nn_gain
