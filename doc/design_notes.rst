Design notes
============

Each note gives a failure met while the design was built, its cause and the fix.

Clock logic and testbenches
---------------------------

**Chop period of 1.125 us in ngspice.** The first whole-circuit run chopped at 889 kHz, although
the RTL testbench in Icarus gave exactly 2 us. The adc_bridge between the bench clock and d_cosim
had two thresholds (0.35 and 0.75 V). Between them the bridge outputs X, and Verilog counts both
0 to X and X to 1 as rising edges, so most clock edges were taken twice. The bridge now has one
threshold at 0.55 V, and the chop testbench refuses a window whose phase edges do not come once
every 2 us.

**Icarus' $isunknown on a concatenation.** ``$isunknown({a, b, c})`` returned 1 for known values
in Icarus 13, so the RTL testbench reported every sample as unknown. The testbench tests the
reduction XOR of the outputs against ``1'bx`` instead.

**Divider ratio taken while the loop was still low.** The chop testbench first took its own
divider ratio at 8 to 9 us, in the reset window. The output was still near 21 mV there (the loop
comes up from the transient operating point at the 3 uA folding current), and a few microvolts at
FB gave 46 uV of apparent offset at tt. Reset is now held for 30 us and the ratio taken over its
last 5 us, with OUT near 0.5 V; the same run then reads 11 uV.

**Settling windows too short for the 0.1 mV rule.** The loop settles with a time constant of about
9 to 12 us, so a 250 mV step still moves by more than 0.1 mV over 25 us after 75 us. The gain
testbench now holds each level for 100 us (520 us in all), and the step testbench waits until
150 us before its first step.

**Simulator tolerance.** With reltol 1e-4 a 200 us chop run took 5 minutes. At reltol 1e-3 it took
half as long, and at tt the offset moved from 11.2 to 10.55 uV and the output error from 0.0210 to
0.0204 %, so the testbenches run at 1e-3.

nn_core
-------

**Bias branch with a state of no current.** In the whole circuit the operating point put nn_core's
bias pin at 0 V: no current flowed, and the loop railed low. The reference branch's PMOS cascode took
its gate from VBPC, which is made from copies of that same branch, so with nn_bias's sink instead of
the testbench's ideal source the branch could sit at zero current. The reference cascode and the
VBNC branch's cascode now take their gates from the bias pin itself, as wide weak-inversion devices,
so no bias voltage depends on its own branch.

**Low mirror output resistance.** The first mirror (24/8 um at 8 uA) sat 20 mV above V_DSsat with the
fold node at 0.25 V, gm/gds was 35 and A_OTA was 92 dB at tt. The fold node was raised through VBNC,
the mirror made 160/24 um and the cascodes 128/16 um, for 108.7 dB at tt and 103.2 dB at fast_hot.

**PMOS sources at the edge.** The PMOS current sources and the tail had 60 to 70 mV above V_DSsat,
because the VBPC diode was too strong. Lengthening the weak diode from 3 to 6 um leaves 0.23 to
0.30 V.

**Low end of V_I against gain.** Lowering VBNC to make room at V_I = 0.45 V cost about 3 dB of gain at
fast_hot. A longer, wider mirror won it back, but the fold node still spreads by about 55 mV over the
corners, and the output cascode is 22 mV into triode at V_I = 0.45 V at fast_hot.

nn_filter
---------

**Phase margin read at the amplifier's break.** The first margin read 424 degrees. With the loop
broken at OUTS and C1 left in place, C1 closes a positive loop around the open amplifier (up to
+41 dB near 11 kHz), so the phase of the broken loop climbs past 180 degrees below crossover. The
phase at crossover is now taken into (-180, 180] before the margin is computed. The margin is then
a reading at crossover only, where the C1 path is 33 dB down; the closed filter was also stepped in
a transient and showed about 4 % overshoot and no ringing.

**Overall loop gain read with the amplifier loop open.** The stability testbench first left the
amplifier break's 1 F injection capacitor in place while it measured the overall loop, which
grounded OUTS at AC. It read a crossover of 726 Hz. Each 1 F is now taken out (1 aF) while its loop is
not being measured, and that loop is closed by 1 Ohm; the overall loop then crosses at 18 kHz with
70 degrees at tt.

**GBW short with the first Cc.** Cc = 2 pF, sized from gm1 alone, gave 4.4 MHz at tt because the
loaded loop crosses lower than gm1/Cc. Cc = 1.3 pF (gm1/Cc aimed at 7.5 MHz) gives 5.7 to 6.9 MHz
over the corners with at least 58 degrees.

**Cascode bias without a branch.** A separate diode branch for the PMOS cascode gate would cost
5 to 10 uA. A 60 kOhm rppd in the IPB branch sets 0.27 to 0.33 V across the unit source instead.

nn_bias and nn_level_shift
--------------------------

**Level-shifter delays and crossing.** With plain output inverters (NMOS 1u, PMOS 3u), Q rose in
0.9 ns but fell in 3.1 ns, and Q and QB crossed at 2.9 to 3.1 V. Each latch node falls fast through
its NMOS but rises slowly through the weak latch PMOS. Output inverters with a low threshold
(NMOS 2u, PMOS 1u) bring the skew to 0.2 to 0.5 ns and the crossing to 1.3 to 2.1 V.

**No hv inverter on VDDL.** An hv PMOS inverter on VDDL has about 0.18 V of overdrive at ss,
-40 C and would charge the second input gate in tens of ns. The second input NMOS is driven at its
source from IN instead, with its gate on VDDL.

**Level-shifter margin is set by V_TN.** Widening the input NMOS from 4u to 8u, or lengthening the
latch PMOS, moved the trip point by about 10 mV, because the NMOS turns on steeply just above V_TN.
The margin is about VDDL - V_TN, 0.36 V at ss, -40 C with VDDA 3.6 V.

**Bias mirror in triode.** With the cascode four times narrower than the mirror device, the mirror
device sat at 50 mV and the sinks moved by 1.2 to 1.7 % over their range. A cascode six times
wider than a long 2u/8u mirror device sets 0.4 V there and 0.2 to 0.4 % regulation.
