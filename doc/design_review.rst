Design review
=============

The plan was reviewed before design by readers who had only the specification, the plan and the
locked limits. They worked concrete cases by hand and ran no simulation. A second reading of the
plan and the specification, also without simulation, added the last three cases. Each row below
gives the failing case, how bad it was, what changed and what now shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Output chopper placed on the PMOS mirror next to VDDA: the diode node never changes branch,
       so the signal averages to zero, the pair offset integrates and OUT rails within 1 ms.
       Frozen B becomes positive feedback.
     - blocks the design
     - The output chopper sits in the NMOS low-voltage cascode mirror, between the fold nodes and
       the cascodes' sources. The PMOS sources get a chopper of their own.
     - Rows ``function_typical``, ``function`` and ``testmode_b``; the nn_core testbench
       (``sign_a``, ``sign_b``: output current follows the input in both phases).
   * - Input chopper charge injected into unequal source impedances (SENSE_P near 0 Ohm, FB at
       18 kOhm) gives 14 to 113 uV, outside the offset budget.
     - misses a limit
     - Divider lowered to 50 kOhm (4.5 kOhm at FB), minimum input switches, the systematic term
       written into the budget.
     - Row ``offset`` at every corner. The ff, -40 C, low-resistance crossing is still to be run
       outside CI.
   * - Output-conductance term of the offset budget was half its real size (1.1 V over 95 dB is
       19.6 uV).
     - margin
     - A_OTA of at least 100 dB at fast_hot, V_I within 1 V of the mirror's balance point.
     - nn_core testbench (``a_ota_db``, ``vi0_v``) at every corner; row ``offset``.
   * - The filter's supply error is not divided by the OTA at 10 kHz, where the loop gain is
       about 2. An I x R shift from an uncascoded source gives about 44 dB.
     - misses a limit
     - The filter rejects VDDA by at least 40 dB in its own loop, and the level shift is fed from a
       cascoded source.
     - Row ``psrr``; nn_filter testbench (``psr_db``).
   * - Test-mode and start-up benches measured against the window's own last sample, entered A only
       from chopping and allowed 300 us in all for a 300 us row.
     - misses a limit
     - Frozen A from reset, then B, then A, windows of 350 us; start-up 400 us after reset; the final
       value is a 50 us mean, and no figure is printed while the 2 us means still move by 0.1 mV.
     - Rows ``testmode_a``, ``testmode_b``, ``startup``; the measurement's own tests.
   * - Filter amplifier tail headroom left out V_SG (slow_cold, VDDA 3.0 V, V_I 1.7 V leaves 0.45 V
       for a cascoded tail).
     - margin
     - Level shift of 0.4 V, headroom written with V_SG from the gm/ID sweeps, single-device tail.
     - Row ``gain`` at SENSE_N = +50 mV at slow_cold; row ``testmode_b`` at slow_cold.
   * - Divider current understated (35 uA at fast_hot with the 50 kOhm divider).
     - margin
     - The filter's output stage sources 40 uA at OUT = 1.16 V.
     - Row ``gain`` at SENSE_N = +50 mV at fast_hot; nn_filter testbench (``source_ua``).
   * - Noise of 10 uA folding branches alone reaches 31 nV/rtHz.
     - stretch
     - Folding branches at about 3 uA, divider at 4.5 kOhm.
     - Row ``noise`` (stretch, an estimate from ``.noise`` in frozen A).
   * - CI time on two cores and the extracted core's runs were not counted.
     - margin
     - Shorter benches (chop measures 20 periods).
     - The CI wall time recorded in the README.
   * - An asynchronous reset in phase B switched B to A with no gap.
     - minor
     - B falls at once, A rises after a whole gap tick.
     - nn_clock testbench, which asserts reset in each of the 16 ticks in every mode.
   * - Ripple is worst with cold transistors and low-resistance passives (about 2x typical).
     - minor
     - Added to the crossings run.
     - Crossings run outside CI, still to be run.
   * - Joining the output and source choppers for a whole gap lets the two NMOS (and two PMOS)
       cascodes share a source node. Their V_T mismatch then drives an unchopped output current:
       1 mV at 60 uS for 2 x 125 ns every 2 us is 7.5 nA, 150 uV at the input.
     - misses a limit
     - A third phase, PHC, drives the output and source choppers. It changes on the falling clock
       edge in the middle of each gap. The complementary level-shifter outputs cross at 1.3 to 2.1 V,
       so both switches of a pair conduct only briefly and the cascodes share a node only then.
     - nn_clock testbench (PHC steady while a phase is on); row ``offset``.
   * - The level shifters were never run at their worst supply pair, VDDL 1.08 V with VDDA 3.6 V at
       ss, -40 C, which no corner holds.
     - misses a limit
     - The shifter's second input NMOS is driven at its source, and its trip point leaves 0.36 V of
       margin there.
     - Project rows ``level_shift_cross`` and ``function_cross`` at slow_cold with VDDA 3.6 V.
   * - The specification asks for an own script that measures LU.b and the wide-metal spacing rules
       besides the kit's decks. The plan left it out.
     - misses a requirement
     - Not built yet: it measures the drawn core, which does not exist yet.
     - Listed in ``signoff/pending``.
