Design review
=============

The plan was reviewed before design by readers who had only the specification, the plan and the
locked limits. They worked concrete cases by hand and ran no simulation. A second reading of the
plan and the specification, also without simulation, added three cases. Four rows come from a
reading of the first cut's netlists, testbenches and waveforms after a clean CI run, and the last
four before the last three from the same reading of the drawn core, the model and the logic, with
the start-up testbench and the psrr testbench run again at the ends of the range. Three rows come
from a reading of the modes (RTL, netlists, testbenches and a clean CI run). The last seven come
from a reading of the drawn leaf blocks and the power sequencing, with the no_vddl testbench run
again with a slow VDDA ramp and a falling VDDL; one of them, the gain testbench on mismatch samples,
is not mended yet. Each row gives the failing case, how bad it was, what changed and what now shows
it.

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
     - Row ``offset`` at every corner on 10 samples each; the crossings at ff, -40 C with wcs and
       with bcs passives (``make crossings``, results in the README).
   * - Output-conductance term of the offset budget was half its real size (1.1 V over 95 dB is
       19.6 uV).
     - margin
     - A_OTA of at least 100 dB at fast_hot, V_I within 1 V of the mirror's balance point.
     - Locked row ``core_gain`` of nn_core on the extracted layout at every corner; the nn_core
       testbench (``vi0_v``, ``a_window_db``); row ``offset``.
   * - The filter's supply error is not divided by the OTA at 10 kHz, where the loop gain is
       about 2. An I x R shift from an uncascoded source gives about 44 dB.
     - misses a limit
     - The filter rejects VDDA by at least 40 dB in its own loop, and the level shift is fed from a
       cascoded source.
     - Row ``psrr``; nn_filter testbench (``psr_db``).
   * - Test-mode and start-up benches measured against the window's own last sample, entered A only
       from chopping and allowed 300 us in all for a 300 us row.
     - misses a limit
     - Frozen A from reset, then B, then A; the final value is a 50 us mean, and no figure is
       printed while the 2 us means still move by 0.1 mV over 100 us. The windows were first
       350 us long and are now 150 us: a loop too slow to settle in them gives no figure, so its
       row fails instead of passing. The start-up testbench enters power-down 90 us after the
       supply ramp, so a start slower than that gives no figure and fails the row.
     - Rows ``testmode_a``, ``testmode_b``, ``startup``; the measurement's own tests. No planted
       slowed-loop fault runs in CI: a loop slowed enough to miss 300 us settles outside the
       testbench's 150 us window, where the row fails for want of a figure rather than on a
       measured one. The planted C_I fault (C_I at half its size) moves the loop's speed and is
       caught by ``loop_stability``.
   * - Filter amplifier tail headroom left out V_SG (slow_cold, VDDA 3.0 V, V_I 1.7 V leaves 0.45 V
       for a cascoded tail).
     - margin
     - Single-device tail, headroom written with V_SG from the gm/ID sweeps. The level shift later
       grew to 0.61 to 0.73 V (case 15), which leaves the tail 0.21 V at slow_cold with VI at 1.93 V.
     - Row ``gain`` at SENSE_N = +50 mV at slow_cold; row ``testmode_b`` at slow_cold; nn_filter
       testbench (``tail_room_v``, ``follow_error_mv``).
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
     - Shorter testbenches, with each cut recorded against the old figures (design notes). Frozen
       phases run with the bench clock stopped, which the analog side cannot see, so the gain and
       step testbenches settle frozen and chop only where they read. Planted faults are aimed at
       short testbenches, since signoff runs a fault's corners two at a time.
     - The CI wall and CPU time printed by ``.ci/run`` and recorded in the README; the extracted
       core is in that run.
   * - An asynchronous reset in phase B switched B to A with no gap.
     - minor
     - B falls at once, A rises after a whole gap tick.
     - Rows ``logic_bench`` and ``logic_reset``: the reset testbench asserts reset in each of the
       16 ticks in every mode and counts unknown outputs, and the logic testbench around the loop
       model checks every mode change for a gap. The planted gap fault is caught by ``logic_bench``.
   * - Ripple is worst with cold transistors and low-resistance passives (about 2x typical).
     - minor
     - Added to the crossings run.
     - ``make crossings`` at ff, -40 C with bcs passives (results in the README).
   * - Joining the output and source choppers for a whole gap lets the two NMOS (and two PMOS)
       cascodes share a source node. Their V_T mismatch then drives an unchopped output current:
       1 mV at 60 uS for 2 x 125 ns every 2 us is 7.5 nA, 150 uV at the input.
     - misses a limit
     - A third phase, PHC, drives the output and source choppers. It changes on the falling clock
       edge in the middle of each gap. The complementary level-shifter outputs cross at 1.3 to 2.1 V,
       so both switches of a pair conduct only briefly and the cascodes share a node only then.
     - Row ``logic_bench`` (PHC steady while a phase is on); row ``offset``; the chop testbench's
       ``overlap_n_ns`` and ``overlap_skew_n_ns`` (and the PMOS pair's) at every corner, budgeted
       in the offset budget.
   * - The level shifters were never run at their worst supply pair, VDDL 1.08 V with VDDA 3.6 V at
       ss, -40 C, which no corner holds.
     - misses a limit
     - The shifter's second input NMOS is driven at its source, and its trip point leaves 0.36 V of
       margin there.
     - Project rows ``level_shift_cross`` and ``function_cross`` at slow_cold with VDDA 3.6 V.
   * - The kit's LU.b, as the sign-off's DRC runs it, passes an N+ region when any part of it lies
       within 20 um of a substrate tie: a 60 um strip that starts 5 um from a tie passes, while an
       isolated island 40 um away is flagged.
     - misses a requirement
     - Our own check (``narrow_null/latchup.py``) removes the 20 um zone around the ties from the
       N+ area outside wells and reports what is left. The wide-line spacing rules are in the kit
       deck that the sign-off runs, so no copy is written.
     - The check's tests (such a strip, an island and a clean case); project row ``latchup`` on
       nn_core, and the planted missing-tie fault that it catches; a ``tool:`` row in
       ``signoff/pending``.
   * - Mismatch was drawn at typical only: the offset and ripple rows had samples but no corners.
     - misses a limit
     - The locked rows ``offset``, ``ripple`` and ``offset_stretch`` draw 10 samples at every corner.
     - Those rows, with the core extracted.
   * - The test-mode rows measured nothing: the nominal circuit has no raw offset, so OUT did not
       move at the mode change and both rows read 0 us.
     - misses a limit
     - The locked test-mode rows draw 3 samples at every corner, and the testbench prints the step
       that it saw at each change (``step_b_mv``, ``step_a_mv``).
     - Rows ``testmode_a`` and ``testmode_b`` and their printed steps (3 to 14 mV).
   * - Gain error 0.815 % at fast_hot with SENSE_N at -50 mV, where the output cascode was 22 mV into
       triode at V_I = 0.45 V, with up to 0.4 % more from the divider's mismatch.
     - margin
     - Fold nodes raised to about 0.45 V and the filter's level shift to 0.61 to 0.73 V, so VI stays
       above 0.65 V.
     - Row ``gain`` on the extracted core at every corner; the row ``gain_mismatch`` of the
       crossings configuration (10 mismatch samples at fast_hot with SENSE_N at -50 mV), run by
       ``make crossings`` and recorded in the README.
   * - The noise figure was the frozen phase's density at 10 kHz, flicker included, which chopping
       moves to f_CH; the NMOS mirror also had more gm than the pair.
     - stretch
     - The testbench reads the OTA's own input-referred density with VI held and folds it at the odd
       harmonics of f_CH. The pair's gm doubled and the mirror's came down to gm/ID about 6.
     - Row ``noise`` (stretch), with the frozen 10 kHz density printed beside it.
   * - A dead zone below the filter's input window: at SENSE_N = -50 mV and 10 mV in, from the
       supply ramp with C_I empty, OUT sat at its floor for about 100 us while the OTA lifted VI
       with about 0.3 uA, and settled 116 to 133 us after reset (57 us at 50 mV in). At ss, 100 C,
       3.0 V, 2 of 10 samples started late enough that the chop testbench gave no figure.
     - misses a limit's intent
     - While reset is held, and for 96 ticks after power-down, VI is held at 1.44 times the level
       shift and FB sits on SENSE_P with neither tap on, so the loop starts inside the window. The
       gain testbench's first level is back to 100 us.
     - Project rows ``startup_low`` and ``wake`` (3 samples at every corner, 10 mV in, SENSE_N at
       -50 mV); ``make crossings`` (the start at the bottom of the range at every crossing, and
       the chop testbench on 10 samples at ss, 100 C, 3.0 V), recorded in the README.
   * - The datasheet gave fast_hot as 3.0 V where the limits run it at 3.6 V, and the Sallen-Key's Q
       as 0.75 where the filter is sized for 0.7.
     - documentation
     - ``tools/datasheet_table.py`` prints the corners from the limits file beside the table, and
       the datasheet takes Q from the filter's sizing.
     - The corners table in ``doc/electrical.rst`` and its test (``tests/test_datasheet.py``).
   * - The noise estimate held OUT with an ideal source, so none of the filter's noise reached it,
       though the loop gain at 10 kHz is only about 2; it also held VI at the tt level shift at
       every corner.
     - stretch
     - The noise testbench runs a closed-loop ``.noise`` frozen in A at each corner's own VI beside
       the OTA's own, takes each device's part from one of the two, folds the OTA's part by the
       chopper and adds the filter's and the bias's parts unfolded.
     - Row ``noise`` (stretch), with ``en_ota_nv``, ``en_filter_nv`` and ``en_frozen_nv`` printed
       beside the total.
   * - Supply rejection is worst at the top of the range (110 mV in, SENSE_N +50 mV), where no row
       looked: 60.7, 63.9 and 66.5 dB at fast_hot, tt and slow_cold against the 60 dB limit.
     - margin
     - The filter's bias sink in nn_bias sat 1.2 V under VDDA with about 185 MOhm of output
       resistance, so ripple moved every unit source of the filter and the level shift put it on
       OUT. An NMOS cascode in nn_filter now holds the sink's drain near 1.2 V above VSS.
     - Project row ``psrr_top`` at every corner.
   * - A reset held through power-down skips the wake hold: with RST_N released 0.5 us after EN
       rises, the loop runs 0.9 us after EN with C_I empty and the biases down, and OUT sat at its
       floor until about 205 us (wake read from the waveform 128 us, limit 100 us).
     - misses a row
     - A reset now clears nn_clock's hold count, so every release of reset waits the same 96 ticks
       as a wake before the loop runs.
     - Row ``wake``, whose startup testbench asserts reset in power-down and releases it 0.5 us
       after EN rises, and the logic testbench's wake with that sequence (``logic_bench``); the
       reset testbench checks the hold after each of its 33 resets.
   * - With VDDA up and VDDL absent, both sides of every static shifter's latch rise, so the hold
       and both tap switches conduct (SENSE_P tied into the divider) and the phase shifters turn on
       every PMOS of the input chopper.
     - latent, power sequencing
     - nn_vddl_watch raises a line while VDDL is absent, and a pull-down in every shifter then
       sets its line to the power-down level (A on, PD high, HOLD_N, G10 and G20 low).
     - Rows ``pd_no_vddl`` and ``pd_no_vddl_sense`` at every corner (testbench ``no_vddl``), and
       the testbench ``vddl_late`` with VDDL 50 us after VDDA, run outside CI.
   * - The planted gain-tap slip with both tap switches on the gain-10 line is listed as a miss, but
       the psrr testbench at ``psrr_top``'s point reads 27.7 dB with it (75.2 dB without).
     - listing
     - The fault is aimed at nn_gain's ``ratio_error``, which reads 51 to 222 % with it
       (``psrr_top`` read 29.4 to 56.9 dB with it).
     - The faults check of ``signoff/nn_gain.toml``.
   * - While VDDA ramps over 1 ms with VDDL absent, the shifters' switches conduct from about
       VDDA = 0.8 V but the watch's diode-and-long-PMOS pull-up raises NOL only near 1.9 V: SENSE_P
       sourced up to 11 uA and VDDA drew up to 7.9 uA at slow_cold, and the rows read only after the
       ramp.
     - misses a row's intent
     - The watch is a latch that starts tripped (a capacitor and a PMOS with no diode lift NOL), and
       its force on the shifters comes from a node that starts discharged, so it follows VDDA from
       the first volt of a ramp.
     - Rows ``pd_no_vddl`` and ``pd_no_vddl_sense`` over the 1 ms ramp's 2 us means and after both
       ramps, and ``no_vddl_switch``, the gate drive of B and the tap switches through the 10 us
       and the 1 ms ramp; the planted fault ``tests/faults/nn_vddl_watch_weak_pullup.patch``,
       aimed at ``pd_no_vddl``.
   * - VDDA arriving after the reset's release: nn_clock saw no VDDA, so its 96-tick hold ran out
       before VDDA was there and the loop started with C_I empty.
     - latent, power sequencing
     - nn_vdda_good raises VDDA_OK once VDDA passes 2.2 to 2.7 V, and nn_clock holds the loop while
       it is low, as while EN is low, with PD left to EN. The watch's VDDL_OK is low while VDDA is
       absent, which holds the logic too.
     - Rows ``wake_vdda_late`` and ``ready_late`` (testbench ``vdda_late``: VDDA 13 us after the
       release, resting at 1.5 V for 60 us); the logic testbench's VDDA_OK checks (``logic_bench``);
       rows ``vdda_good_off`` and ``vdda_good_on`` (nn_vdda_good swept alone); the planted fault
       ``tests/faults/nn_vdda_good_tied_high.patch``, aimed at ``vdda_good_off``.
   * - VDDL sagging while chopping: at slow_cold with VDDA at 3.6 V the phase shifter's falling
       delay reached half the gap at 0.88 V, but the watch tripped only at 0.70 V, so A and B could
       stall separately and join SENSE_P to FB.
     - latent, error case
     - The watch compares VDDL against scaled copies of a shifter's input NMOS and latch PMOS and
       trips 51 to 134 mV above the shifters' limit; it tells the logic through VDDL_OK, which
       powers down as for EN low, and forces the shifters only once the logic has closed the hold.
     - Rows ``sag_sense`` and ``sag_overlap`` (testbench ``sag``: VDDL from its level to 0 V over
       100 us while chopping, every logic line through a kit buffer on VDDL); the trip levels
       against the shifters' limits in the design notes.
   * - The watch's pull-up drew 80 to 280 nA whenever VDDL was up, so the power-down current rose to
       0.10 to 0.24 uA against 0.03 uA before it.
     - margin
     - The watch draws its seed current only while the IP is on, and leakage otherwise.
     - Row ``pd_current``, tightened to 100 nA, and ``pd_current_cold`` at ff, -40 C, 3.6 V.
   * - The gain testbench settles each level frozen in A and then chops for 40 us, which is too
       short for a mismatch sample's raw offset: 8 of 10 samples at fast_hot with SENSE_N at -50 mV
       gave no figure.
     - testbench
     - Not mended yet.
     - Open in ``signoff/pending`` as ``gain_samples_settling``.
   * - Start and wake at the bottom of the range: when the hold ended, OUT rose to about 0.5 V before
       falling to its 100 mV target over about 40 us, and nothing told the chip's ADC when OUT was
       valid.
     - integration
     - A READY output from nn_clock rises 512 ticks (64 us) after the hold and after each change of
       TEST or GAIN is in force, falls at once at reset, and falls on the edge that takes in a
       power-down, a low VDDA_OK or a change of mode.
     - Rows ``ready_valid`` and ``ready_time`` at the bottom of the range on three samples at every
       corner, ``ready_valid_top`` and ``ready_time_top`` at the top, with the overshoot printed beside
       them (``startup.overshoot_mv``); the logic testbench's READY checks; the planted fault
       ``tests/faults/nn_clock_ready_with_hold.patch``, aimed at ``logic_bench``.
   * - The wake row always includes a reset, so a wake by EN alone was not run on transistors; and
       in nn_gain the tap units' halves sit in the outer rows, where a quadratic gradient across the
       rows does not cancel.
     - lesser
     - The vdda_late testbench ends with a wake by EN alone. The layout script says which
       gradients the tap units leave uncancelled (two halves a unit cannot cancel a quadratic
       term), and the units stay where they are.
     - Row ``wake_en``; row ``ratio_error`` of ``signoff/nn_gain.toml``, unchanged.
