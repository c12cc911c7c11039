* nn_filter: Sallen-Key ripple filter with a 0.67 V level shift, drives OUT
.subckt nn_filter VDDA VSS VI OUT OUTS IPB

* bias from IPB
* The cascodes sit in their own n-wells, bulk tied to source, so that V_SG matches the
* lower device and RB alone sets the 0.3 V across the mirror devices.
XMPB N1 VBP VDDA VDDA sg13_hv_pmos w=12u l=1u ng=2 as=3.06p ad=3.06p ps=19u pd=19u
+ $ unit source, gm/ID 10 at 5 uA
XMPBC VBP IPB N1 N1 sg13_hv_pmos w=12u l=1u ng=2 as=3.06p ad=3.06p ps=19u pd=19u
+ $ same density as XMPB
XRB VBP IPB VSS rppd w=1u l=115.31u b=1
+ $ 60k, 0.3 V drain room for the unit source
CWVBP VBP VSS 5f $ wire load estimate
CWIPB IPB VSS 5f $ wire load estimate

* first stage
XMPT TAIL VBP VDDA VDDA sg13_hv_pmos w=24u l=1u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u
+ $ 10 uA, one device for headroom at VI 1.62 V
XMPN D1 FBK TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u
+ $ gm/ID 12, V_SG 0.86 V at slow_cold
XMPP G2 Y TAIL TAIL sg13_hv_pmos w=20u l=1u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u
+ $ matches XMPN
XMN1 D1 D1 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
+ $ density of XMNO over ten
XMN2 G2 D1 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
+ $ matches XMN1
CWG2 G2 VSS 5f $ wire load estimate

* output stage
XMNO OUT G2 VSS VSS sg13_hv_nmos w=40u l=1u ng=8 as=7.65p ad=7.65p ps=48.1u pd=48.1u
+ $ sinks 60 uA in triode at OUT 50 mV
XMPO OUT VBP VDDA VDDA sg13_hv_pmos w=120u l=1u ng=20 as=21.4p ad=21.4p ps=133u pd=133u
+ $ 50 uA, ten unit sources
CWOUT OUT VSS 10f $ wire load estimate

* compensation
XRZ G2 CZ VSS rppd w=1u l=11.34u b=0 $ 3k, zero into the left half plane
XCC CZ OUT cap_cmim w=29.4u l=29.4u $ 1.3 pF, GBW near 6.5 MHz

* level shift
XMPL N2 VBP VDDA VDDA sg13_hv_pmos w=24u l=1u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u
+ $ 10 uA, two unit sources
XMPLC FBK IPB N2 N2 sg13_hv_pmos w=24u l=1u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u
+ $ cascode for supply rejection
XRLS FBK OUTS VSS rppd w=1u l=130u b=1 $ 67.5k, 0.61 V at fast_hot keeps VI above 0.65 V
CWFBK FBK VSS 5f $ wire load estimate

* Sallen-Key
XR1 VI X VSS rppd w=1u l=76.22u b=9 $ 200k
XR2 X Y VSS rppd w=1u l=76.22u b=9 $ 200k
XC1 X OUT cap_cmim w=96.56u l=96.56u $ 14 pF, Q 0.7
XC2 Y VSS cap_cmim w=68.26u l=68.26u $ 7 pF, f0 80 kHz
CWX X VSS 5f $ wire load estimate
CWY Y VSS 5f $ wire load estimate
.ends nn_filter
