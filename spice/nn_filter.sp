* nn_filter: Sallen-Key ripple filter with a 0.67 V level shift, drives OUT
.subckt nn_filter VDDA VSS VI OUT OUTS IPB PD HOLD HOLD_N

* bias from IPB
* The cascodes sit in their own n-wells, bulk tied to source, so that V_SG matches the
* lower device and RB alone sets the 0.3 V across the mirror devices.
XMPB N1 VBP VDDA VDDA sg13_hv_pmos w=12u l=1u ng=2 as=3.06p ad=3.06p ps=19u pd=19u
+ $ unit source, gm/ID 10 at 5 uA
XMPBC VBP VBC N1 N1 sg13_hv_pmos w=12u l=1u ng=2 as=3.06p ad=3.06p ps=19u pd=19u
+ $ same density as XMPB
XRB VBP VBC VSS rppd w=1u l=115.31u b=1
+ $ 60k, 0.3 V drain room for the unit source
CWVBP VBP VSS 5f $ wire load estimate
CWIPB IPB VSS 5f $ wire load estimate

* IPB pin held above VSS
* The sink in nn_bias has only about 185 MOhm of output resistance, so with its drain 1.2 V
* under VDDA it would pass 5.5 nA/V of supply ripple to every source here, and the level shift
* would put 0.7 mV/V of it on OUT. XNIP holds the drain near 1.2 V above VSS instead.
* XSIP bypasses XNIP while HOLD_N is low, so that power-down still takes VBP to VDDA and the bias
* starts during the hold. XMPW keeps VNC up in case XMPS and XNIP ever lose their current.
XNIP VBC VNC IPB VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
+ $ gm/ID 15, V_DS 0.55 V at slow_cold
XSIP VBC HOLD_N IPB VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
+ $ carries 5 uA only while held
XMPS VNC VBP VDDA VDDA sg13_hv_pmos w=12u l=1u ng=2 as=3.06p ad=3.06p ps=19u pd=19u
+ $ unit source
XMPW VNC HOLD VDDA VDDA sg13_hv_pmos w=1u l=100u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
+ $ start current, under 1 uA
XNS1 VNC VNC NS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
+ $ two V_GS put IPB near 1.2 V
XNS2 NS NS VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
+ $ matches XNS1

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
XMPLC FBK VBC N2 N2 sg13_hv_pmos w=24u l=1u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u
+ $ cascode for supply rejection
XRLS FBK OUTS VSS rppd w=1u l=130u b=1 $ 67.5k, 0.61 V at fast_hot keeps VI above 0.65 V
CWFBK FBK VSS 5f $ wire load estimate

* power-down: OUT and the output device's gate to VSS
* G2 is pulled low, not high: high, it would drive XMPP backwards into the tail, whose well is
* the tail itself, and XMPN with its gate at VSS would carry that current into D1.
XNPG G2 PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ no current to carry
XNPO OUT PD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.6 uA of divider current at under 1 mV

* start level of VI while HOLD is high
* Eight unit sources into XRH give 1.44 times the level shift, from the same bias and rppd, so OUT
* starts near 0.3 V, inside the range, at every corner. In power-down the sources are off and XRH
* takes VI to VSS.
XMPH VHS VBP VDDA VDDA sg13_hv_pmos w=96u l=1u ng=16 as=17.1p ad=17.1p ps=106u pd=106u
+ $ 40 uA, eight unit sources, for a 2 us charge of C_I
XSPH VH HOLD_N VHS VDDA sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
+ $ 0.1 V drop at 40 uA
XRH VH VSS VSS rppd w=1u l=94u b=0 $ 24.2k
XSNH VI HOLD VH VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
+ $ 2 kOhm on, long for low leakage off
CWVH VH VSS 5f $ wire load estimate

* Sallen-Key
XR1 VI X VSS rppd w=1u l=76.22u b=9 $ 200k
XR2 X Y VSS rppd w=1u l=76.22u b=9 $ 200k
XC1 X OUT cap_cmim w=96.56u l=96.56u $ 14 pF, Q 0.7
XC2 Y VSS cap_cmim w=68.26u l=68.26u $ 7 pF, f0 80 kHz
CWX X VSS 5f $ wire load estimate
CWY Y VSS 5f $ wire load estimate
.ends nn_filter
