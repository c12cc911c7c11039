narrow-null datasheet
=====================

narrow-null is a chopper-stabilised current-sense amplifier IP on IHP SG13G2 (sg13_hv devices). It
amplifies the drop across a low-side shunt by 10 V/V, referred to the Kelvin pin SENSE_N, and
drives a 1.2 V ADC with 5 pF of load. It holds its input offset within 60 uV without trim, runs
from a 3.3 V supply that it shares with logic that puts no ripple in step with CLK on it, and takes
its 500 kHz chop clock from an 8 MHz logic clock. Two test pins freeze the chopper in either phase,
so the production tester can read the amplifier's raw offset. EN powers it down for the chip's IDDQ test
and its low-power states, GAIN selects 20 V/V for a shunt that carries half the current, and READY
tells the chip's ADC when OUT is valid.

Block diagram
-------------

::

   SENSE_P ──┐
             ├─ input chopper (A, B) ─ PMOS pair ─ folded cascode, output chopper (C) ─► VI
   FB ───────┘                                                                      │
     ▲                                          C_I 2 x 40 pF (nn_integrator), one half let go at gain 20
     │                                                                              │
     │     nn_filter: unity-gain Sallen-Key (80 kHz, Q 0.7) around a Miller two-stage,
     │     with a 0.67 V level shift in its feedback, so VI = OUT + 0.67 V;
     │     holds VI at its start level, and pulls OUT to VSS in power-down
     │                                                                              │
     └── nn_gain: twenty 2.55 kOhm rhigh units to SENSE_N, FB on the tap ◄──────── OUT
         2 units up (gain 10) or 1 unit up (gain 20), or on SENSE_P while VI is held

   CLK 8 MHz, RST_N, TEST[1:0], EN, GAIN ─ nn_clock ─ PHA, PHB, PHC ─ nn_level_shift x3 ─ A/AB, B/BB, C/CB
                    VDDA_OK, VDDL_OK ─┘   │  └─ PD, HOLD_N, G10, G20 ─ nn_level_shift_static x4
                                          └─ READY
   IBIAS 5 uA ─ nn_bias ─ the core's and the filter's bias currents and nn_vdda_good's, off in power-down
   VDDA above 2.2 to 2.7 V ─ nn_vdda_good ─ VDDA_OK
   VDDL low or absent ─ nn_vddl_watch ─ VDDL_OK low, then every shifter to its line's power-down level

The integrator closes the loop with a very large DC gain, so the closed-loop gain is the divider's
ratio, and the filter's own offset and level shift are divided by the OTA's gain. The input
chopper and the output chopper in the OTA's NMOS mirror move the pair's and the mirror's offset
to 500 kHz, where C_I and the Sallen-Key take it off as a small ripple.

The Sallen-Key is sized for Q 0.7. Its own testbench reads Q 0.709, 0.707 and 0.710 with its corner
at 79.2, 66.4 and 95.9 kHz at tt, slow_cold and fast_hot (``signoff sim signoff/narrow_null.toml
filter --corner tt,slow_cold,fast_hot --samples 0``, on the circuit of the table's run).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Range
     - Function
   * - VDDA
     - 3.0 to 3.6 V
     - analog supply; logic that shares it must put no ripple in step with CLK on it (see Supply and
       bias)
   * - VDDL
     - 1.08 to 1.32 V
     - logic supply of nn_clock and the level shifters' input side
   * - VSS
     - 0 V
     - ground and substrate
   * - IBIAS
     - 5 uA into the pin, pin at about 1.3 V
     - reference current, from a source of high output resistance to VDDA (see Supply and bias)
   * - SENSE_P
     - 10 to 110 mV above SENSE_N; 5 to 55 mV with GAIN high
     - shunt, high side
   * - SENSE_N
     - -50 to +50 mV
     - Kelvin return; carries the divider's current, 15 to 35 uA at full scale
   * - OUT
     - SENSE_N + 10 x (SENSE_P - SENSE_N), or 20 x with GAIN high; 0.05 to 1.16 V
     - to the ADC, 5 pF; at VSS in power-down
   * - CLK
     - 8 MHz, VDDL levels
     - chop clock source
   * - RST_N
     - VDDL levels
     - reset, active low
   * - TEST[1:0]
     - VDDL levels
     - test mode, see below
   * - EN
     - VDDL levels
     - high: on; low: power-down, which overrides TEST and GAIN
   * - GAIN
     - VDDL levels
     - low: 10 V/V over 10 to 110 mV; high: 20 V/V over 5 to 55 mV
   * - READY
     - VDDL levels, output
     - high once OUT is valid; low in reset, in power-down, while VDDA is not good, and for 64 us
       after a start, a wake or a change of TEST or GAIN

Supply and bias
---------------

VDDA may be anywhere from 3.0 to 3.6 V and VDDL from 1.08 to 1.32 V, independently of each
other, at junction temperatures of -40 to 100 C. The IP draws about 126 uA from VDDA at 3.3 V
and 27 C, the 5 uA of IBIAS included. IBIAS must be a 5 uA current into the pin from a source
that can sit at about 1.3 V. The supply rejection rows are met with an ideal reference current.
Ripple that the source passes from VDDA reaches OUT through the filter's bias, which no chopper
reaches, so the source needs a high output resistance to VDDA, as a cascoded mirror has; with an
uncascoded mirror on VDDA the PSRR row fails at slow_cold. The offset rows hold on a VDDA with no
ripple in step with CLK. Ripple at 8 MHz in step with CLK is turned into offset, and 20 mV pp of
it takes the offset over its 60 uV limit at tt, so logic that shares VDDA must not put ripple in
step with CLK on it. The chop clock is CLK divided by 16, so CLK must be 8 MHz for the
500 kHz that the loop and the filter are designed for. The divider's current (up to 35 uA) returns
through SENSE_N, so SENSE_N must be a Kelvin connection to the shunt's low side.

Power sequencing
----------------

VDDA and VDDL may come up, and go down, in either order, and either may come up slowly. Three
blocks see to it, and READY tells the chip when OUT can be used.

- nn_vddl_watch holds VDDL_OK high while VDDL is above its trip, which lies above the VDDL at which
  the level shifters stop switching in time, at every corner. Below the trip VDDL_OK falls, and the
  logic powers down as for EN low. Once the logic has closed the hold, the watch also forces every
  level shifter to the level that power-down gives its line, so the IP stays in its power-down
  state while VDDL falls further or is gone. VDDL_OK rises again once VDDL is 35 to 55 mV above the
  trip, and the logic then wakes as from power-down. Reset the logic whenever VDDL has left its
  range, as a VDDL power-on reset would.
- With VDDA up and VDDL absent, the watch forces the same power-down state from the first volt of a
  VDDA ramp, whatever the unpowered logic's outputs do: the bias currents are off, OUT is pulled to
  VSS, the phases hold A, FB sits on SENSE_P through the hold switch, and neither B nor a tap switch
  conducts.
- nn_vdda_good holds VDDA_OK low until VDDA passes 2.2 to 2.7 V (over the corners; swept alone with
  a 1 uA sink it rose at 2.285 to 2.605 V over the three corners and 3 samples, rows
  ``vdda_good_off`` and ``vdda_good_on``, ``signoff sim`` of the vdda_good testbench). While it is low
  the logic holds the loop as in reset, with PD left to EN, and READY stays low. While VDDA is absent
  VDDL_OK is low as well. When VDDA_OK rises, the loop gets the same 96-tick hold as a wake.
- The release of reset, whenever it comes, also starts that hold. READY rises 512 ticks (64 us)
  after the hold ends.

The figures below come from the sign-off run named under the electrical characteristics.

.. list-table::
   :header-rows: 1

   * - VDDA ramping and up, VDDL at 0 V
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - VDDA current, reference fed apart (row ``pd_no_vddl``)
     - 0.066 uA
     - 0.088 uA
     - 0.039 uA
     - at most 1 uA
   * - current out of SENSE_P, 50 mV in (row ``pd_no_vddl_sense``)
     - 61 nA
     - 86 nA
     - 31 nA
     - at most 100 nA
   * - gate drive of B's NMOS and the tap switches over SENSE_P (row ``no_vddl_switch``)
     - 0.16 V
     - 0.20 V
     - 0.22 V
     - at most 0.3 V
   * - OUT after the ramp
     - 0.34 mV
     - 0.21 mV
     - 0.61 mV
     -

Testbench ``no_vddl`` ramps VDDA from 0 V in 10 us and then in 1 ms, at SENSE_N = -50 and +50 mV,
with the logic's outputs at 0 V as an unpowered nn_clock leaves them. The currents are the worst of
the 2 us means through the 1 ms ramp and of the means over 30 to 40 us after each ramp; most of
what the 1 ms ramp shows is SENSE_P charging the input pair's gates, about 2 pC near
VDDA = 0.7 V. On the 10 us ramp that charge alone makes 0.9 to 1.1 uA out of SENSE_P and 1.3 to
1.4 uA from VDDA (1.4 pF a volt above 1.2 V), so that ramp is judged by the switches' gate drive
and by the state after it. SENSE_N carries the divider's current, as in power-down.

.. list-table::
   :header-rows: 1

   * - VDDL falling from its level to 0 V over 100 us while chopping
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - VDDL at which VDDL_OK falls (``sag.trip_v``)
     - 0.853 V
     - 0.918 V
     - 0.778 V
     -
   * - current out of SENSE_P, worst chop-period mean (row ``sag_sense``)
     - 65 nA
     - 58 nA
     - 73 nA
     - at most 100 nA
   * - time in which an A switch and a B switch both conduct (row ``sag_overlap``)
     - 0
     - 0
     - 0
     - 0
   * - VDDA current with VDDL gone, reference fed apart
     - 5.3 nA
     - 3.6 nA
     - 15 nA
     -

The worst chop period is the one in which the IP powers down: the input pair's gates follow its
tail node as the tail stops, and gate 1 takes its charge from SENSE_P. The watch forced the shifters
2.56 to 2.67 us after VDDL_OK fell.

.. list-table::
   :header-rows: 1

   * - VDDA late, 10 mV in, SENSE_N at -50 mV
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - from VDDA ramping on to its level to OUT within 1 % (row ``wake_vdda_late``)
     - 56.9 us
     - 51.1 us
     - 59.9 us
     - at most 100 us
   * - from EN rising, with no reset, to OUT within 1 % (row ``wake_en``)
     - 51.6 us
     - 40.1 us
     - 56.2 us
     - at most 100 us
   * - OUT's largest error while READY is high (row ``ready_late``)
     - 0.014 %
     - 0.003 %
     - 0.049 %
     - at most 1 %

Testbench ``vdda_late`` has VDDL up and releases reset at 2 us. VDDA ramps to 1.5 V 13 us later and
rests there for 60 us, as a slow ramp would, with VDDA_OK low and the logic holding; then it ramps
on to its level in 10 us. EN then goes low for 15 us and rises again with no reset.

With VDDL ramping 50 us after VDDA and reset released 10 us after VDDL is up, the VDDA current
before VDDL was 1.1, 1.2 and 8.1 nA at slow_cold, tt and fast_hot, SENSE_P carried under 0.04 nA,
and OUT settled to 99.98, 99.97 and 100.05 mV at 10 mV in (``signoff sim signoff/narrow_null.toml
vddl_late --corner tt,slow_cold,fast_hot --samples 0``, commit c07e8f1, outside CI).

Electrical characteristics
--------------------------

The table below is written by ``tools/datasheet_table.py`` (``make datasheet``) from the figures
of the whole sign-off run, ``signoff run signoff/narrow_null.toml``, of the ``.ci/run`` on a fresh
clone of commit 1ccb366 on 2026-12-26. It ended SIGNOFF PASS, with every row met and every planted
fault caught. Min and max are
over every corner and mismatch sample that the row holds, and typical is the nominal tt value (the
median where the row runs mismatch samples only).

.. include:: electrical.rst

The transient rows run the whole circuit at each corner, with nn_clock's RTL in d_cosim driving
the phases' level shifters through kit buffers and the mode lines' shifters straight from the
logic's output bridge (every line through a kit buffer in the sag testbench), nn_core, nn_gain,
nn_integrator and both level shifters simulated from their drawn and extracted layouts, and
nn_bias, nn_filter, nn_vddl_watch, nn_vdda_good and the top level from their schematics with
junction areas and wire-load estimates. The corners are
those of the limits file, which the generated corners table above lists with their process,
supplies, temperature and passives. Offset and ripple are given over 10 fixed-seed mismatch samples
at each corner; the test modes, the start, the wake and READY at the bottom of the range and the
offset at gain 20 over 3. The noise row is an estimate, because ngspice has no periodic noise analysis: the
OTA's own input-referred density from ``.noise`` in frozen phase A, folded at the odd harmonics of
the chop frequency, added in power to the density of everything outside the OTA (the filter, its
level shift and the bias), from a closed-loop ``.noise`` frozen in A at each corner's own VI and
referred to the input by the loop's gain. No chopper reaches that second part. The testbench prints
the two parts beside the total (``noise.en_ota_nv``, ``noise.en_filter_nv``).

The filter amplifier's phase margin (``amp_stability``) is read at 50 mV in, with OUT at 0.5 V. It
is lower toward the top of the output range.

Typical curves
--------------

The curves are drawn by ``tools/plot_datasheet.py`` (``make datasheet``) from the waveforms of the
same run, except the spectrum, which ``tools/spectrum.py`` draws from the model.

Gain error at each level of the input range, at each corner and both ends of the SENSE_N range,
at GAIN low (left) and high (right). The rows themselves judge the incremental gain between
neighbouring levels. The largest points, +0.12 % at 10 mV in at GAIN low and +0.28 % at 5 mV in at
GAIN high, both at fast_hot with SENSE_N at -50 mV, are 12 and 14 uV at the input, at the bottom
of the range where OUT is only 50 mV above ground.

.. image:: datasheet_gain_error.png

Input offset of every mismatch sample at each corner, with the core extracted.

.. image:: datasheet_offset.png

The 10 mV step from 50 to 60 mV and back, with the 1 % band.

.. image:: datasheet_step.png

Start-up from both supplies ramping, with reset released at 20 us, then power-down from 105 to
120 us with a reset in it, and the wake. The triangles mark READY's rises.

.. image:: datasheet_startup.png

The output spectrum of a 20 ms record at 50 mV in. It comes from the loop model, not from the
transistors, with the parameters of the nominal typical circuit (``make spectrum``), and was drawn
at commit a247f1f, before the modes; it has not been drawn again since. The chop tone
at 500 kHz is 0.52 uV peak at OUT, and its harmonics at 1 and 1.5 MHz are 0.043 and 0.015 uV.
The harmonics that rise again towards 5 MHz are those of the short spikes at each phase change.
The model's residual offset is -1.8 uV at the input. The model holds no noise, so the plot shows no
noise floor.

.. image:: spectrum.png

The drawn core (nn_core, 143.0 x 155.2 um).

.. image:: nn_core_layout.png

Every drawn block on one sheet, left to right: nn_core, nn_gain (285.5 x 104.7 um), nn_integrator
(382.6 x 197.5 um), nn_level_shift (7.4 x 15.7 um) and nn_level_shift_static (7.4 x 12.5 um).

.. image:: drawn_blocks.png

Modes
-----

EN and GAIN pass two-flop synchronisers in nn_clock, as TEST does, and reach the analog side
through static level shifters. EN low overrides TEST and GAIN. The figures of this section come
from the sign-off run named under the electrical characteristics (testbenches powerdown, startup,
vdda_late and logic).

**Power-down (EN low).** For the chip's IDDQ test and its low-power states.

- nn_bias ties the reference line to VSS and the core's and the filter's bias lines to VDDA, so
  every current of the amplifier stops. nn_filter pulls the gate of its output device and OUT to
  VSS through NMOS switches. The logic stops in phase A with B off, asserts the hold line and
  opens both taps, so FB sits on SENSE_P. By design every bias line is driven to a rail. The
  power-down testbench reads the supply current, OUT, IBIAS and the sense pins' currents; no
  testbench checks the other nodes one by one.
- A running loop powers down in order. On the edge that takes EN in, READY falls, B stops and the
  phases go to A through a gap; PD rises with A on; 16 ticks (2 us) later the tap leaves FB, and a
  tick after that the hold closes. When PD stops the input pair's tail, the pair's gates follow its
  tail node, and with the tap still on the charge of FB's gate comes from the divider rather than
  from SENSE_P. Taken in while the loop is held, in reset or in a wake's hold, EN low raises PD at
  once.
- The VDDA current in power-down is at most 29 nA over the corners (fast_hot; 16 nA at tt) and
  13 nA at ff, -40 C, 3.6 V, with the reference fed from a supply of its own (rows ``pd_current``
  and ``pd_current_cold``, limit 100 nA), and OUT stays within 0.64 mV of VSS (row ``pd_out``, limit
  5 mV). nn_vddl_watch and nn_vdda_good draw only leakage in power-down.
- The 5 uA reference current, if it stays on, flows through nn_bias's switch XNPD into VSS; the
  IBIAS pin then sits 3.1 to 4.1 mV above VSS (3.6 mV at tt).
- SENSE_P carries only leakage, 0.08 nA at tt and up to 0.53 nA at fast_hot. SENSE_N carries the
  divider's current: OUT sits at VSS and FB on SENSE_P, so SENSE_N sees the whole rhigh string
  (51 kOhm at typical) against its own voltage: 0.97 uA at tt, 0.67 uA at slow_cold and 1.53 uA at
  fast_hot, at SENSE_N = -50 and +50 mV (into the pin at +50 mV, out of it at -50 mV). With
  SENSE_P 40 mV below VSS (10 mV in, SENSE_N at -50 mV) SENSE_P carried 0.08, 0.07 and 0.17 nA at
  tt, slow_cold and fast_hot, and SENSE_N 0.97, 0.67 and 1.52 uA out of the pin (``signoff sim
  signoff/narrow_null.toml powerdown --corner tt,slow_cold,fast_hot --samples 0 --at vin=0.01 --at
  vsn=-0.05``, run once outside CI).
- When EN rises the logic keeps VI held for 96 more ticks (12 us) while the biases come back, then
  starts as from reset: B off at once, A after a gap. A reset asserted in power-down and released
  after EN rises restarts the same 96 ticks from its release. From EN rising, with reset released
  0.5 us later, OUT is within 1 % of its final value after at most 56.1 us (fast_hot; 51.6 us at tt; row ``wake``, limit
  100 us) at 10 mV in with SENSE_N at -50 mV, the slowest start; with EN alone and no reset, after
  at most 56.2 us (row ``wake_en``). The start overshoots on its way there, by up to 444 mV over its final
  value at the bottom of the range (slow_cold; 381 to 387 mV at tt; ``startup.overshoot_mv``), and
  READY stays low through it.

**READY.** READY rises 512 ticks (64 us) after the hold that follows a reset, a wake or VDDA_OK's
rise, and 512 ticks after each change of TEST or GAIN is in force. It falls at once when RST_N is
asserted, and on the clock edge that takes in EN low, VDDL_OK low, VDDA_OK low or a change of TEST
or GAIN. READY rose 76.5 us after the release of reset and after EN rose at every corner, at both
ends of the range (rows ``ready_time`` and ``ready_time_top``, limit 100 us), and while it was high
OUT stayed within 0.060 % of its final value (rows ``ready_valid`` and ``ready_valid_top``,
limit 1 %). The logic testbench checks READY's timing on every edge around the loop model, and that
the model's OUT is within 1 % of its final value whenever READY is high, after each wake and each
change of GAIN.

**Gain 20 (GAIN high).** For lasers with a lower bias current on the same shunt: 20 V/V over 5 to
55 mV. nn_gain moves FB from the tap two rhigh units above SENSE_N to the tap one unit above it,
so the ratio is a count of equal units. The tap switches carry only the pair's gate charge, so
their resistance (about 200 Ohm) stays out of the ratio; their charge is in the offset budget.
Halving the feedback factor would halve the loop's crossover, so nn_integrator lets go of half of
C_I at the same time and Gm / C_I doubles. A change of GAIN waits in a gap of the phases, where
G10 falls and G20 rises (or the reverse) on one clock edge, while the hold switch stays open. After
a change of GAIN while chopping, OUT settles within 0.5 mV of its new value in 37.4 us in the logic
testbench (limit 300 us). That figure is the loop model's, driven by nn_clock's RTL, and has not
been run on the transistors.

Test modes and the raw offset
-----------------------------

.. list-table::
   :header-rows: 1

   * - TEST[1:0]
     - Mode
   * - 00, 11
     - chopping
   * - 01
     - frozen in phase A
   * - 10
     - frozen in phase B

TEST passes a two-flop synchroniser, and every change of phase passes through a whole gap tick
(125 ns), so the input chopper never shorts SENSE_P to FB. In a frozen phase the amplifier works
unchopped, and its output carries the raw offset of the pair and the mirror with the sign of the
phase. After a mode change the output settles within 0.5 mV of its final value in at most
300 us (21.3 us on the worst sample of the last run).

The production tester derives the raw offset as follows:

1. With the intended input applied, set TEST to 01 and wait at least 300 us. Read OUT against
   SENSE_N as V_A.
2. Set TEST to 10, wait at least 300 us, and read V_B in the same way.
3. The raw offset is (V_A - V_B) / (2 G), with G = 10. ``narrow_null.raw_offset`` computes it from
   the two readings, given in either order, and refuses a missing or non-finite reading.
4. Set TEST back to 00.

For example, V_A = 0.5125 V and V_B = 0.4875 V give a raw offset of +1.25 mV. The testmode
testbench prints this figure for each of its mismatch samples (``testmode.raw_offset_uv``).

Clock logic
-----------

nn_clock goes through the stock OpenROAD flow on sg13g2_stdcell by ``narrow_null/flow.py``, with
the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - worst setup slack, slow corner
     - 3.782 ns
     - at least 0
   * - worst setup slack, fast corner
     - 4.531 ns
     -
   * - worst hold slack, fast corner
     - 0.109 ns
     - at least 0
   * - worst hold slack, slow corner
     - 0.330 ns
     -
   * - detailed-route, antenna and DRC violations
     - 0
     - 0
   * - die
     - 166.7 um square; core utilisation set to 25 %, 30 % after the flow (5044 um2 of cells)
     -

The worst setup slack is that of the 5 ns bound on the asynchronous inputs (RST_N into the counter
of the power-down order). The flow's DRC runs the kit's deck without its global density rules, which the
block breaks with or without the flow's metal fill (15 and 13 markers on the 100.8 um block before
the modes; not counted again since) and which apply to the whole chip after its fill. Every other
rule of the deck reads 0.

The loop model
--------------

``model/nn_model.sv`` is a real-number SystemVerilog model of the loop: the input chopper with its
hold over the gaps, the OTA's Gm with its raw and residual offset and output conductance, the
output chopper, C_I, the Sallen-Key as a biquad with its feedthrough, the level shift, the divider
and the charge that each phase change injects into C_I and, through the divider, into OUT. Its
parameters come from testbenches of the blocks in place, run at the same corner and on the same
mismatch sample as the transistors. At typical, on mismatch samples 1 and 2, the model's ripple at
OUT is 0.97 % below and 1.8 % above that of the transistors (the row allows 25 %); on the nominal circuit
it was 21.8 % below at commit a247f1f (``make spectrum``), before the modes. The model's biquad,
fitted to the filter testbench in place, reads f0 79.3 kHz and Q 0.75 at typical on sample 1. The
loop model also runs inside the logic testbench, where nn_clock's RTL drives it through every mode
change.

Not yet met, and what was left out
----------------------------------

Every row of the specification and every row of the modes is met in the last run. These items
remain:

- The kit's LU.b, as the sign-off's DRC runs it, passes an N+ region when any part of it lies
  within 20 um of a substrate tie. Our own check of every part stands in and reads 0 on every drawn
  block, and the sign-off's gap is stated in ``signoff/pending``.
- The flow's DRC leaves out the kit's global density rules, as said above.
- The ``.ci/run`` named above took 57 minutes on eight cores and 326 minutes of CPU time,
  over the 25 and 150 minutes aimed at. The power sequencing's testbenches and planted faults added
  about half again to the time of the run before them. A clean-clone run of the same circuit and
  testbenches (71beafc) on a slower machine took 148 minutes and 775 CPU minutes, 54 of them in
  planted faults aimed at long testbenches; those faults are now aimed at short ones.
- nn_filter, nn_bias, nn_vddl_watch, nn_vdda_good and the top level are simulated from their
  schematics, with estimated wire loads at the top level; they are not drawn yet.
- The gain testbench cannot yet give a figure on every mismatch sample at fast_hot with SENSE_N at
  -50 mV (8 of 10 gave none at the crossings); its rows run the nominal circuit.
- The level shifters' own testbench starts its DC sweep from ngspice's transient fallback at
  slow_cold, where its latches are bistable; no figure depends on that start.
- The noise figure is an estimate, as said above.
- VDDA_OK's threshold comes from two PMOS diodes and a gate, so it spreads from 2.2 to 2.7 V over the
  corners rather than sitting at one level.
