* nn_level_shift: VDDL phase to a complementary VDDA pair
.subckt nn_level_shift VDDA VDDL VSS IN Q QB FL FH

* input pair
* XNB is driven at its source with its gate on VDDL, so it pulls X low while IN is low.
* This replaces an inverter on VDDL, where hv PMOS have almost no drive at slow_cold.
XNA XB IN   VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 5x the latch PMOS at ss, 1.08 V, 3.6 V
XNB X  VDDL IN  VSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same drive as XNA

* cross-coupled load
XPA XB X  VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, loses to XNA at 3.6 V
XPB X  XB VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, loses to XNB at 3.6 V

* state with VDDL absent, as in nn_level_shift_static: FL high sets Q low, FH high sets Q high
XFL X  FL VSS  VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ X low: QB high, then XB high and Q low
XFH XB FH VSS  VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XFL, on the other side

* output inverters
* The inverters switch low (strong NMOS) because each latch node falls fast and rises slowly.
* This evens the two delays and brings the Q and QB crossing near VDDA/2.
XNQ  Q  XB VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low threshold
XPQ  Q  XB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 ns edge into 200 fF
XNQB QB X  VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low threshold
XPQB QB X  VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 ns edge into 200 fF
.ends
