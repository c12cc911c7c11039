* nn_vddl_watch: trips while VDDL is below the shifters' working range, so they fall to power-down
.subckt nn_vddl_watch VDDA VDDL VSS OFF HOLD NOLD VDDL_OK

* VDDL sensor against the seed
* XMS is a scaled copy of a shifter's latch PMOS and XMD of its input NMOS, with XMD's share
* against XMS 0.4 of the shifters' own, so NOL trips at a VDDL where the shifters still switch,
* and both follow the same corner and VDDA. The seed draws only while OFF is low.
XMD  NOL  VDDL VSS  VSS  sg13_hv_nmos w=1u l=3.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ with XMS, trips 0.71 to 0.98 V over the corners
XMS  NOL  OFF  VDDA VDDA sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.7 to 1.8 uA over the corners while on

* latch
* Once tripped, NOL holds itself high through XMPU with the seed off in power-down, until VDDL is
* back above the trip. In power-down, and with VDDL up, nothing here draws more than leakage.
XMPU NOL  K    VDDA VDDA sg13_hv_pmos w=0.5u l=38u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ just above the seed: 35 to 55 mV of hysteresis
XMPK K    NOL  VDDA VDDA sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weaker than XMNK, so NOL wins the power-up
XMNK K    NOL  VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short: pulls K down as soon as NOL passes its threshold

* power-up with VDDL absent
* XCU lifts NOL with a fast VDDA ramp and XCK holds K down, so the latch starts tripped.
XCU  VDDA NOL  cap_cmim w=8u l=8u $ 100 fF: on a fast VDDA ramp NOL rises with VDDA past XMNK's threshold
XCK  K    VSS  cap_cmim w=8u l=8u $ as XCU: holds K low on the ramp, so XMPU is on from the start

* delayed force
* NOLD rises once the logic, told by VDDL_OK, has walked its lines to their power-down levels and
* closed the hold (HOLD high), so the force never fights a line that still chops. Should the logic
* never get there, CB's slow discharge raises NOLD 4 to 20 us after NOL. NB starts discharged, so
* NOLD follows VDDA from the first volt of a ramp with VDDL absent.
XPB  NB   NOL  VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ releases at once
XNB1 NB   NOL  NS   VSS  sg13_hv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow discharge of CB
XNB2 NS   NOL  VSS  VSS  sg13_hv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XNB1
XNH1 NB   NOL  NH   VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast once the hold is closed
XNH2 NH   HOLD VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XNH1
XCB  NB   VSS  cap_cmim w=36.5u l=36.5u $ 2 pF
XPD  NOLD NB   VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives seven shifters
XND  NOLD NB   VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half XPD: NOLD's fall is not timed

* VDDL_OK to the logic
* It follows K, so it changes only once the latch has decided. Taken from NOL it could fall while
* NOL still crept up with VDDL, and the power-down that followed took the seed away again.
XPL  KL   K    VDDL VDDL sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small: loads only K
XNL  KL   K    VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XPL
XPO  VDDL_OK KL VDDL VDDL sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice XNO for even edges into the logic's wire
XNO  VDDL_OK KL VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XPL

* wire load estimates: NOLD runs to the seven shifters, VDDL_OK to the logic
CW1 NOLD VSS 30f
CW2 VDDL_OK VSS 10f
CW3 NOL VSS 5f
.ends nn_vddl_watch
