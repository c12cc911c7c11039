* nn_gain: feedback divider of narrow-null, gain 10 referred to SENSE_N

.subckt nn_gain OUT FB SENSE_N VSS
* ten equal rhigh units, 5 kOhm each (14.5 x 54 um, 783 um2 for 0.5 % gain matching at 3 sigma)
XR1 OUT n1 VSS rhigh w=14.5u l=54u
XR2 n1 n2 VSS rhigh w=14.5u l=54u
XR3 n2 n3 VSS rhigh w=14.5u l=54u
XR4 n3 n4 VSS rhigh w=14.5u l=54u
XR5 n4 n5 VSS rhigh w=14.5u l=54u
XR6 n5 n6 VSS rhigh w=14.5u l=54u
XR7 n6 n7 VSS rhigh w=14.5u l=54u
XR8 n7 n8 VSS rhigh w=14.5u l=54u
XR9 n8 FB VSS rhigh w=14.5u l=54u
XR10 FB SENSE_N VSS rhigh w=14.5u l=54u

* wire load estimates
CW1 FB VSS 20f
CW2 OUT VSS 30f
.ends nn_gain
