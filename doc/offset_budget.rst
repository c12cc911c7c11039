Offset budget
=============

narrow-null's residual offset is what is left of the input pair's raw offset after chopping, plus
the errors that chopping does not remove. The specification allows 60 uV on the worst mismatch
sample at every corner, and its stretch row 20 uV. We budget each term for the worst corner and a
3 sigma sample, and compare the sum with the chop testbench's samples (results in the README).

.. list-table::
   :header-rows: 1
   :widths: 40 35 10

   * - Term
     - How it is estimated
     - Budget
   * - Input chopper charge into unequal source impedances (SENSE_P near 0 Ohm, FB at 2.9 to
       6.5 kOhm over the corners at gain 10 and about half that at gain 20, the tap switch
       included)
     - 2 f_CH (q dR + dq R) with minimum switches
     - 6 uV
   * - OTA output conductance, at the ends of the VI window (0.65 to 1.93 V)
     - the core testbench's ``vos_window_uv``: 1.0, 0.9 and 2.5 uV at tt, slow_cold and fast_hot,
       5.5 uV at ss, 100 C, 3.0 V; at 50 mV in, VI lies within 0.3 V of the balance point
     - 3 uV
   * - Output-chopper overlap: the two NMOS cascodes share a source node while both switches of
       a pair conduct, so their V_T mismatch drives an unchopped current
     - dV_T gm_c (t_1 + t_2) / (T Gm), below
     - 1 uV
   * - Chopper skew: the two halves of the chop period differ, so the raw offset does not cancel
     - V_raw t_skew / T, below
     - 2 uV
   * - Filter offset and level shift over A_OTA
     - 0.73 V over 111.7 dB
     - 1 uV
   * - Sum
     -
     - 13 uV

Chopper overlap
---------------

The output chopper (NMOS, sources at the fold nodes) and the source chopper (PMOS, sources at P1
and P2) change once a period in each direction, in the middle of the gap, from the complementary
pair C and CB of one level shifter. The chop testbench measures, with the real level shifter and
its load, how long both switches of a pair conduct at each change. A switch counts as on while its
gate is 0.5 V beyond its source (above F1 for the NMOS, below P1 for the PMOS). ``overlap`` is the
longer of the two changes, and ``overlap_skew`` the difference between them (negative overlap is a
gap with both switches off).

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS overlap
     - NMOS skew
     - PMOS overlap
     - PMOS skew
   * - tt
     - 1.54 ns
     - 0.58 ns
     - -0.09 ns
     - 0.55 ns
   * - slow_cold
     - 1.59 ns
     - 0.57 ns
     - -0.14 ns
     - 0.54 ns
   * - fast_hot
     - 1.53 ns
     - 0.59 ns
     - -0.04 ns
     - 0.56 ns

These come from the nominal runs of ``signoff run signoff/narrow_null.toml`` in the ``.ci/run`` of
b865bfc, with the core and the level shifters extracted. On the 39 mismatch samples of the same run
at both gains the NMOS overlap stays within 1.51 to 1.62 ns and its skew under 0.62 ns. The crossings run of b865bfc (``make crossings``) gives the longest NMOS overlap at
ss, 100 C, 3.0 V (2.29 ns, with a PMOS gap of 0.43 ns) and the largest skew at ff, 100 C, 3.0 V
(0.88 ns). The budget's two chopper terms grow there to about 1.2 and 2.6 uV.

The NMOS pair overlaps for about 1.5 ns at each of the two changes, so the cascodes share a node for
about 3 ns in every 2 us. With a 3 sigma cascode mismatch of 0.66 mV (7 mV um over 128 x 16 um, for
the difference of two devices), a cascode gm_c of about 75 uS (an estimate for 3 uA in weak
inversion) and Gm of 96 uS at fast_hot, the term is 0.66 mV x 75 uS x 3 ns / (2 us x 96 uS), about
0.8 uV. At the three corners the PMOS pair never conducts together: it leaves a gap of up to 0.12 ns,
in which the PMOS sources' 3 uA charges P1 and P2 alone, equally at both changes. At ff, -40 C it
overlaps by 0.07 ns, which adds far less than the NMOS pair's term.

The skew of at most 0.62 ns makes one half of the chop period longer than the other by that much. A raw
offset of 6 mV (the plan's design value, 4 sigma) then leaves 6 mV x 0.62 ns / 2 us, about 1.9 uV.

Gain taps
---------

The divider's tap is chosen on the FB side, by XS10 at gain 10 or XS20 at gain 20 (8/0.45 um, about
200 Ohm each at typical). The tap switches carry no DC current, so their resistance stays out of the
ratio. They carry only the input chopper's charge pulses at FB, and there their resistance adds to
FB's source impedance: the divider gives 4.6 kOhm at gain 10 and 2.4 kOhm at gain 20 at typical, and
the switch adds 0.2 kOhm to each. The charge term grows by that fraction at gain 10 (4 %, well
inside its 6 uV) and is about half as large at gain 20, where the source impedance is half. The tap
switches change state only when GAIN changes or the hold ends, so their own channel charge gives one
step at FB that the loop settles, and no offset. The ``offset20`` row holds the result at 25 mV in
on 3 samples at every corner: 5.7, 4.3 and 7.0 uV on the worst sample at tt, slow_cold and fast_hot
in the ``.ci/run`` of b865bfc, and 6.6 uV at ss, 100 C, 3.0 V (``make crossings`` of the same commit).
