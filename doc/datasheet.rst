narrow-null datasheet
=====================

narrow-null is a chopper-stabilised current-sense amplifier IP on IHP SG13G2 (sg13_hv devices). It
amplifies the drop across a low-side shunt by 10 V/V, referred to the Kelvin pin SENSE_N, and
drives a 1.2 V ADC with 5 pF of load. It holds its input offset within 60 uV without trim, runs
from the 3.3 V supply that it shares with the serializer's logic, and takes its 500 kHz chop
clock from an 8 MHz logic clock. Two test pins freeze the chopper in either phase, so the
production tester can read the amplifier's raw offset. EN powers it down for the chip's IDDQ test
and its low-power states, and GAIN selects 20 V/V for a shunt that carries half the current.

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
                                                   └─ PD, HOLD_N, G10, G20 ─ nn_level_shift_static x4
   IBIAS 5 uA ─ nn_bias ─ the core's and the filter's bias currents, off in power-down
   VDDL absent ─ nn_vddl_watch ─ NOL ─ every shifter to its line's power-down level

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
     - analog supply, shared with the serializer's logic
   * - VDDL
     - 1.08 to 1.32 V
     - logic supply of nn_clock and the level shifters' input side
   * - VSS
     - 0 V
     - ground and substrate
   * - IBIAS
     - 5 uA into the pin, pin at about 1.3 V
     - reference current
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

Supply and bias
---------------

VDDA may be anywhere from 3.0 to 3.6 V and VDDL from 1.08 to 1.32 V, independently of each
other, at junction temperatures of -40 to 100 C. The IP draws about 124 uA from VDDA at 3.3 V
and 27 C, the 5 uA of IBIAS included. IBIAS must be a 5 uA current into the pin from a source
that can sit at about 1.3 V. The chop clock is CLK divided by 16, so CLK must be 8 MHz for the
500 kHz that the loop and the filter are designed for. The divider's current (up to 35 uA) returns
through SENSE_N, so SENSE_N must be a Kelvin connection to the shunt's low side.

Power sequencing
----------------

VDDA and VDDL may come up, and go down, in either order. While VDDA is up and VDDL is absent,
nn_vddl_watch sets every level shifter to the level that power-down gives its line, so the IP sits
in its power-down state whatever the unpowered logic's outputs do: the bias currents are off, OUT
is pulled to VSS, the phases hold A, FB sits on SENSE_P through the hold switch, and neither tap
switch conducts, so SENSE_P carries only leakage. Once VDDL is up, the logic must be reset, and
the release of reset starts the same 96-tick hold as a wake. RST_N may be released at any time,
also during or just after a wake.

.. list-table::
   :header-rows: 1

   * - VDDA up, VDDL at 0 V
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - VDDA current, reference fed apart (row ``pd_no_vddl``)
     - 0.0013 uA
     - 0.0011 uA
     - 0.0080 uA
     - at most 1 uA
   * - current out of SENSE_P, 50 mV in (row ``pd_no_vddl_sense``)
     - 0.0009 nA
     - 0.0071 nA
     - 0.39 nA
     - at most 100 nA
   * - OUT
     - 0.34 mV
     - 0.21 mV
     - 0.61 mV
     -

Both currents are means over 40 to 50 us of a transient in which VDDA ramps in 10 us, at SENSE_N = -50 and
+50 mV, with the logic's outputs at 0 V as an unpowered nn_clock leaves them (testbench
``no_vddl``). SENSE_N then carries the divider's current as in power-down. With VDDL ramping 50 us
after VDDA and reset released 10 us after VDDL is up, OUT settled to 99.97, 99.98 and 100.06 mV at
10 mV in at tt, slow_cold and fast_hot (testbench ``vddl_late``, run once outside CI).

Electrical characteristics
--------------------------

The table below is written by ``tools/datasheet_table.py`` (``make datasheet``) from the figures
of the whole sign-off run, ``signoff run signoff/narrow_null.toml``, of the ``.ci/run`` on a fresh
clone of commit b865bfc on 2026-12-26. It ended SIGNOFF PASS, with every row met and every planted
fault caught. Min and max are
over every corner and mismatch sample that the row holds, and typical is the nominal tt value (the
median where the row runs mismatch samples only).

.. include:: electrical.rst

The transient rows run the whole circuit at each corner, with nn_clock's RTL in d_cosim driving
the phases' level shifters through kit buffers and the mode lines' shifters straight from the
logic's output bridge, nn_core simulated from its drawn and extracted layout and
the other blocks from their schematics with junction areas and wire-load estimates. The corners are
those of the limits file, which the generated corners table above lists with their process,
supplies, temperature and passives. Offset and ripple are given over 10 fixed-seed mismatch samples
at each corner; the test modes, the start and the wake at the bottom of the range and the offset at
gain 20 over 3. The noise row is an estimate, because ngspice has no periodic noise analysis: the
OTA's own input-referred density from ``.noise`` in frozen phase A, folded at the odd harmonics of
the chop frequency, added in power to the density of everything outside the OTA (the filter, its
level shift and the bias), from a closed-loop ``.noise`` frozen in A at each corner's own VI and
referred to the input by the loop's gain. No chopper reaches that second part. The testbench prints
the two parts beside the total (``noise.en_ota_nv``, ``noise.en_filter_nv``).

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

Start-up from both supplies ramping, with reset released at 20 us.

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
from the sign-off run named under the electrical characteristics (testbenches powerdown, startup
and logic).

**Power-down (EN low).** For the chip's IDDQ test and its low-power states.

- nn_bias ties the reference line to VSS and the core's and the filter's bias lines to VDDA, so
  every current of the amplifier stops. nn_filter pulls the gate of its output device and OUT to
  VSS through NMOS switches. The logic stops in phase A with B off, asserts the hold line and
  opens both taps, so FB sits on SENSE_P. By design every bias line is driven to a rail. The
  power-down testbench reads the supply current, OUT, IBIAS and the sense pins' currents; no
  testbench checks the other nodes one by one.
- The VDDA current in power-down is at most 0.24 uA over the corners (fast_hot; 0.17 uA at tt),
  with the reference fed from a supply of its own (row ``pd_current``, limit 1 uA), and OUT stays
  within 0.63 mV of VSS (row ``pd_out``, limit 5 mV). Most of that current is nn_vddl_watch's
  pull-up, which draws whenever VDDL is up (the current read 13 to 32 nA before the watch).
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
  0.5 us later, OUT is within 1 % of its final value after at most 57.2 us (fast_hot; 52.5 us at
  tt) at 10 mV in with SENSE_N at -50 mV, the slowest start (row ``wake``, limit 100 us). With
  GAIN high the same wake took 48.1, 43.2 and 50.5 us at tt, slow_cold and fast_hot on the nominal
  circuit (``signoff sim signoff/narrow_null.toml startup --corner tt,slow_cold,fast_hot --samples
  0 --at g20=1 --at vin=0.01 --at vsn=-0.05``, run once outside CI).

**Gain 20 (GAIN high).** For lasers with a lower bias current on the same shunt: 20 V/V over 5 to
55 mV. nn_gain moves FB from the tap two rhigh units above SENSE_N to the tap one unit above it,
so the ratio is a count of equal units. The tap switches carry only the pair's gate charge, so
their resistance (about 200 Ohm) stays out of the ratio; their charge is in the offset budget.
Halving the feedback factor would halve the loop's crossover, so nn_integrator lets go of half of
C_I at the same time and Gm / C_I doubles. A change of GAIN waits in a gap of the phases, where
G10 falls and G20 rises (or the reverse) on one clock edge, while the hold switch stays open. After
a change of GAIN while chopping, OUT settles within 0.5 mV of its new value in 37.6 us in the logic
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
300 us (22.5 us on the worst sample of the last run).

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
     - 4.168 ns
     - at least 0
   * - worst setup slack, fast corner
     - 4.681 ns
     -
   * - worst hold slack, fast corner
     - 0.110 ns
     - at least 0
   * - worst hold slack, slow corner
     - 0.351 ns
     -
   * - detailed-route, antenna and DRC violations
     - 0
     - 0
   * - die
     - 126.9 um square; core utilisation set to 25 %, 32 % after the flow (2564 um2 of cells)
     -

The worst setup slack is that of the 5 ns bound on the asynchronous inputs (RST_N into the reset
synchroniser). The flow's DRC runs the kit's deck without its global density rules, which the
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
OUT is 0.23 % and 1.6 % below that of the transistors (the row allows 25 %); on the nominal circuit
it was 21.8 % below at commit a247f1f (``make spectrum``), before the modes. The model's biquad,
fitted to the filter testbench in place, reads f0 79.4 kHz and Q 0.75 at typical on sample 1. The
loop model also runs inside the logic testbench, where nn_clock's RTL drives it through every mode
change.

Not yet met, and what was left out
----------------------------------

Every row of the specification and every row of the modes is met in the last run. These items
remain:

- The kit's LU.b, as the sign-off's DRC runs it, passes an N+ region when any part of it lies
  within 20 um of a substrate tie. Our own check of every part stands in and reads 0 on every drawn
  block, and the sign-off's gap stays open as a ``tool:`` row in ``signoff/pending``.
- The flow's DRC leaves out the kit's global density rules, as said above.
- The ``.ci/run`` named above took 36 minutes on eight cores and 209 minutes of CPU
  time, over the 25 and 150 minutes aimed at. The drawn blocks' extraction, the VDDL watch and the
  reset's hold in every testbench added about a half to the time; three ways of taking the bench
  clock off the analog side left runs that stopped with "timestep too small" and were not kept.
- nn_filter, nn_bias, nn_vddl_watch and the top level are simulated from their schematics, with
  estimated wire loads at the top level; they are not drawn yet.
- The model's ripple is 0.2 to 1.6 % below the transistors' at typical.
- The level shifters' own testbench starts its DC sweep from ngspice's transient fallback at
  slow_cold, where its latches are bistable; no figure depends on that start.
- The noise figure is an estimate, as said above.
