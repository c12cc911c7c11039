* nn_integrator: C_I of narrow-null, on the OTA's output VI

.subckt nn_integrator VI VSS G20B
* 80 pF as eight 81.5 um squares, so Gm / C_I puts the crossover near 20 kHz with Gm at 108 uS
xci1 VI VSS cap_cmim w=81.5u l=81.5u
xci2 VI VSS cap_cmim w=81.5u l=81.5u
xci3 VI VSS cap_cmim w=81.5u l=81.5u
xci4 VI VSS cap_cmim w=81.5u l=81.5u

* The second half is let go at gain 20, where the divider halves the loop gain, so the crossover
* stays put. Its lower plate then floats and keeps its charge.
xci5 VI half cap_cmim w=81.5u l=81.5u
xci6 VI half cap_cmim w=81.5u l=81.5u
xci7 VI half cap_cmim w=81.5u l=81.5u
xci8 VI half cap_cmim w=81.5u l=81.5u
XSHALF half G20B VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
+ $ 200 Ohm, its zero with 40 pF near 20 MHz
.ends nn_integrator
