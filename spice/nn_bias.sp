* nn_bias: cascoded NMOS sinks from the 5 uA reference
.subckt nn_bias VDDA VSS IBIAS IPCORE IPFILT IPGOOD PD PDB

* reference composite
* The cascode is six times wider than the mirror device, so the mirror device runs at
* VDS near 0.4 V and every gate in the block can hang on the one IBIAS line.
XMREF  XREF   IBIAS VSS  VSS sg13_hv_nmos w=2u  l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ strong inversion, matching
XCREF  IBIAS  IBIAS XREF VSS sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ sets mirror VDS

* core sink
XMCORE XCORE  IBIAS VSS   VSS sg13_hv_nmos w=2u  l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ copy of XMREF
XCCORE IPCORE IBIAS XCORE VSS sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ copy of XCREF

* filter sink
XMFILT XFILT  IBIAS VSS   VSS sg13_hv_nmos w=2u  l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ copy of XMREF
XCFILT IPFILT IBIAS XFILT VSS sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ copy of XCREF

* VDDA detector's sink, a fifth of a unit
XMGOOD XGOOD  IBIAS VSS   VSS sg13_hv_nmos w=0.4u l=8u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 1 uA
XCGOOD IPGOOD IBIAS XGOOD VSS sg13_hv_nmos w=2.4u l=4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ a fifth of XCREF

* power-down: the reference line to VSS, the bias lines to VDDA
* The reference current then flows into VSS through XNPD, with IBIAS a few millivolts up.
XNPD   IBIAS  PD  VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA at under 10 mV
XPPDC  IPCORE PDB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ no current to carry
XPPDF  IPFILT PDB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XPPDC

* wire load estimates
CWIRE1 IBIAS VSS 5f
CWIRE2 IPCORE VSS 10f
CWIRE3 IPFILT VSS 10f
CWIRE4 PD VSS 5f
CWIRE5 PDB VSS 10f
CWIRE6 IPGOOD VSS 5f
.ends
