* nn_level_shift_static: VDDL mode line to a complementary VDDA pair, for lines that change only
* between modes
.subckt nn_level_shift_static VDDA VDDL VSS IN Q QB FL FH

* input pair and cross-coupled load, as nn_level_shift
* The latch nodes are the outputs. They rise through the weak PMOS in some tens of nanoseconds,
* which a mode line can afford, and the cell saves the four devices of the output inverters.
XNA QB IN   VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as in nn_level_shift
XNB Q  VDDL IN  VSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ driven at its source
XPA QB Q  VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, loses to XNA at 3.6 V
XPB Q  QB VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, loses to XNB at 3.6 V

* state with VDDL absent
* Both input devices are then off, and the latch alone would let both nodes rise. The top drives
* one of FL and FH from nn_vddl_watch and ties the other to VSS, so each line falls to its
* power-down level: FL high sets Q low, FH high sets Q high.
XFL Q  FL VSS  VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ beats a latch PMOS fully on at every corner
XFH QB FH VSS  VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XFL
.ends nn_level_shift_static
