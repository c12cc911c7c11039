* nn_integrator: C_I of narrow-null, on the OTA's output VI

.subckt nn_integrator VDDA VSS VI G20 G20B
* 80 pF as eight 81.5 um squares, so Gm / C_I puts the crossover near 20 kHz with Gm at 108 uS
* Each square is two 81.5 x 40.75 um units, since MIM.g allows at most 5625 um2 a device.
xci1 VI VSS cap_cmim w=81.5u l=40.75u m=2
xci2 VI VSS cap_cmim w=81.5u l=40.75u m=2
xci3 VI VSS cap_cmim w=81.5u l=40.75u m=2
xci4 VI VSS cap_cmim w=81.5u l=40.75u m=2

* The second half is let go at gain 20, where the divider halves the loop gain, so the crossover
* stays put. The switch sits on VI's side, so the half keeps VI's charge on a node that stays
* above VSS: switched on the VSS side, the plate followed VI below VSS and its junctions bled
* charge into VI for tens of microseconds.
xci5 half VSS cap_cmim w=81.5u l=40.75u m=2
xci6 half VSS cap_cmim w=81.5u l=40.75u m=2
xci7 half VSS cap_cmim w=81.5u l=40.75u m=2
xci8 half VSS cap_cmim w=81.5u l=40.75u m=2
XSHN VI G20B half VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
+ $ with XSHP, under 650 Ohm over VI 0.6 to 1.95 V at slow_cold, its zero with 40 pF above 6 MHz
XSHP VI G20 half VDDA sg13_hv_pmos w=20u l=0.45u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
+ $ twice XSHN, for the top of VI
.ends nn_integrator
