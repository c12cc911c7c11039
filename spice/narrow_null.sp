* narrow_null: chopper current-sense amplifier, top level

.subckt narrow_null VDDA VDDL VSS IBIAS SENSE_P SENSE_N OUT PHA PHB PHC
xbias VDDA VSS IBIAS ipcore ipfilt nn_bias

* chop phases to VDDA levels
xshift_a VDDA VDDL VSS PHA a ab nn_level_shift
xshift_b VDDA VDDL VSS PHB b bb nn_level_shift
xshift_c VDDA VDDL VSS PHC c cb nn_level_shift

xcore VDDA VSS SENSE_P fb vi a ab b bb c cb ipcore nn_core

* integrator C_I, 80 pF as eight 81.5 um squares, so Gm/C_I stays where the loop was set
xci1 vi VSS cap_cmim w=81.5u l=81.5u
xci2 vi VSS cap_cmim w=81.5u l=81.5u
xci3 vi VSS cap_cmim w=81.5u l=81.5u
xci4 vi VSS cap_cmim w=81.5u l=81.5u
xci5 vi VSS cap_cmim w=81.5u l=81.5u
xci6 vi VSS cap_cmim w=81.5u l=81.5u
xci7 vi VSS cap_cmim w=81.5u l=81.5u
xci8 vi VSS cap_cmim w=81.5u l=81.5u

xfilter VDDA VSS vi OUT OUT ipfilt nn_filter
xgain OUT fb SENSE_N VSS nn_gain

* wire load estimates: phase lines run across the core
cwa a VSS 30f
cwab ab VSS 30f
cwb b VSS 30f
cwbb bb VSS 30f
cwc c VSS 30f
cwcb cb VSS 30f
cwfb fb VSS 20f
cwvi vi VSS 50f
.ends narrow_null
