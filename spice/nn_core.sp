* nn_core: chopped folded-cascode OTA, output chopper inside the NMOS low-voltage cascode mirror
.subckt nn_core VDDA VSS INP INN VI A AB B BB C CB IPB

* bias reference, IPB is the 5 uA sink of nn_bias
* The reference cascode takes its gate from IPB, not VBPC: VBPC is made from this branch's own
* copies, and with it the branch had a state with no current that the operating point found.
XMPR   VR  IPB VDDA VDDA sg13_hv_pmos w=20u l=8u ng=5 as=6.8p ad=6.8p ps=41.4u pd=41.4u   $ 5 units, gm/ID 5 for low noise and mismatch
XMPRC  IPB IPB VR VDDA sg13_hv_pmos w=100u l=1u ng=10 as=34p ad=34p ps=207u pd=207u   $ weak inversion, leaves XMPR its drain-source voltage

* cascode gate bias VBNC, and VBPC from it
XMPN   VN  IPB VDDA VDDA sg13_hv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u    $ 2 units, 2 uA
XMPNC  VBNC IPB VN VDDA sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=83u pd=83u       $ as XMPRC, so this branch needs no VBPC
XMNN   VBNC VBNC VSS VSS sg13_hv_nmos w=1.4u l=12u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u   $ narrow long diode, fold nodes near 0.45 V for the mirror's vdsat
XMNV   VBPC VBNC VSS VSS sg13_hv_nmos w=1.4u l=12u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u   $ copy of XMNN
XMPV   VBPC VBPC VDDA VDDA sg13_hv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak diode, leaves the sources 0.45 V

* tail, 20 uA
XMPT   VT  IPB VDDA VDDA sg13_hv_pmos w=80u l=8u ng=20 as=27.2p ad=27.2p ps=165u pd=165u  $ 20 units
XMPTC  T   VBPC VT VDDA sg13_hv_pmos w=100u l=2u ng=20 as=34p ad=34p ps=202u pd=202u

* input chopper, minimum transmission gates
XSAN1  INP A  G1 VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSAP1  INP AB G1 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSAN2  INN A  G2 VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSAP2  INN AB G2 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSBN1  INP B  G2 VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSBP1  INP BB G2 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSBN2  INN B  G1 VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSBP2  INN BB G1 VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* input pair
* The wells go to VDDA rather than to T, because the body effect then lifts |VTP| to about 1.3 V and keeps the pair saturated with wide fold-node margin.
XMP1   F1  G1 T VDDA sg13_hv_pmos w=128u l=4u ng=16 as=43.5p ad=43.5p ps=266u pd=266u     $ gm/ID 11, gm 110 uS sets the noise floor
XMP2   F2  G2 T VDDA sg13_hv_pmos w=128u l=4u ng=16 as=43.5p ad=43.5p ps=266u pd=266u

* NMOS mirror, fold nodes F1 and F2
XMN1   F1  D VSS VSS sg13_hv_nmos w=64u l=24u ng=8 as=21.8p ad=21.8p ps=133u pd=133u      $ gm/ID 6 at 13 uA, half the pair's gm, so little noise
XMN2   F2  D VSS VSS sg13_hv_nmos w=64u l=24u ng=8 as=21.8p ad=21.8p ps=133u pd=133u

* output chopper
XSC1   F1  C  S1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSC2   F2  C  S2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSC3   F1  CB S2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSC4   F2  CB S1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NMOS cascodes
XMNC1  D   VBNC S1 VSS sg13_hv_nmos w=128u l=16u ng=8 as=43.5p ad=43.5p ps=261u pd=261u    $ weak inversion, long for output resistance
XMNC2  VI  VBNC S2 VSS sg13_hv_nmos w=128u l=16u ng=8 as=43.5p ad=43.5p ps=261u pd=261u

* PMOS sources, 3 uA each
XMP3   P1  IPB VDDA VDDA sg13_hv_pmos w=12u l=8u ng=3 as=4.08p ad=4.08p ps=25u pd=25u     $ 3 units, gm/ID 5 for low noise
XMP4   P2  IPB VDDA VDDA sg13_hv_pmos w=12u l=8u ng=3 as=4.08p ad=4.08p ps=25u pd=25u

* source chopper
XSD1   P1  CB Q1 VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSD2   P2  CB Q2 VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSD3   P1  C  Q2 VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSD4   P2  C  Q1 VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS cascodes
XMPC3  D   VBPC Q1 VDDA sg13_hv_pmos w=15u l=2u ng=3 as=5.1p ad=5.1p ps=31u pd=31u
XMPC4  VI  VBPC Q2 VDDA sg13_hv_pmos w=15u l=2u ng=3 as=5.1p ad=5.1p ps=31u pd=31u
.ends nn_core
