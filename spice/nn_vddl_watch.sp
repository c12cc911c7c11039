* nn_vddl_watch: NOL high while VDDA is up and VDDL is absent, so the shifters fall to power-down
.subckt nn_vddl_watch VDDA VDDL VSS NOL

* With VDDL up, XMD holds NOL within millivolts of VSS and the pull-up's current is all that
* flows. With VDDL absent, XMD is off and the pull-up takes NOL to VDDA, which turns on the
* pull-downs of every shifter. NOL drives only gates, so a weak pull-up suffices.
XMD  NOL VDDL VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ over 10 uA at VDDL 1.08 V, ss, -40 C: NOL under 20 mV
XMPD PU  PU   VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ diode: takes a threshold off the long device's overdrive
XMPL NOL VSS  PU   VDDA sg13_hv_pmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 80 to 280 nA over the corners, the whole cost with VDDL up

* wire load estimate: NOL runs to the seven shifters
CW1 NOL VSS 30f
.ends nn_vddl_watch
