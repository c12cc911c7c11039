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

nn_filter
---------

**Phase margin read at the amplifier's break.** The first margin read 424 degrees. With the loop
broken at OUTS and C1 left in place, C1 closes a positive loop around the open amplifier (up to
+41 dB near 11 kHz), so the phase of the broken loop climbs past 180 degrees below crossover. The
phase at crossover is now taken into (-180, 180] before the margin is computed. The margin is then
a reading at crossover only, where the C1 path is 33 dB down; the closed filter was also stepped in
a transient and showed about 4 % overshoot and no ringing.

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
