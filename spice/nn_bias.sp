* nn_bias: cascoded NMOS sinks from the 5 uA reference
.subckt nn_bias VDDA VSS IBIAS IPCORE IPFILT

* reference composite
* The cascode is six times wider than the mirror device, so the mirror device runs at
* VDS near 0.4 V and every gate in the block can hang on the one IBIAS line. VDDA is not
* used because the reference current is the only supply current.
XMREF  XREF   IBIAS VSS  VSS sg13_hv_nmos w=2u  l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ strong inversion, matching
XCREF  IBIAS  IBIAS XREF VSS sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ sets mirror VDS

* core sink
XMCORE XCORE  IBIAS VSS   VSS sg13_hv_nmos w=2u  l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ copy of XMREF
XCCORE IPCORE IBIAS XCORE VSS sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ copy of XCREF

* filter sink
XMFILT XFILT  IBIAS VSS   VSS sg13_hv_nmos w=2u  l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ copy of XMREF
XCFILT IPFILT IBIAS XFILT VSS sg13_hv_nmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ copy of XCREF

* wire load estimates
CWIRE1 IBIAS VSS 5f
CWIRE2 IPCORE VSS 10f
CWIRE3 IPFILT VSS 10f
.ends
