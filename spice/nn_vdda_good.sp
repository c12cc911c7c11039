* nn_vdda_good: VDDA_OK at VDDL levels, high once VDDA lies above two PMOS diodes and a gate
.subckt nn_vdda_good VDDA VDDL VSS IP OFF VDDA_OK

* threshold stack
* IP sinks 1 uA from nn_bias. Until VDDA passes the two source-gate drops IP stays near VSS,
* then it follows VDDA, so VDDA_OK rises between 2.2 and 2.7 V over the corners. Each diode sits in
* a well of its own, with no body effect, and at 1 uA its overdrive offsets most of its threshold's
* drift with temperature.
XSW  TOP  OFF  VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cuts the stack in power-down
XD1  D1   D1   TOP  TOP  sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.0 to 1.2 V at 1 uA
XD2  IP   IP   D1   D1   sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XD1
XNS  IP   OFF  VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VDDA_OK low in power-down

* down to VDDL
* Two inverters on VDDL, so that VDDA_OK is low whenever VDDA is absent.
XPI  B    IP   VDDL VDDL sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small: IP carries only 1 uA
XNI  B    IP   VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XPI
XPO  VDDA_OK B VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice XNO for even edges into the logic's wire
XNO  VDDA_OK B VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XPI

* wire load estimates: IP from nn_bias, VDDA_OK to the logic
CW1 IP VSS 10f
CW2 VDDA_OK VSS 10f
.ends nn_vdda_good
