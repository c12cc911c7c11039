* nn_integrator: C_I of narrow-null, on the OTA's output VI

.subckt nn_integrator VI VSS
* 80 pF as eight 81.5 um squares, so Gm / C_I puts the crossover near 20 kHz with Gm at 108 uS
xci1 VI VSS cap_cmim w=81.5u l=81.5u
xci2 VI VSS cap_cmim w=81.5u l=81.5u
xci3 VI VSS cap_cmim w=81.5u l=81.5u
xci4 VI VSS cap_cmim w=81.5u l=81.5u
xci5 VI VSS cap_cmim w=81.5u l=81.5u
xci6 VI VSS cap_cmim w=81.5u l=81.5u
xci7 VI VSS cap_cmim w=81.5u l=81.5u
xci8 VI VSS cap_cmim w=81.5u l=81.5u
.ends nn_integrator
