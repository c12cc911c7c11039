* nn_gain: feedback divider of narrow-null with its gain taps, referred to SENSE_N

.subckt nn_gain OUT FB SENSE_P SENSE_N VSS G10 G20 HOLD
* twenty equal rhigh units of 2.55 kOhm (20.5 x 38.2 um, 783 um2 each, so the single unit under the
* gain-20 tap still holds the gain to 0.5 % at 3 sigma)
* Each unit is drawn as two 19.1 um halves in series, so that the halves of R19 and R20 can sit
* point-symmetric about the array's centre and every tap keeps the array's centroid.
XR1A OUT r1 VSS rhigh w=20.5u l=19.1u
XR1B r1 n19 VSS rhigh w=20.5u l=19.1u
XR2A n19 r2 VSS rhigh w=20.5u l=19.1u
XR2B r2 n18 VSS rhigh w=20.5u l=19.1u
XR3A n18 r3 VSS rhigh w=20.5u l=19.1u
XR3B r3 n17 VSS rhigh w=20.5u l=19.1u
XR4A n17 r4 VSS rhigh w=20.5u l=19.1u
XR4B r4 n16 VSS rhigh w=20.5u l=19.1u
XR5A n16 r5 VSS rhigh w=20.5u l=19.1u
XR5B r5 n15 VSS rhigh w=20.5u l=19.1u
XR6A n15 r6 VSS rhigh w=20.5u l=19.1u
XR6B r6 n14 VSS rhigh w=20.5u l=19.1u
XR7A n14 r7 VSS rhigh w=20.5u l=19.1u
XR7B r7 n13 VSS rhigh w=20.5u l=19.1u
XR8A n13 r8 VSS rhigh w=20.5u l=19.1u
XR8B r8 n12 VSS rhigh w=20.5u l=19.1u
XR9A n12 r9 VSS rhigh w=20.5u l=19.1u
XR9B r9 n11 VSS rhigh w=20.5u l=19.1u
XR10A n11 r10 VSS rhigh w=20.5u l=19.1u
XR10B r10 n10 VSS rhigh w=20.5u l=19.1u
XR11A n10 r11 VSS rhigh w=20.5u l=19.1u
XR11B r11 n9 VSS rhigh w=20.5u l=19.1u
XR12A n9 r12 VSS rhigh w=20.5u l=19.1u
XR12B r12 n8 VSS rhigh w=20.5u l=19.1u
XR13A n8 r13 VSS rhigh w=20.5u l=19.1u
XR13B r13 n7 VSS rhigh w=20.5u l=19.1u
XR14A n7 r14 VSS rhigh w=20.5u l=19.1u
XR14B r14 n6 VSS rhigh w=20.5u l=19.1u
XR15A n6 r15 VSS rhigh w=20.5u l=19.1u
XR15B r15 n5 VSS rhigh w=20.5u l=19.1u
XR16A n5 r16 VSS rhigh w=20.5u l=19.1u
XR16B r16 n4 VSS rhigh w=20.5u l=19.1u
XR17A n4 r17 VSS rhigh w=20.5u l=19.1u
XR17B r17 n3 VSS rhigh w=20.5u l=19.1u
XR18A n3 r18 VSS rhigh w=20.5u l=19.1u
XR18B r18 TAP10 VSS rhigh w=20.5u l=19.1u
XR19A TAP10 r19 VSS rhigh w=20.5u l=19.1u
XR19B r19 TAP20 VSS rhigh w=20.5u l=19.1u
XR20A TAP20 r20 VSS rhigh w=20.5u l=19.1u
XR20B r20 SENSE_N VSS rhigh w=20.5u l=19.1u

* tap switches
* They carry only the pair gate's charge, so their resistance stays out of the ratio. While HOLD is
* high neither tap is on and FB sits on SENSE_P, so the OTA sees no input while VI is held.
XS10 FB G10 TAP10 VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 200 Ohm, a tenth of R_FB
XS20 FB G20 TAP20 VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XS10
XSH FB HOLD SENSE_P VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, carries no current

.ends nn_gain
