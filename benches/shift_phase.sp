nn_level_shift block testbench: rail check of the phase shifter alone
.include sg13g2_stdcell.spice
.include include/shift_rails.sp
X1 VDDA VDDL 0 IN Q QB 0 0 nn_level_shift
.end
