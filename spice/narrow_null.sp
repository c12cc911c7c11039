* narrow_null: chopper current-sense amplifier, top level

.subckt narrow_null VDDA VDDL VSS IBIAS SENSE_P SENSE_N OUT PHA PHB PHC
xbias VDDA VSS IBIAS ipcore ipfilt nn_bias

* chop phases to VDDA levels
xshift_a VDDA VDDL VSS PHA a ab nn_level_shift
xshift_b VDDA VDDL VSS PHB b bb nn_level_shift
xshift_c VDDA VDDL VSS PHC c cb nn_level_shift

xcore VDDA VSS SENSE_P fb vi a ab b bb c cb ipcore nn_core

xint vi VSS nn_integrator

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
