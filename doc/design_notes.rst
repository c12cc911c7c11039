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
FB gave 46 uV of apparent offset at tt. Holding reset for 30 us and taking the ratio over its last
5 us, with OUT near 0.5 V, the same run read 11 uV.

**Settling windows too short for the 0.1 mV rule.** The loop settles with a time constant of about
9 to 12 us, so a 250 mV step still moves by more than 0.1 mV over 25 us after 75 us. The gain
testbench first held each level for 100 us of chopping (500 us in all), and the step testbench
waited until 100 us before its first step. Both now settle the start, and the gain testbench each
level, frozen in A with the clock stopped (see "Frozen phases with the clock stopped" below).

**Simulator tolerance.** With reltol 1e-4 a 200 us chop run took 5 minutes. At reltol 1e-3 it took
half as long, and at tt the offset moved from 11.2 to 10.55 uV and the output error from 0.0210 to
0.0204 %, so the testbenches run at 1e-3.

**Operating point with the logic's outputs low.** Every whole-circuit testbench started from
ngspice's transient fallback: dynamic gmin, true gmin and source stepping all failed. At the
operating point d_cosim has not yet run the RTL, so PHA, PHB and PHC are low, every input-chopper
switch is off and the pair gates G1 and G2 have no DC path (the "singular matrix" at the filter's
node X is a side effect). A copy of the chop testbench with constant frozen-A phases in place of
the bridge converged by dynamic gmin, and neither the bridge's undefined level nor a .nodeset on VI,
OUT, G1 and G2 helped. ``rshunt=1e12`` gives every node the 1 TOhm path that junction leakage gives
on silicon, and the operating point now converges by dynamic gmin. At tt the chop testbench's
offset moved from 7.53 to 7.30 uV and its output error from 0.01436 to 0.01435 % (``signoff sim
signoff/narrow_null.toml chop --corner tt`` with and without the option). On 3 of the 33 chop runs
of the sign-off (tt sample 7, fast_hot samples 5 and 7) gmin stepping still fails and ngspice falls
back to its transient start; 100 GOhm mended one of the three and not the others, so the option stays
at 1 TOhm, where its current at VI is under 2 pA (0.02 uV at the input). The phases still start
low, so OUT starts near a rail and comes back in frozen A within about 30 us. No figure depends on
that start: the divider ratio is refused unless OUT and FB fit a lagging divider, and every settled
value is refused while its 2 us means still move.

The three runs that fell back had one thing in common with every other start: at the operating
point the loop was closed through the filter while the pair gates hung on 1 TOhm, so each sample's
offset decided where the operating point had to find a balance in a loop of very high gain. Since
the VI hold, HOLD_N is low at the operating point like every other logic output, so VI sits on its
start level, FB on SENSE_P, and the loop is cut at VI. Operating points of the chop testbench at
the three failing seeds (tt sample 7, fast_hot samples 5 and 7, run as ``op`` on the sign-off's own
deck and netlist) now converge by dynamic gmin, with OUT at 0.45 to 0.58 V, and no whole-circuit
testbench of the sign-off falls back. The sign-off still notes a fallback in the level shifters'
own testbench at slow_cold, in the DC sweep of the trip point that starts it: each latch there is
bistable and gmin and source stepping find neither state. Nodesets on the latches' nodes mended it
at VDDA 3.0 V or at 3.6 V but never at both (``signoff sim signoff/narrow_null.toml level_shift
--samples 0``, with and without ``--at vdd=3.6``), so the testbench has none. The trip point read
0.7205 V at slow_cold with and without them, and the other figures come from the transient's input
edges, each of which sets every latch.

**Divider ratio taken while OUT still moved.** To save run time the chop testbench first released
reset at 20 us and took its divider ratio over 15 to 20 us. OUT was still rising at 19 mV/us there,
the divider lagged it, and the ratio read 10.0026 against 10.0000 when settled, so the offset at tt
read 20.2 uV against 7.5 uV. On mismatch samples frozen A starts from a rail and settles later, and
at slow_cold the same error gave offsets of 28 to 181 uV on ten samples whose offset was under
15 uV. The divider's lag is 7 ns at fast_hot, 12 ns at tt and 17 ns at slow_cold, so the ratio is
now fitted as FB = (OUT - lag dOUT/dt) / ratio over the last 10 us of a 40 us reset, and refused
when the fit leaves more than 0.1 uV rms at FB (as it does while OUT slews from a rail). On the 33
runs of the sign-off the fitted ratio over 30 to 40 us and over 40 to 50 us agreed within 5e-7.

**Run time.** A whole-circuit transient costs about 0.45 to 0.85 s of CPU per simulated
microsecond, set by the 8 MHz clock's breakpoints rather than by the step limit. On a 40 us chop
run at tt, ``tran 10n`` with a 10 ns maximum step took 20.1 s and ``tran 100n`` with none took
18.5 s with the same figures; a sine clock (6 s) stopped the chopping and was not kept. The
clock's own edges are the larger part: an analog pulse puts a breakpoint at each corner of its
edges, 64 in every chop period, and ngspice restarts with small steps at each. An XSPICE digital
oscillator straight into the logic, with its edges where the pulse crossed the logic's threshold,
took 30 % less CPU time on the chop testbench at tt with its figures within 1 %, but in the whole
sign-off 18 of the 95 transients stopped with "timestep too small" (at a phase line, a mode line
or SENSE_P). d_cosim had reported "XSPICE time is behind vtime" in 13 of those and in all 77 that
finished: the compiled RTL cannot step back, and with the oscillator XSPICE steps back behind a time
to which the RTL has already run. The powerdown testbench at tt, slow_cold and fast_hot gave no such
report with the pulse, so the pulse stays. The kit buffers on the four mode lines are
left out instead (the bridge drives those level shifters itself): their devices are evaluated at
every time point although the lines change only between modes, and the chop testbench at tt
(``signoff sim signoff/narrow_null.toml chop --corner tt --samples 0``, two decks, with other runs
beside it) took 272 s of CPU in place of 339 s and read 6.07 in place of 6.09 uV and 0.01202 in
place of 0.01206 %. The other savings come from shorter runs, which the
settled-value checks allow. The table gives each changed testbench at tt, before and after, on
the schematic (wall time of one run with six to nine runs at once on eight cores), with the pulse
clock.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Before
     - After
     - Figure before
     - Figure after
   * - chop
     - 200 us, 174 s
     - 110 us
     - 0.01436 %, 7.53 uV, 0.0131 mV pp
     - see the results in the README
   * - gain
     - 520 us, 429 s
     - 500 us, 425 s
     - 0.0267 / 0.0179 %
     - 0.0269 / 0.0183 %
   * - step
     - 350 us, 302 s
     - 300 us, 217 s
     - 32.48 us
     - 32.48 us
   * - psrr
     - 300 us, 271 s
     - 260 us, 186 s
     - 73.48 dB
     - 72.88 dB
   * - testmode
     - 800 us, 295 s
     - 760 us, 262 s
     - 0 / 0 us (nominal)
     - 0 / 0 us (nominal)
   * - startup
     - 420 us, 358 s
     - 220 us, 182 s
     - 54.36 us
     - 54.36 us

The modes have since lengthened three of them, for reasons given under the modes below: step to
320 us, startup (which now also powers down and wakes) to 300 us, and psrr, shortened to one 10 kHz
cycle, to 190 us.

**Sign-off time with the modes.** The modes brought 36 more whole-circuit transients (gain20 6,
offset20 9, settling20 3, psrr_top 3, startup_low and wake 9, pd_current and pd_out 6) and 10 more
in the faults' reruns, and a time point costs more: the chop testbench at tt took 35718 time points
where the circuit before the modes (cc52132) took 38869, but 272 s of CPU for its two decks against
186 s, each measured with eight or more other runs beside it. The static shifters, the hold and
power-down switches, the tap switches and C_I's transmission gate are evaluated at every Newton
iteration. With eight runs at once on eight cores each run also
takes about twice its time alone. The ``.ci/run`` of 0b32458 therefore took 4570 s on eight cores,
4208 s of them for the whole circuit's rows, against 1131 s for the whole ``.ci/run`` of cc52132
before the modes. That misses the 25 minutes that the architecture asks, and a two-core machine
would take roughly four times as long, over CI's 120 minutes. The largest parts are the gain
testbench (12 runs of 500 us, each about 14 minutes with seven other runs beside it), the chop
testbench (43 runs of 110 us, about 2.6 minutes each) and the start-up testbench (12 runs of
300 us).

**Frozen phases with the clock stopped.** A chopping microsecond of the whole circuit costs about
400 time points at tt. About 190 of them come from the clock's edges, where ngspice restarts with
small steps at every corner of the pulse, and the rest from the four phase changes of each period.
A frozen microsecond with the clock running still pays for the edges. The clock reaches nothing but
the logic, through the bridge, so the testbenches stop it while the phases are frozen and the logic
holds: ngspice then sets no breakpoints, and the analog circuit sees exactly the same phases. The
test-mode testbench at slow_cold on its three samples read the same settling times (13.96 to
22.46 us), steps and raw offsets with the clock stopped between mode changes as with it running
(``signoff sim ... testmode --corner slow_cold``, two decks), in 27 s a run in place of about 190 s.
Each testbench now stops the clock wherever it can:

- testmode: the clock runs through reset and for 6 us around each mode change. The windows are
  150 us, since the 2 us means of every sample at slow_cold stayed within 0.1 mV over 100 us after
  130 us.
- chop: the frozen start runs with the clock stopped from 5 to 28 us, and chopping starts at
  30 us. The divider ratio is fitted over 20 to 30 us, where OUT still moves by up to 1 mV/us,
  which the fit's lag term takes.
- gain: each level settles for 100 us frozen in A, then chops for 40 us and is read over the last
  25 us, which must show chopping. With 45 us of chopping the 2 us means held still 25 to 34 us
  after chopping began, at every corner and both gains. At fast_hot the figures read 0.0625 and
  0.0183 % at gain 10 and 0.128 and 0.040 % at gain 20, against 0.066, 0.020, 0.138 and 0.045 % with
  500 us of chopping.
- step and psrr: the start from reset settles frozen, and chopping starts at 60 and 80 us. The 2 us
  means before the step held still 28 to 43 us after chopping began. The psrr testbench first
  started chopping at 50 us, and at the top of the range the step from frozen A to chopping
  (0.1 mV) was still decaying in the Fourier window, which moved the figure by 0.3 dB when the
  window moved by 4 us. The ripple now starts 20 us after chopping does and is read from 30 us.
- powerdown and startup: the clock stops once power-down holds the logic.

The start-up testbench then ended at 230 us (245 us since the power sequencing moved its power-down
later) and takes its final value over its last 50 us, with the
same 50 us as its settled check (the step testbench uses 40 us). Read that way, the 12 start-up
runs of a 300 us sign-off gave the same settling and wake times within 0.1 us and final values
within 9 uV.

The transients also integrate trapezoidally in place of gear, which takes a sixth fewer time points.
On the chop testbench at the three corners, nominal and on three samples at each gain, the offsets
moved by 0.04 to 0.66 uV and the ripple by under 0.002 mV, and every run finished.

**Clock stopped through the supply ramp.** The start-up testbench first stopped the clock from 5 to
18 us as well, while reset held the logic. In the first sign-off with trapezoidal integration its
nominal run at tt stopped at 11.8 us with "timestep too small" at SENSE_P, just after the supplies
had ramped. Gear for that testbench alone did not mend it: the clean-clone ``.ci/run`` of a1cc366
stopped the same way at fast_hot on sample 3 at 10.8 us, with gear. Both runs finished, with either
method, once the clock ran through the ramp and reset (46.76 and 38.68 us at tt, 63.68 and 55.56 us
on that sample), so the clock now stops only in power-down, and the testbench integrates
trapezoidally like the others.

**Sign-off time after the frozen phases.** The clean-clone ``.ci/run`` of c1584b4 on eight idle
cores printed 1321 s of wall time and 8945 s (149 minutes) of CPU time, against 2332 s and
269 minutes at 91bd993, and a second run of the same testbenches (644ef9a) 1381 s and 9452 s.
Reading each gain level after 40 us of chopping and starting the step testbench's chopping 10 us
later brought the ``.ci/run`` of aa2ab3b to 1275 s and 8549 s (142 minutes). There the whole
circuit's rows took 1096 s and its faults 98 s. Summed over the runs of each testbench (wall time,
eight runs at once): chop 2399 s (43 runs), gain 1763 s (12), startup 1653 s (12), step 1066 s
(6), psrr 557 s (6), testmode 105 s (9), and the model's command bench about 280 s for its two
samples. A second clean-clone run of the same testbenches (508d92e) took 1357 s and 9246 s
(154 minutes), so the CPU time sits at the 150 minutes aimed at and is over it on some runs. A new
whole-circuit testbench or row needs time taken from these first. The largest remaining parts are
the 43 chop runs, each of which chops for 70 us (90 us at gain 20) because the step at OUT from
frozen A to chopping (the raw offset times the gain) must settle before the 20 us window (the
slowest sample needed 54 us at gain 10 and 62 us at gain 20 from the start of chopping), and the
start-up runs, which chop for about 180 us to show the start, the wake and a settled final value.

**Sign-off time with the blocks drawn.** With the four leaf blocks extracted, the VDDL watch and
the shifters' pull-downs, and the reset's hold counted in every testbench, the whole-circuit
configuration took 2045 s of wall time and 12,424 s of CPU time on eight cores (``signoff run
signoff/narrow_null.toml`` of 2d5bf78, while other block runs shared the machine at its
start), against 1194 s of wall time before the blocks were drawn (aa2ab3b). On the chop testbench at tt, nominal and at VDDA
3.6 V, the extraction adds 16 % (gain divider 6.6 %, shifters 4.8 %, C_I none) and the watch and
pull-downs 8 % of CPU time (``signoff sim signoff/narrow_null.toml chop --corner tt --samples 0``
on copies with layout keys or devices taken out, run side by side). The clock's pulse source is the largest single cost: nothing analog loads it, but
every corner of the pulse sets a breakpoint on the whole circuit. Three ways of taking it off the
analog side were tried, and none held:

- A ring of one NOR gate on the digital side, running while the testbench's CLK line is high, with
  every step bounded at 50 ns. The whole-circuit configuration took 1207 s and 7,844 s (979995b),
  but 9 of its runs stopped with "timestep too small" within a few nanoseconds of a phase change
  (at PHC, PHA, TAP10, NOL or SENSE_P), and under the shared-tap fault two psrr runs gave no
  figure. d_cosim also printed "XSPICE time is behind vtime", where ngspice took back a step after
  the logic had seen a clock edge in it.
- The same with 5 ns edges on the logic's outputs and the clock's edges 20 ns away from the
  stimuli's breakpoints. The failing step, start-up and gain runs then finished, but the nominal
  chop run at tt stopped at 45.1 us. With gear integration no run stopped, but a gain run took
  274 s against 155 s with trapezoidal integration, more than with the analog clock.
- Trapezoidal integration damped (``xmu=0.4``): the nominal chop run at tt stopped at 2.26 us.

The clock stays an analog pulse, and the sign-off time stays over the 25 minutes and 150 CPU minutes
aimed at; ``signoff/pending`` lists it.

With the VDDA good detector and READY in the circuit and the power-sequencing testbenches (sag,
late VDDA, slow and fast VDDL ramps) added, ``.ci/run`` of 1ccb366 took 3427 s of wall time and
19,552 s of CPU time on eight cores with an empty HOME: the whole-circuit configuration 2173 s, the
fault runs 943 s. Summed over its runs, chop took 4690 s, start-up 3812 s, gain 2954 s, step 1635 s,
late VDDA 884 s and psrr 865 s; of the fault runs, the two that aim at READY took 1049 s and 1214 s.
On two cores that CPU time alone is about 163 minutes, over CI's 120.

**CI stopped among the planted faults.** CI's run of 71beafc, which changed documents only, was
stopped at its limit of 7200 s while the whole circuit's planted faults ran. A clean-clone
``.ci/run`` of the same commit on a machine that ran every testbench 2 to 2.7 times slower than the
run of 1ccb366 took 8879 s of wall time and 46,230 s of CPU time: 4998 s for the whole circuit's
rows and 3239 s for its faults. The rows kept eight runs going almost to the end. The faults did
not: signoff runs each fault's corners two at a time, so the faults took as long as their slowest
pair, and three faults were aimed at long testbenches. VDDA_OK's strap ran the late-VDDA testbench
at tt (2245 s) beside slow_cold (1197 s), then fast_hot (961 s); READY's, the start at the top of
the range (1921 s at slow_cold, then 843 s); the shared gain tap, the psrr testbench at the top of
the range (1217 s, then 513 s). From 1752 s on two runs were going, and from 2884 s one. Each of those
faults, and the two cheaper ones that still ran a whole-circuit transient, now has a short aim that
turns from pass to fail under it, found by running the aim on a patched copy:

- VDDA_OK's strap: ``vdda_good_off``, a new row on nn_vdda_good swept alone from 0 V to the
  corner's supply with a 1 uA sink (testbench ``vdda_good``, seconds a run). Without the strap
  VDDA_OK rose at 2.285 to 2.605 V over the three corners and three samples; with it the row read
  0 V everywhere. (The block testbench with a VDDA ramp that placed the stack, above, was not kept;
  this one is.)
- READY's settle count: ``logic_bench``, whose testbench holds READY to its rule at every clock
  edge; with the patch it counted 56,770 failed checks, and both Icarus testbenches took 158 s.
- The filter's output gate: ``pd_current_cold``, two power-down runs at ff, -40 C, 3.6 V, in place of
  ``pd_current``'s six; 310 uA with the patch.
- Both gain-tap slips: nn_gain's own ``ratio_error`` (33.3 % and 51 to 222 %), in nn_gain's
  configuration, whose faults check then took 6 s. The shared tap gives the chop testbench no
  figure at all (OUT still moving), and a row without a figure does not count as caught, so the
  main function could not take it.

signoff starts the rows' runs in the order of the rows, so the project's rows now run longest first.
Replayed with 71beafc's run times on eight slots, they end after 4723 s against 4894 s in the old
order; the spec phase is bound by its CPU time (36,500 s over eight cores is 4564 s). The five drawn
blocks' configurations now run side by side (77 s for the five here) and the Python and RTL tests
on a core beside the sign-offs (278 s, 263 s of them the two Icarus testbenches). None of this
takes CPU time from the rows, so the 150 CPU minutes aimed at stay out of reach (``ci_time``). The
clean-clone ``.ci/run`` of 54b8cd1 on the same machine took 5544 s of wall time and 39,967 s of CPU
time: 4884 s for the rows and 302 s for the faults.

**Slow start at the bottom of the range.** At the bottom of the range (SENSE_N at -50 mV, 10 mV
in) OUT's target is 50 mV above VSS, and the filter only works once VI is above its level shift
(0.61 V at fast_hot to 0.73 V at slow_cold). From the supply ramp C_I is empty, so VI starts far
below that window. Below it OUT sits at its floor, 9 to 19 mV above VSS, and what drives the loop is
only the OTA's answer to OUT's distance from its target divided by the gain: Gm x (50 mV - floor) /
10, about 0.3 to 0.4 uA into 80 pF, which needs about 150 us to lift VI through the dead zone. The
start-up testbench at tt with ``--at vsn=-0.05 --at vin=0.01`` and a 450 us run settled 124 us after
the ramp, against 57 us at 50 mV in, and mismatch samples at fast_hot took up to 145 us (that slow
climb was first read as an unstable balance, and the gain testbench's first level was stretched
to 200 us for it). The fix holds VI inside the window while reset is held and for 96 ticks after
power-down (in power-down itself the filter's sources are off): nn_filter drives VI to 1.44 times its level shift (OUT near 0.3 V), from eight unit sources into 24.2 kOhm
of the same rppd, and nn_gain puts FB on SENSE_P and opens both taps, so the OTA sees no input and
the start level does not carry its output current. The same run now reads 58.9 us, and the gain
testbench's levels are back to 100 us each.

The start-up testbench enters power-down 90 us after the supply ramp, so it can show a start of up
to about 90 us. A slower start gives no figure, and its row fails rather than passes.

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

**Noise floor set by the mirror.** With a 55 uS pair and the NMOS mirror at gm/ID near 10 and
8 uA, the OTA's own input-referred floor was about 41 nV/rtHz from 10 to 500 kHz at tt, and the
mirror added more noise than the pair. The pair is now 128/4 um at a 20 uA tail (gm 108 uS at tt),
the mirror 64/24 um at 13 uA (gm/ID about 6) and the PMOS sources stay at gm/ID 5. C_I doubled to
80 pF, so the loop still crosses near 20 kHz (19.6 kHz and 68 degrees at tt). The whole circuit's
supply current at tt rose from 108 to 118 uA.

**Noise read from the closed loop.** The first noise testbench read the closed loop's
input-referred density, which climbs past the loop's bandwidth (12.6 uV/rtHz at 500 kHz), so folding
it by the chopper would have meant nothing. The testbench now holds VI with a source, reads the
OTA's output current noise through that source, divides by Gm and keeps the divider's resistance at
FB. The chopped estimate folds this frozen-phase density at the odd harmonics of f_CH.

**Cascode in triode at the low end of VI.** At fast_hot with SENSE_N at -50 mV and 10 mV in, OUT is
50 mV and VI sat 0.45 V above it, where the output cascode was 22 mV into triode, and the gain error
was 0.815 %. The fold nodes were raised to about 0.45 V (narrow, long VBNC diodes) and the filter's
level shift to 0.6 V, which still left 0.534 % at fast_hot, because the shift there was only
0.545 V (rppd at bcs and 100 C) while the fold node sat highest, at 0.50 V. A 67.5 kOhm level-shift
resistor gives 0.61, 0.67 and 0.73 V at fast_hot, tt and slow_cold, so VI spans 0.65 to 1.93 V, and
the gain error at that point is 0.069 % on the schematic. The core testbench's window is now 0.65 to
1.9 V.

nn_core layout
--------------

**Threshold probe lost in the extracted netlist.** The core testbench read the pair's threshold
from ``@n.x1.xmp1...[vth]``, and the extracted netlist renumbers its devices, so every run on the
layout stopped with an ngspice error. The testbench now biases a copy of XMP1 from the pair's gate,
tail and fold-node voltages and reads the copy's threshold. The fold margin on the extracted core is
the same as on the schematic at every corner.

**Extracted core twice as slow.** Magic writes every finger as a device of its own, so the extracted
core has 160 MOS instances where the schematic has 36, and a whole-circuit run took 2.1 times as
long (a 30 us chop run at tt: 21.0 s of CPU against 9.9 s with the fingers merged, with the same
6550 time points). A sign-off run of the whole circuit was still in its gain runs after 34 minutes
and was stopped. ``narrow_null/fingers.py`` merges each group of fingers with the same nets, model
and length back into one device with the summed width and junctions, and the whole-circuit
configuration simulates that netlist; signoff matches it against the schematic and against Magic's
capacitance. The core's own configuration still simulates Magic's netlist as it is.

**Latch-up check in the core's own configuration.** In a configuration of kind analog a command
testbench must read the simulated netlist, and our LU.b check reads only the GDS, so it could not
be judged there. It runs in the whole circuit's configuration instead, on the same GDS, with its
row at zero.

**Wide-line spacing rules.** The specification asks for the spacing beside a wide line (M1.e,
M1.f, Mn.e, Mn.f, TM2.bR) to be measured by a script of our own as well. Those rules are in the
kit's deck that signoff's DRC runs on every drawn block, and each flags a too-close line beside a
wide one, so we write no second copy of them. This is a statement about the sign-off, not an unmet
figure, and it is no longer kept in ``signoff/pending``.

Drawn leaf blocks
-----------------

**Tap units in the middle of the divider.** nn_gain is drawn as 40 equal halves in four rows of ten,
with a dummy column at each side. With the halves of R19 and R20 in the central 2 x 2 block, no
meander through neighbouring halves covered the other 36. Their halves now sit point-symmetric
about the centre at the top and bottom of the two middle columns, and R1 to R18 fill the rest as
one meander, so the top string, R19 with R20 and R20 alone all keep the array's centroid.

**Small metal under lone vias.** The divider's first DRC flagged M2.d and M3.d at the lone via
stacks of R20's riser, TAP20 and the tie's rail vias, and M2.b where the tie's first Via1 sat
0.3 um beyond its Metal2 strap. The stacks got landing pads, and the rail moved onto that via.
The kit module's ``ptap`` and ``ntap`` with a single rail also drew a 0.12 um2 Metal2 strap, under
the 0.144 um2 of M2.d, so the tie row now draws a lone rail's strap at least 1 um long.

**MIM area.** MIM.g allows at most 5625 um2 a device, and each 81.5 um square of C_I is 6642 um2.
Every square is drawn as two 81.5 x 40.75 um units, and the schematic gives each square as two
such units (``m=2``).

**TopMetal1 beside the MIM plates.** With the top-plate buses 0.8 um from the MIM edge, they came
1.23 um from the TopMetal1 plates inside it, under the 1.64 um of TM1.b (48 markers). The buses
now sit 1.25 um off the MIM edge.

**Released half of C_I at the integrator's operating point.** At gain 20 the integrator's own
testbench has the half of C_I between two switches that are off, and ngspice found the operating
point only through its transient fallback. The testbench puts 1 TOhm on every node, as the
whole-circuit testbenches do.

**Shifter cells.** The n-well tie sat 0.3 um from the well's edge, where NW.e1 wants 0.62 um inside
thick oxide, and the two mirrored PMOS rows left a 0.24 um pSD gap at the cell's axis (pSD.b). The
tie is set in by 0.65 um, and one pSD covers both rows. A configuration that lists only one of the
two shifters cannot run ``benches/level_shift.sp``, which holds both (ngspice stops on the unknown
subcircuit), so each shifter has a testbench of its own, both on one shared include
(``benches/include/shift_rails.sp``).

**Our LU.b check in a block's own configuration.** A command testbench in a kind analog
configuration needs the cell that it measures, and signoff then refuses figures from a command that
never reads the extracted netlist. The LU.b check reads only the GDS, so it runs once in the
whole-circuit configuration, over every drawn block's GDS.

nn_filter
---------

**Tail headroom at the top of VI.** The larger level shift costs the filter's first stage its tail
headroom at slow_cold. With VI at 1.93 V (OUT at 1.2 V) the tail keeps 0.21 V against the 0.3 V of
the plan's budget, and OUT still follows VI within 0.82 mV there (filter testbench at slow_cold),
because the tail is one device at 10 uA.


**Supply rejection at the top of the range.** With 110 mV in and SENSE_N at +50 mV the psrr
testbench read 60.7 dB at fast_hot, 63.9 dB at tt and 66.5 dB at slow_cold, against 72.7 dB at tt
at the row's mid-range point. The filter's bias comes from a sink in nn_bias whose drain, the IPB
pin, sat about 1.2 V under VDDA. That sink has about 185 MOhm of output resistance, so 1 V of ripple
moved its current by 5.5 nA, every unit source of the filter followed, and the level shift's
67.5 kOhm put about 0.7 mV/V of it on OUT. At 10 kHz the loop gain is only about 2, so the loop
takes little of it off. XNIP, an NMOS cascode in nn_filter, now holds IPB near 1.2 V above VSS, with
its gate set by two diodes from a unit source of the filter's own bias. The same point at fast_hot
reads 79.2 dB (``signoff sim signoff/narrow_null.toml psrr --corner fast_hot --samples 0``), and
the project row ``psrr_top`` holds it at every corner.

**Filter noise left out of the estimate.** The noise testbench first held OUT with an ideal
source, so the filter's noise never reached the figure, although the loop gain at 10 kHz is only
about 2. With a closed-loop ``.noise`` frozen in A beside the OTA's own, the parts outside the OTA
read 26.4 nV/rtHz at 10 kHz at tt, as much as the chopped OTA (26.9 nV/rtHz), and the estimate rose
from 28.6 to 37.7 nV/rtHz against the stretch limit of 40. Most of it is flicker noise of two
sources that no chopper reaches: XMPB, the unit source that every source of the filter copies
(18.4 nV/rtHz at the input), and XMPL, the level shift's source (13.0 nV/rtHz), with about 7 nV/rtHz
from each of nn_bias's reference and filter sinks (``noise_loop.raw`` of ``signoff sim
signoff/narrow_null.toml noise --corner tt --samples 0``, each device referred by the loop's gain).
Longer unit sources would lower it but cost headroom at VDDA 3.0 V, and the row is met at every
corner, so the sizes stay.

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

Modes: power-down, hold and gain 20
-----------------------------------

**Mode lines named like their ports.** The first top level named the VDDA side of each new level
shifter after its VDDL port (pd for PD, g10 for G10). SPICE names are not case-sensitive, so each
of those shifters had its input and output on one node: PD read 0.39 V and VI was never released.
The VDDA-side nets are now off and on, run and hold, tap10, tap20 and tap20b.

**Output device's gate pulled high in power-down.** The first power-down pulled G2 up to VDDA, so
that XMNO itself would hold OUT at VSS. G2 is also the drain of the pair device XMPP, whose gate Y
sits at VSS in power-down, so XMPP conducted backwards into the tail (its well is the tail itself),
XMPN carried that current into D1, and the first-stage mirror sank it again from G2: 191 uA from
VDDA in power-down at tt. G2 and OUT are now pulled down by NMOS switches, and the same run read
27 nA. A patch that puts the pull-up back is the planted fault of power-down
(``tests/faults/nn_filter_output_gate_high.patch``); it read 147 uA at slow_cold.

**Start level against the testbenches.** OUT's start level was first near 0.13 V, close to the
bottom of the range. The testbenches at 50 mV in then started 370 mV from their final value, and the
chop testbench's frozen window before 40 us was still moving. Near 0.5 V, the wake at the bottom of
the range left the start-up testbench's last 100 us moving by 0.17 mV, so it gave no figure. Near
0.3 V (1.44 times the level shift) both settle in time.

**Hold counted after every reset.** The first hold counter in nn_clock was cleared while the reset
synchroniser was low, so VI stayed held 12 us after every reset as well as after power-down, and the
start at the bottom of the range read 71 us at tt. Only power-down clears the counter now; reset
holds VI while it is asserted. That was undone later (see "Reset skipped the wake's hold" below):
a reset may be released just after a wake, so every release now waits the same count.

**Released half of C_I below VSS.** The half of C_I that gain 20 lets go was first switched on its
VSS side. While VI was held that plate sat at VSS, and when VI then fell to the bottom of the range
the floating plate followed it below VSS. At fast_hot its switch's junction and channel bled charge
back, so the gain testbench's first level at gain 20 with SENSE_N at -50 mV was still 5.8 mV high
and falling 0.1 mV/us 78 us after the start. The half is now switched on VI's side by a transmission
gate (under 650 Ohm over VI 0.6 to 1.95 V at slow_cold), so the released half keeps VI's voltage at
the change, and the same level is within 0.1 mV of its end 65 us after the start (gain20 reads
0.135 % there).

**psrr window after the hold.** With the ripple from 30 us and the Fourier window from 40 us, the
psrr testbench read 39 dB at fast_hot at the top of the range and 59.9 dB at its mid-range point.
From the start level OUT slews up at about 35 mV/us, because the OTA sources only the 3 uA of its
PMOS sources, and at 40 us it was still 2.6 mV from its final value. The decaying error leaks into
the 10 kHz term. The ripple now starts at 80 us and the window is one 10 kHz cycle, 90 to
190 us. At fast_hot (``signoff sim signoff/narrow_null.toml psrr --corner fast_hot --samples 0``)
the mid-range point read 79.6 dB against 79.5 dB over two cycles, and the top of the range 77.9 dB
against 79.2 dB: the start's decaying error leaks a little more into one cycle, so the figure errs
low.

**Gain levels of 80 us.** At slow_cold each level of the gain testbench was within 0.05 mV of its end
46 to 55 us after the step, but at fast_hot 59 us, so 80 us levels left the 2 us means moving
0.18 mV over the last 25 us and the run gave no figure. The levels are 100 us again.

**Released half of C_I at the stability testbench's operating point.** At gain 20 the stb testbench
fell back to ngspice's transient operating point at tt and slow_cold and found no crossover. The
half of C_I that gain 20 lets go has no DC path but its switch's leakage, which only fast_hot makes
large enough. The testbench now puts 1 TOhm on every node, as the transient testbenches do, and
reads 70.2, 65.9 and 73.7 deg at tt, slow_cold and fast_hot (``signoff sim
signoff/narrow_null.toml stb --corner tt,slow_cold,fast_hot --samples 0 --at g20=1 --at
vin=0.025``); the margins at gain 10 read as before (68.4, 63.7 and 72.2 deg).

**Step and wake windows.** In the first whole sign-off with the modes, the step testbench at gain 20
at fast_hot gave no figure. From the start level OUT settles with the loop's time constant of about
8 us (crossover 18 kHz), so from 200 mV away it needs about 75 us to come within 0.05 mV, and the
2 us means still moved 0.198 mV over the 40 us before the first step at 100 us. The steps now come
at 120 and 220 us and the run ends at 320 us; the same point reads 39.8 us (``signoff sim
signoff/narrow_null.toml step --corner fast_hot --samples 0 --at g20=1``). The start-up testbench
gave no figure on mismatch samples 1 and 3 at fast_hot at the bottom of the range: after the wake
at 105 us, OUT was still 0.27 mV from its final value at 170 us on sample 1, inside the last 100 us
of the 270 us run. The run now ends at 300 us.

**Offset at gain 20 at the slow crossing.** ``make crossings`` at ss, 100 C, 3.0 V gave no
``offset20`` figure on mismatch sample 3 of 3. The chop testbench holds frozen A until 40 us, and at
gain 20 the raw offset of that sample (about 0.9 mV at the input) left OUT 18.7 mV from its target
when chopping began. The loop there has its slowest crossover (14.1 kHz at gain 20), so the 2 us
means still moved 0.100 mV over the last 20 us of the 110 us run. Samples 1 and 2 read 1.0 and
1.5 uV. The chop testbench now chops 20 us longer at gain 20 (its window ends 90 us after
chopping starts, against 70 us at gain 10), and the measurement takes its window from the GAIN pin
and refuses a run that ends early. Run again at that crossing with the testbenches of aa2ab3b
(``signoff sim signoff/crossings.toml chop --corner ss_hot_3v0``), the three samples read 1.07,
2.67 and 1.63 uV, and the ten samples at gain 10 read 0.34 to 12.7 uV.

**Reset skipped the wake's hold.** A reset asserted in power-down and released 0.5 us after EN
rose let the loop run 0.9 us after EN, because the asynchronous reset loaded nn_clock's hold
counter as already counted. C_I was empty and the biases were still coming back, so the start-up
testbench with that sequence held OUT at its floor from 106 to about 205 us. A reset now clears the
counter, so every release of reset is followed by the same 96 ticks as a wake. The logic testbench
runs the sequence (HOLD_N rose 2 ticks after the release with the old RTL and 96 ticks now), the
reset testbench checks the hold after each of its resets (24,816 failed checks with the old RTL),
and the start-up testbench behind the ``wake`` row asserts reset in power-down and releases it
0.5 us after EN rises. Each testbench that starts from reset now chops only after the hold, so the
chop testbench starts chopping at 42 us and the powerdown testbench enters power-down at 30 us.

**Shifters with VDDL absent.** With VDDA up and VDDL at 0 V both input devices of every level
shifter are off, and the cross-coupled PMOS can only pull up, so both latch nodes rose. Every mode
line then read high: the hold switch and both tap switches conducted and tied SENSE_P into the
divider, and the phase shifters turned on every PMOS of the input chopper. A testbench with VDDA
ramped and VDDL and the logic's outputs at 0 V (``no_vddl``) read 138 uA from VDDA and 11 uA out of
SENSE_P at slow_cold, 234 and 19 uA at fast_hot, and at tt ngspice stopped with "timestep too small"
at IBIAS, whose clamp and sinks were both on. nn_vddl_watch now raises a line NOL while VDDL is
absent (an NMOS gated by VDDL against a 60 um long PMOS pull-up), and each shifter has a pull-down
on either latch node, of which the top drives one from NOL and ties the other to VSS. Each line so
falls to the level that power-down gives it: A on, B off, C high, PD high, HOLD_N, G10 and G20 low.
The pull-up draws whenever VDDL is up (80 to 280 nA over the corners in a DC simulation of the
device alone, not kept), which is now most of the power-down current (0.10 to 0.24 uA, against 13
to 32 nA before). With VDDL ramping 50 us after
VDDA (``signoff sim signoff/narrow_null.toml vddl_late --corner tt,slow_cold,fast_hot --samples 0``)
the VDDA current before VDDL was 1.1 to 7.9 nA, SENSE_P carried under 0.03 nA, and after reset OUT
settled to 99.97, 99.98 and 100.05 mV at 10 mV in.

**Planted faults of drawn blocks.** Once the whole circuit simulated the extracted gain divider,
C_I and shifters, four planted faults that patched only a schematic no longer changed what was
simulated; LVS alone saw them, and the first whole sign-off with the blocks drawn, which rebuilt
no layout under its faults, caught 3 of 7. Each of those patches now makes its slip in the schematic and the layout alike, LVS still
matches, and the configuration rebuilds the layouts under each fault. The strong latch needed
w=2 um at l=0.5 um (16 times the W/L) to stop the phase shifter at its worst supply pair: at
w=0.5 um and l=0.5 um it still reached both rails, with 2 ns delays.

**Testbench windows at the crossings after the reset's hold.** ``make crossings`` of b865bfc gave
two rows no figure. At ss, 100 C, 3.0 V the start-up testbench's wake at the bottom of the range
was within 1 % about 63 us after EN, but its 2 us means still moved 0.29 mV over the last 50 us of
the 230 us run; run to 300 us in a copy it read 66.4 us (limit 100 us). At fast_hot with SENSE_N at
-50 mV, 8 of 10 mismatch samples of the gain testbench were still moving 0.49 mV at the end of the
first level's 40 us of chopping, from a frozen-A level 3.1 mV above the target on sample 1. A first
level frozen 12 us longer gave the same 0.49 mV, so its chopping time is short, not its start. Both
are windows of the testbenches at points outside CI's corners, and the gain case stays open in
``signoff/pending``.

The runs of 1ccb366 at the crossings showed the same tail at ss, 100 C, 3.0 V in both the start
(245 us) and the late VDDA testbench (315 us): 0.28 mV over the last 50 us. Run 20 and 65 us longer
with the testbenches' ``stop`` parameter, they read a start of 85.4 us, a wake of 66.2 us and a
late VDDA settling of 72.0 us, within their limits; ``make crossings`` now passes those stops.

Power sequencing and READY
--------------------------

**The watch acted late and drew all the time.** The first nn_vddl_watch pulled NOL up through a
diode and a 60 um long PMOS. While VDDA ramped over 1 ms with VDDL absent, the shifters' latch
nodes followed VDDA and their NMOS switches conducted from about VDDA = 0.8 V, but NOL reached a
threshold only near 1.9 V, so SENSE_P sourced up to 11 uA and VDDA drew up to 7.9 uA at slow_cold.
With VDDL up the same pull-up drew 80 to 280 nA, most of the power-down current. The watch is now a
latch that starts tripped: a 100 fF capacitor lifts NOL with a fast ramp, its own PMOS (no diode)
with a slow one, and K is held down. A seed PMOS gated by OFF decides the trip and draws only while
the IP is on, so with the IP powered down the watch draws leakage alone. The force on the shifters,
NOLD, comes from a node that starts discharged, so it follows VDDA from the first volt of either
ramp. The planted copy of the old pull-up (``tests/faults/nn_vddl_watch_weak_pullup.patch``) is
caught by ``pd_no_vddl``.

**Charging current on the fast ramp.** Read through the ramps, the 10 us ramp gave 0.9 to 1.07 uA
out of SENSE_P and 1.3 to 1.4 uA from VDDA, about ten times the rows' limits. SENSE_P charges the
input pair's gates, whose channel follows VDDA: 1.4 pF a volt above 1.2 V, and about 2 pC near
VDDA = 0.7 V, where the channel forms. It is charge, not a path: between VDDA = 0.3 and 1.2 V SENSE_P
gave 1.96 pC on the 10 us ramp and 1.95 pC on the 1 ms ramp at tt, 1.96 and 1.96 pC at slow_cold,
and 1.98 and 1.73 pC at fast_hot (``signoff sim signoff/narrow_null.toml no_vddl --corner
tt,slow_cold,fast_hot --samples 0``, SENSE_N at -50 mV, commit c07e8f1). The rows therefore take the
1 ms ramp's 2 us means whole, where the charging current is about 5 nA and the 2 pC near 0.7 V
reads up to 84 nA, and the means after both ramps. The 10 us ramp is judged by the row
``no_vddl_switch``, the highest gate drive over SENSE_P of B's NMOS and of either tap switch, which
is what would let SENSE_P reach FB or the divider. That testbench runs both ramps in one deck.

**The reference at the start of a slow ramp.** With the 1 ms ramp the no_vddl testbench stopped at
6.4 us with "timestep too small" at IBIAS. The testbench's ideal reference pushed its current,
ramped with its supply, into a node that nothing could sink yet. The reference now starts once its
supply passes 1.5 V, as a bandgap would.

**The watch tripped below the shifters' limit.** The first watch tripped when VDDL fell to 0.70 V at
slow_cold with VDDA at 3.6 V, while the phase shifter's falling delay reached half the gap (62.5 ns)
at 0.88 V. In between, A and B could stall separately and join SENSE_P to FB. XMD and the seed XMS
are now scaled copies of a shifter's input NMOS and latch PMOS, with XMD's share 0.4 of the
shifter's, so the trip follows the shifters over the corners and VDDA. VDDL_OK falls at these
levels, from the sag testbench, against the VDDL at which the level_shift testbench's falling delay
reaches 62.5 ns:

.. list-table::
   :header-rows: 1

   * - Corner, VDDA
     - Watch trips (``sag.trip_v``)
     - Shifter's limit
     - Margin
   * - tt, 3.3 V
     - 0.853 V
     - 0.770 V
     - 83 mV
   * - slow_cold, 3.0 V
     - 0.918 V
     - 0.867 V
     - 51 mV
   * - slow_cold at 3.6 V
     - 0.980 V
     - 0.880 V
     - 100 mV
   * - fast_hot, 3.6 V
     - 0.778 V
     - 0.657 V
     - 121 mV
   * - fast_hot at -40 C (ff, 3.6 V)
     - 0.896 V
     - 0.762 V
     - 134 mV

The trips come from ``signoff sim signoff/narrow_null.toml sag --corner tt,slow_cold,fast_hot
--samples 0``, with ``--corner slow_cold --at vdd=3.6`` and ``--corner fast_hot --at temp=-40``,
and the limits from ``signoff sim signoff/narrow_null.toml level_shift`` at the same corners with
VDDL stepped by 10 mV (``--at vddl=...``), interpolated between the steps, on commit c07e8f1. The
watch's own block testbench, not kept, read the trip 35 to 55 mV lower than the release with VDDL
rising, which stays under 1.03 V at ss, -40 C, 3.6 V, so the lowest VDDL of 1.08 V never trips it.

**VDDL_OK from the wrong node toggled PD.** The first redesign took VDDL_OK from NOL. In the sag
testbench at tt VDDL_OK fell while NOL still crept up with VDDL, the logic then powered down and
took the seed away, NOL fell back, and PD toggled four times in 3 us; SENSE_P carried 432 nA over
one chop period. VDDL_OK now follows K, which moves only once the latch has decided.

**The force fought the logic's last steps.** NOLD first rose 2 us after NOL through CB's slow
discharge alone, which took 3.5 us at slow_cold and 9.5 us at fast_hot in the sag testbench, while
the logic needs about 2.6 us to walk its lines to their power-down levels. At ff, -40 C the
discharge is faster still. NOLD now rises once the logic has closed the hold (HOLD high), 2.56 to
2.67 us after VDDL_OK fell at every corner above, and CB's discharge (now 2 pF) only backs it up.

**Power-down charge through SENSE_P.** With the watch mended, the sag testbench read 126.5 nA out of
SENSE_P over the chop period in which the IP powered down at tt (limit 100 nA). When PD stops the
input pair's tail, the pair's tail node falls by about 0.35 V and the pair's gates, 1.4 pF in all,
follow it; their charge came back through A from SENSE_P and through the hold switch, 256 fC at tt,
160 fC at slow_cold and 183 fC at fast_hot. A normal power-down by EN does the same. nn_clock now
powers a running loop down in A with its tap still on, raises PD only then, and closes the hold 16
ticks later, so gate 2's charge comes from the divider. The same testbench then read 58 to 73 nA.

**The VDDA detector's first stack.** The first nn_vdda_good left its diode stack unconnected to the
bias sink, so the stack's node floated up on leakage and VDDA_OK rose between 1.4 and 2.6 V over
the corners. Joined to the 1 uA sink, three diodes of W/L 0.5 needed more than 3.3 V at tt; two of
1.5/2 um put VDDA_OK's rise between 2.18 and 2.69 V over five process and temperature corners and
VDDL from 1.08 to 1.32 V (a block testbench with a VDDA ramp, not kept).

**A planted VDDA_OK slip that the late start did not show.** With VDDA_OK strapped high
(``tests/faults/nn_vdda_good_tied_high.patch``) and VDDA ramping 13 us after the reset's release,
the late start still read 46 to 59 us at the three corners, no slower than with the detector (49 to
62 us), in the vdda_late testbench of that time. VDDL_OK follows the watch's K, which is low while
VDDA is absent, so the logic holds in power-down until the watch has VDDA and then runs the usual
hold: a fast VDDA ramp is covered twice. What only VDDA_OK covers is a VDDA that comes up slowly or
stops short, with the watch alive but the analog side not. The testbench now lets VDDA rest at
1.5 V, below VDDA_OK's threshold at every corner, for 60 us before it ramps on, and the fault is
aimed at ``ready_late``: with the strap READY rises during the rest.

**The start at the top of the range needs a longer run.** At 110 mV in with SENSE_N at +50 mV OUT
climbs 0.8 V from the hold's start level, and at tt and fast_hot its 2 us means still moved 0.24 and
0.50 mV over the last 50 us of the 245 us start-up run, so it gave no figure. The two READY rows at
the top of the range run 20 us longer (``stop = 265 us``).

**Operating point with the OK lines fed back.** The first clean-clone CI with VDDA_OK and VDDL_OK
in the logic lost the chop testbench's run at fast_hot on mismatch sample 8: ngspice tried the
operating point 17 times, each time gmin and source stepping failed and the transient fallback
succeeded, and then it stopped with "Too many iterations without convergence", so the offset and
ripple rows had no value there. At the operating point ngspice alternates between the analog
solution and the events, and each fallback moved the two lines that now feed the logic. With
either line driven from a fixed source the same deck converged by gmin stepping at once. The
whole-circuit testbenches now set ``noopalter``: the operating point is solved once and the events
settle in the transient's first step. The nominal chop testbench at tt read the same offset,
6.3303 uV, with and without it, and all ten samples at fast_hot ran (``signoff sim
signoff/narrow_null.toml chop --corner fast_hot``).

**The planted watch fault stopped the slow ramp.** In the same CI the planted weak pull-up was not
counted as caught: it left the watch untripped, the IP came on during the 1 ms ramp, and three of
the six no_vddl runs stopped with "timestep too small" at IBIAS when the latch flipped late, so the
row had no value to fail. The testbench now integrates with gear at reltol 1e-4 and bounds the slow
ramp's step to 1 us; under the fault every run then gives a value (6.9 to 89 uA from VDDA against
the row's 1 uA), and without it the rows moved by up to 3 nA.

**READY in the logic testbenches.** Three faults of the testbenches, not of the RTL, were met on the
way. A wait for READY that started at once after a mode change returned at once, because READY
stays high for the two edges the synchroniser needs; it now starts two edges later. A variable
declared with an initial value inside an ``always`` block of the reset testbench was initialised
only once in Icarus, so every release after the first reused the first one's ticks and the
512-tick check tested nothing; it is now set at the start of each pass. A power-down taken in on
the edge after the loop starts was expected with no gap, because the testbench read the taps before
that edge, when no tap was yet on. READY itself compares TEST and GAIN against copies that follow
only while it is low, so it cannot rise again on the edge that clears its count.

Loop model
----------

**Block testbenches drew other mismatch than the transistor run.** The first model testbenches
simulated each block on its own. On tt sample 1 the divider's ratio read 9.9584 there and 10.0042
in the chop testbench, because ngspice draws each device's mismatch in netlist order and the
standalone deck had its devices in another order. Every model testbench now holds the whole top
level in the chop testbench's order, with one connection opened (the filter on a node of its own,
or its input taken from the testbench), and the ratio then agreed to five digits.

**The filter's input loaded a ramping VI.** With OUT held and VI free on C_I, frozen A read
-404 uV against -326 uV in the whole circuit on the same sample. VI ramped at 0.5 mV/us, the
Sallen-Key lagged it by about 1.4 mV, and R1 carried 7 nA into VI, 70 uV at the input. The core
testbench now holds VI as well and takes the OTA's current itself.

**The Sallen-Key is no plain biquad above 1 MHz.** A biquad with a constant feedthrough left
errors of up to 96 % against the filter's AC response. Above about 1 MHz the current through R1
and C1 into OUT's rising impedance outweighs the biquad, so the feedthrough is s T / (1 + s / w1),
with T near 0.26 ns and w1 near 2 pi 10 MHz, and the fit is within 6 % from 50 kHz to 2 MHz.

**Spikes at OUT from charge that arrived at once.** Injected in one step, the input chopper's
charge gave spikes of 14 uV at OUT where the transistors showed 8.5 uV, and the model's ripple
read 36 % high. The charge reaches OUT through the divider over about 10 ns while the filter
amplifier answers within about 20 ns. It is now delivered after its measured delay, with a rise
and a decay fitted to the first 15 ns of the divider's current pulses (turn-on and turn-off edges
apart, because the turn-on pulses have a slow tail). The model then reads 11 to 22 % below the
transistors at typical (11.4 and 17.6 % on the row's two samples, 21.8 % on the nominal circuit).
The rest is mostly the deepest spike, at the end of phase A, which the model still makes about a
quarter too shallow.

**Charge at each PHC change read on a time grid.** The charges that each PHC change puts into C_I
first added up to -3.9 fC a period on tt sample 1, which made the model's residual offset -18 uV,
while the core testbench's own mean current gave -4.2 uV. The current was interpolated onto a
0.5 ns grid, which missed the sub-nanosecond spikes of the switches. Every charge is now taken from
the current integrated on the simulator's own time points, and the charges and the settled currents
add up to the testbench's mean current exactly.

Clock logic flow
----------------

**Power grid at 40 % utilisation.** The stock grid stopped with PDN-0185, because its TopMetal1
stripes need a core wider than 51 um. The floorplan is now at 25 % utilisation (a 100.8 um square).

**Density markers in the flow's DRC.** The kit's deck, as the flow's ``make drc`` runs it, also
checks global density. Without fill every one of its 15 markers is a density rule (Activ,
GatPoly, Metal1 to Metal5, TopMetal1 and 2), and with the flow's metal fill 13 remain, because the
flow cannot fill Activ or GatPoly. Density is a rule for the whole chip after its fill, so the
flow script runs the deck with its own switch ``densityRules=false``, and every other rule reads
0. This is written into the datasheet as a check that was left out.

**Per-corner slack.** The flow's final report gives one worst setup slack over all corners and no
hold slack in text. A hook after the final report writes the worst setup and hold slack at each
corner from inside the flow's last timing session (OpenSTA's scenes), and the script checks them
against the flow's own metrics within 1 ps.

**A race in the gap check.** The gap check of the logic testbench never fired on a planted fault
that let A rise on the edge on which B fell, because Icarus could judge the rise before it
recorded the fall in the same time step. Each rise is now judged 1 ps late, and the fault shows as
74 missing gaps.
