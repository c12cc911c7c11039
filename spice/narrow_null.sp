* narrow_null: chopper current-sense amplifier, top level

.subckt narrow_null VDDA VDDL VSS IBIAS SENSE_P SENSE_N OUT PHA PHB PHC PD HOLD_N G10 G20 VDDA_OK VDDL_OK
xbias VDDA VSS IBIAS ipcore ipfilt ipgood off on nn_bias

* chop phases and modes to VDDA levels
* While VDDL is below the shifters' working range, or absent, the watch tells the logic (VDDL_OK)
* and, once the logic has closed the hold, raises nold, which sets each shifter to the level that
* power-down gives its line (A on,
* B off, C high, PD high, HOLD_N, G10 and G20 low), so no tap or hold switch joins SENSE_P to the
* divider and the bias lines go to their off rails.
xwatch VDDA VDDL VSS off hold nold VDDL_OK nn_vddl_watch
xshift_a VDDA VDDL VSS PHA a ab VSS nold nn_level_shift
xshift_b VDDA VDDL VSS PHB b bb nold VSS nn_level_shift
xshift_c VDDA VDDL VSS PHC c cb VSS nold nn_level_shift
xshift_pd VDDA VDDL VSS PD off on VSS nold nn_level_shift_static
xshift_hold VDDA VDDL VSS HOLD_N run hold nold VSS nn_level_shift_static
xshift_g10 VDDA VDDL VSS G10 tap10 tap10b nold VSS nn_level_shift_static
xshift_g20 VDDA VDDL VSS G20 tap20 tap20b nold VSS nn_level_shift_static

xcore VDDA VSS SENSE_P fb vi a ab b bb c cb ipcore nn_core

xint VDDA VSS vi tap20 tap20b nn_integrator

xfilter VDDA VSS vi OUT OUT ipfilt off hold run nn_filter
xgain OUT fb SENSE_P SENSE_N VSS tap10 tap20 hold nn_gain

* VDDA good, to the logic
xgood VDDA VDDL VSS ipgood off VDDA_OK nn_vdda_good

* wire load estimates: phase lines run across the core, mode lines to their blocks
cwa a VSS 30f
cwab ab VSS 30f
cwb b VSS 30f
cwbb bb VSS 30f
cwc c VSS 30f
cwcb cb VSS 30f
cwfb fb VSS 20f
cwvi vi VSS 50f
cwoff off VSS 20f
cwon on VSS 30f
cwhold hold VSS 30f
cwrun run VSS 20f
cwtap10 tap10 VSS 20f
cwtap20 tap20 VSS 20f
cwtap20b tap20b VSS 20f
.ends narrow_null
