* two-finger pair, one finger drawn the other way round, a single device and a capacitor
.subckt pair VDD VSS A Y
X0 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
Cw0 A Y 1.5e-16
X1 VSS A Y VSS sg13_hv_nmos ad=3p pd=6u as=1p ps=4u w=2u l=1u pre_layout=0
X2 Y A VDD VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X3 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
.ends pair
