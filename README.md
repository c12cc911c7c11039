# narrow-null

narrow-null is a chopper current-sense amplifier IP on IHP SG13G2 (sg13_hv devices). It amplifies
the drop across a low-side shunt by 10 V/V, referred to the Kelvin pin SENSE_N, for a 1.2 V ADC,
and holds its input offset within 60 uV without trim while it shares a 3.3 V supply with logic that
puts no ripple in step with CLK on it.

```
make main    # the chop testbench at typical: figures, and a plot of OUT in build/chop_tt.png
make test    # Python and RTL tests, signoff on the drawn core and on the whole circuit, the pending list
```

Both commands install the Python packages they need (`requirements.txt`), build the clock logic,
draw the drawn blocks (each `layout/<block>.py` writes `build/gds/<block>.gds`) and extract nn_core. They need the tools
of this design kit's machine: ngspice 45 with XSPICE and d_cosim, Verilator (which compiles nn_clock
for d_cosim), Icarus Verilog 13 (the logic testbenches), KLayout and its
Python module, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with
OpenROAD and Yosys, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`.

Other targets, all outside CI: `make blocks` runs the block testbenches at typical, `make crossings`
runs each block's shortest testbench at the crossings of the ranges and the gain row's mismatch
samples, `make model` runs the loop model against the transistors at typical, `make spectrum` runs
the model's 20 ms output spectrum into `doc/spectrum.png`, `make flow` takes the clock logic through
the OpenROAD flow into `build/flow`, `make datasheet` redraws the datasheet's curves and table from
the last `make signoff`, and `make layout_png` redraws `doc/nn_core_layout.png` and the sheet of
every drawn block, `doc/drawn_blocks.png`, from the GDS. The
datasheet is `doc/datasheet.rst`.

## How it works

```
 SENSE_P ──┐
           ├─ TG input chopper (A, B) ─ PMOS pair ─► fold nodes ─ output chopper (C) ─ NMOS cascodes ─► VI
 FB ───────┘                                        (NMOS low-voltage cascode mirror)   PMOS sources
   ▲                                                                                    with chopper (C)
   │                            C_I 2 x 40 pF (nn_integrator, cap_cmim) on VI; the second half let go at gain 20
   │                                                   │
   │        nn_filter: unity-gain Sallen-Key (rppd, cap_cmim) around a PMOS-input Miller two-stage,
   │        level shift in its feedback, so V(VI) = V(OUT) + 0.67 V (0.61 to 0.73 V over corners);
   │        holds VI at its start level (RUN/HOLD), pulls OUT to VSS in power-down (OFF/ON)
   │                                                   │
   └── nn_gain: twenty rhigh units of 2.55 kOhm to SENSE_N, ◄───────────────── OUT (5 pF, ADC)
       FB switched to the tap 2 units up at gain 10 or 1 unit up at gain 20, or to SENSE_P while VI is held

 CLK 8 MHz, RST_N, TEST[1:0], EN, GAIN ─ nn_clock (VDDL) ─ PHA, PHB, PHC ─ nn_level_shift x3 ─ A/AB, B/BB, C/CB
                 VDDA_OK, VDDL_OK ─┘   │  └─ PD, HOLD_N, G10, G20 ─ nn_level_shift_static x4
                                       │     ─ OFF/ON, RUN/HOLD, TAP10, TAP20/TAP20B
                                       └─ READY (to the chip, VDDL levels)
 IBIAS 5 uA ─ nn_bias (cascoded NMOS sinks, off in power-down) ─ one bias current each to nn_core and nn_filter,
                                                                  1 uA to nn_vdda_good
 VDDA above 2.2 to 2.7 V ─ nn_vdda_good ─ VDDA_OK
 VDDL low or absent ─ nn_vddl_watch ─ VDDL_OK low, then NOLD ─ a pull-down in every shifter, each line to its
                                                                power-down level
```

The OTA's output chopper sits inside its NMOS low-voltage cascode mirror, between the mirror devices
and the cascodes' sources. Swapping there exchanges which pair current reaches the mirror's diode
side, so one chopper demodulates the signal and also chops the pair's and the mirror's mismatch. The
PMOS current sources at the top have a chopper of their own. The output current integrates on C_I,
and the Sallen-Key filter takes the chopping ripple off before OUT. The filter's own offset and level
shift sit inside the loop, so the OTA's DC gain divides them.

The input chopper breaks before it makes: a gap of one clock tick (125 ns) separates phases A and B,
and the pair gates hold their charge over it. The output and source choppers run from a third phase,
PHC, which changes in the middle of each gap. Its complementary pair C/CB crosses at 1.3 to 2.1 V,
so the two NMOS switches of the output chopper both conduct for about 1.5 ns at each change (2.3 ns
at the slowest crossing), and the two NMOS cascodes share a source node only then. The PMOS pair of
the source chopper leaves a gap of up to 0.43 ns, except at ff, -40 C, where it overlaps by 0.07 ns.
The chop testbench measures both at every corner, and `doc/offset_budget.rst` turns them into
offset: about 0.8 uV from the overlap and 1.9 uV from the skew of up to 0.62 ns between the two
changes at the three corners. Were the pairs joined for the whole gap, the cascodes' V_T mismatch
would reach the output unchopped (150 uV at the input for 1 mV of mismatch).

| Pin | Range | Function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | analog supply; no ripple in step with CLK: the offset rows hold without it, and 20 mV pp of it at 8 MHz takes the offset over 60 uV at tt |
| VDDL | 1.08 to 1.32 V | logic supply (nn_clock, level shifters' input side) |
| VSS | 0 V | ground and substrate |
| IBIAS | 5 uA into the pin, pin at about 1.3 V | reference current; the PSRR rows are met with an ideal source, and ripple that the source passes from VDDA reaches OUT through the filter's bias, which no chopper reaches: feed it from a source of high output resistance to VDDA, such as a cascoded mirror; from an uncascoded mirror on VDDA the PSRR row fails at slow_cold |
| SENSE_P | 10 to 110 mV above SENSE_N (5 to 55 mV with GAIN high) | shunt, high side |
| SENSE_N | -50 to +50 mV | Kelvin return, carries the divider current |
| OUT | SENSE_N + 10 x (SENSE_P - SENSE_N), or 20 x with GAIN high | to the ADC, 5 pF |
| CLK | 8 MHz, VDDL levels | chop clock source |
| RST_N | VDDL levels | reset, active low: B falls at once, A rises after a gap |
| TEST[1:0] | VDDL levels | 00 and 11 chopping, 01 frozen in phase A, 10 frozen in phase B |
| EN | VDDL levels | high: on; low: power-down, which overrides TEST and GAIN |
| GAIN | VDDL levels | low: 10 V/V over 10 to 110 mV; high: 20 V/V over 5 to 55 mV |
| READY | VDDL levels, output | high once OUT is valid: 512 ticks (64 us) after the hold that follows a reset, a wake or VDDA's arrival, and after each change of TEST or GAIN; low in reset, in power-down and while VDDA_OK is low |

EN, GAIN and TEST pass two-flop synchronisers in nn_clock and reach the analog side through level
shifters: the phases through nn_level_shift, and PD, HOLD_N, G10 and G20 through
nn_level_shift_static, a latch of four devices that draws no current once it has switched. Each
shifter also has a pull-down on either side of its latch for the case of VDDL low or absent (below).
EN low overrides TEST and GAIN: nn_bias turns its sinks off, so every bias current of the IP stops,
nn_filter pulls its output device's gate and OUT to VSS, and the logic stops in phase A with B off,
VI's hold on and both taps open. A running loop gets there in order: B stops at once and the phases
go to A through a gap, PD rises only with A on, and the tap leaves FB 16 ticks later, a tick before
the hold closes. When PD stops the input pair's tail, the pair's gates follow its tail node, and
with the tap still on the charge of FB's gate comes from the divider, not from SENSE_P. When EN
rises the logic keeps VI held for 96 more ticks (12 us) while the biases come back, then starts as
from reset. While VI is held (during reset and power-down,
and for the 96 ticks after either), nn_filter drives VI to about 1.44 times its level shift (OUT near
0.3 V) and nn_gain puts FB on SENSE_P, so the loop starts inside the filter's input window at every
input. GAIN high moves FB to the tap one
unit above SENSE_N, which halves the divider's feedback factor, and lets go of half of C_I, so Gm /
C_I doubles and the loop's crossover stays near 20 kHz. A change of GAIN waits in a gap of the
phases, where G10 falls and G20 rises (or the reverse) on one clock edge while the hold switch
stays open. After reset and after power-down the hold switch opens a tick before a tap joins FB.
A reset, whenever it is released, starts the same 96-tick hold as a wake, so the loop never starts
with C_I empty and the biases still coming back.

Two lines come back from the analog side at VDDL levels. nn_vdda_good raises VDDA_OK once VDDA lies
above two PMOS diodes and a gate, 2.2 to 2.7 V over the corners, and pulls it low in power-down.
While it is low nn_clock holds the loop as in reset, but leaves PD to EN, because the detector runs
from nn_bias. nn_vddl_watch holds VDDL_OK high while VDDL is above its trip, and VDDL_OK low counts
as EN low. Both pass synchronisers like EN. READY tells the chip's ADC when OUT is valid: it rises
512 ticks (64 us) after the hold that follows a reset, a wake or VDDA's arrival, and 512 ticks after
each change of TEST or GAIN is in force, and it falls at once at reset and on the edge that takes in
a power-down, a low VDDA_OK or a change of mode. At the bottom of the range the start overshoots to
about 0.5 V before it settles, and READY stays low through that.

nn_vddl_watch guards the level shifters. It compares VDDL against scaled copies of a shifter's input
NMOS and latch PMOS, so it trips at a VDDL where the shifters still switch in time, 51 to 134 mV
above the VDDL at which their falling delay reaches half a gap (design notes, "Power sequencing and
READY"). When VDDL falls below the trip, VDDL_OK falls and the logic powers down in its own order;
once the hold has closed, the watch forces every shifter to the level that power-down gives its
line, and a latch keeps that state while VDDL falls further or is absent. With VDDA ramping while
VDDL is absent (the chip's 1.2 V domain gated off, or VDDA first), the latch starts tripped and the
force follows VDDA from its first volt, so the biases stay off, OUT stays at VSS, A holds, FB sits
on SENSE_P and neither B nor a tap conducts. Its seed current flows only while the IP is on, so in
power-down the watch draws leakage alone. The datasheet's "Power sequencing" gives every case and
its figures.

## Layout

nn_core, the chopped OTA, is drawn by `layout/nn_core.py`, one gdstk script in which every device,
placement and wire is typed out. The input pair is a two-dimensional common centroid (ABBA over
BABA) with a dummy finger at each end, the mirror is AABB over BBAA in four rows, the NMOS cascodes
ABAB over BABA and the PMOS sources ABBAAB. Both choppers are drawn as equal halves, and the
extracted wiring capacitance of each pair of chopper nets agrees within 1 % (F1/F2 37.5/37.8 fF,
S1/S2 36.6/36.6 fF, P1/P2 7.33/7.35 fF, Q1/Q2 5.12/5.12 fF). Substrate-tie rows run between the
device rows, and every port is labelled on metal in the top cell. The cell is 143.0 x 155.2 um.

![nn_core layout](doc/nn_core_layout.png)

`signoff run signoff/nn_core.toml` checks the core on its own: the kit's DRC deck, LVS against
`spice/nn_core.sp`, and the locked row `core_gain` (A_OTA at least 100 dB) on the extracted netlist
at every corner. It also plants a chopper drawn with its sources swapped, which LVS must catch.
The whole-circuit configuration simulates the core's extraction with Magic's 160 finger devices
merged back into the schematic's 36 (`narrow_null/fingers.py`), which halves the run time, and runs
our own LU.b check (`narrow_null/latchup.py`) on the GDS, with a planted missing tie row that the
kit's deck passes and our check catches. The kit's LU.b, as the sign-off runs it, passes an N+
region when any part of it lies within 20 um of a substrate tie, so our check tests every part.

The leaf blocks that the modes touched are drawn the same way, each by its own short script on the
shared module `layout/kit.py` (the kit's layers, contacts, via stacks, the transistor row and the
rhigh and MIM devices):

| Block | Script | Size | Arrangement |
|---|---|---|---|
| nn_gain | `layout/nn_gain.py` | 285.5 x 104.7 um | 40 equal rhigh halves (every unit two halves in series) in four rows of ten, a dummy column at each side; the halves of the two units under the taps sit point-symmetric about the centre, so the whole string, the gain-10 pair and the gain-20 unit share the array's centroid; tap and hold switches beside FB |
| nn_integrator | `layout/nn_integrator.py` | 382.6 x 197.5 um | sixteen 81.5 x 40.75 um cap_cmim units (each schematic square as two, for MIM.g) in a checkerboard of two rows, VI's half and the released half interleaved; bottom plates on one Metal5 sheet to VSS, the transmission gate beside VI's bus |
| nn_level_shift | `layout/nn_level_shift.py` | 7.4 x 15.7 um | one cell, mirror-symmetric latch halves, rails on the edges for abutment; placed three times |
| nn_level_shift_static | `layout/nn_level_shift_static.py` | 7.4 x 12.5 um | the same half-cells (`layout/shifter.py`) without the output inverters; placed four times |

![drawn blocks](doc/drawn_blocks.png)

Each has a configuration of its own (`signoff/<block>.toml`, kind analog, the three corners) that
checks DRC and LVS and holds one row that a layout slip in that block would move. The whole-circuit
configuration simulates Magic's extraction of all four, and our LU.b check runs over every drawn
GDS. The last `signoff run` of each (commit named under Results) read:

| Configuration | Row | Limit | Worst over the corners | Verdict |
|---|---|---|---|---|
| nn_gain | `ratio_error`: divider ratio against exactly 10 and 20 | at most 0.1 % | 0.00057 % (fast_hot) | SIGNOFF PASS |
| nn_integrator | `ci_ratio`: C_I at gain 10 over C_I at gain 20 | 1.96 to 2.04 | 1.993 (fast_hot; 80.3 and 40.3 pF at tt) | SIGNOFF PASS |
| nn_level_shift | `shift_phase_cross`: both rails every half period, ss, -40 C, VDDL 1.08 V, VDDA 3.6 V | 1 | 1 | SIGNOFF PASS |
| nn_level_shift_static | `shift_static_cross`: the same for the mode-line shifter | 1 | 1 | SIGNOFF PASS |

The planted layout fault of nn_gain (`tests/faults/nn_gain_long_unit.patch`) draws one unit 10 %
long. LVS does not compare resistor bodies, so it passes; the row `ratio_error` catches it at
0.50 % at every corner. The two gain-tap slips of the planted faults' table are aimed at the same
row, which reads 33.3 % and 51 to 222 % under them.

## Results

All figures below come from one `.ci/run` on a fresh clone of commit 1ccb366 on 2026-12-26
(8 cores, an empty HOME). `signoff run` ended SIGNOFF PASS for every configuration: nn_core,
nn_gain, nn_integrator, nn_level_shift, nn_level_shift_static and the whole circuit, with all 46 of
its rows met and all 10 of its planted faults caught. nn_core, nn_gain, nn_integrator and both level
shifters are simulated from their drawn layouts, extracted with capacitance (nn_core's fingers
merged); nn_bias, nn_filter, nn_vddl_watch, nn_vdda_good and the top level from their schematics
with junction areas and the top level's wire-load estimates, and the clock logic runs in d_cosim.
signoff therefore marks the rows "met on the schematic". Mismatch samples (10 for offset and
ripple, 3 for the test modes, the start, the wake and READY at the bottom of the range and the
offset at gain 20, 2 for the model, fixed seeds) are drawn at every corner that a row names. The
watch's new devices, nn_vdda_good and the bias sink that feeds it change the netlist's device order,
and ngspice draws mismatch in netlist order, so every sample differs from those of earlier runs
(the worst offset read 8.3 uV before and 12.1 uV now).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical: output error, 50 mV in, chopping | at most 1 % | 0.012 % |  |  | met |
| function: the same at every corner | at most 1 % | 0.012 % | 0.011 % | 0.015 % | met |
| offset, worst of 10 mismatch samples | at most 60 uV | 11.0 uV | 9.8 uV | 12.1 uV | met |
| ripple at OUT, worst of 10 samples | at most 1.5 mV pp | 0.031 mV pp | 0.020 mV pp | 0.048 mV pp | met |
| gain error over 10 to 110 mV, SENSE_N at -50 / +50 mV | at most 1 % | 0.018 / 0.014 % | 0.016 / 0.013 % | 0.062 / 0.018 % | met |
| settling of a 10 mV step to 1 % | at most 100 us | 32.6 us | 24.2 us | 36.4 us | met |
| PSRR, 20 mV pp at 10 kHz on VDDA, 50 mV in | at least 60 dB | 75.5 dB | 71.8 dB | 80.3 dB | met |
| test mode, frozen A / frozen B, worst of 3 samples | at most 300 us | 16.8 / 16.8 us | 21.2 / 21.3 us | 20.6 / 20.5 us | met |
| supply current from VDDA, 3.3 V, 27 C | at most 260 uA | 125.9 uA |  |  | met |
| loop phase margin, frozen A | at least 45 deg | 68.5 deg | 63.8 deg | 72.3 deg | met |
| filter amplifier phase margin, 50 mV in (lower toward the top of the output range) | at least 45 deg | 55.0 deg | 56.0 deg | 53.6 deg | met |
| start-up from the supply ramp to 1 %, 50 mV in | at most 300 us | 58.4 us | 53.0 us | 62.1 us | met |
| input noise at 10 kHz, estimate (stretch) | at most 40 nV/rtHz | 37.8 | 36.2 | 39.5 | stretch, met |
| offset, worst sample (stretch) | at most 20 uV | 11.0 uV | 9.8 uV | 12.1 uV | stretch, met |
| model_ripple: model's ripple against the transistors, samples 1 and 2 | at most 25 % | 0.97 / 1.80 % |  |  | met |
| logic_bench: failed checks around the model | 0 | 0 |  |  | met |
| logic_reset: outputs unknown after reset | 0 | 0 |  |  | met |
| flow_setup, flow_hold: worst slack, slow and fast, 5 % derate | at least 0 ns | 3.782 / 0.109 ns |  |  | met |
| flow_violations: routing, DRC and antenna | 0 | 0 |  |  | met |
| level_shift_cross: phase shifter at ss, -40 C, VDDL 1.08 V, VDDA 3.6 V | reaches both rails |  | 1 (yes) |  | met (project row) |
| level_shift_static: mode-line shifter | reaches both rails | 1 | 1 | 1 | met (project row) |
| level_shift_static_cross: the same at ss, -40 C, VDDL 1.08 V, VDDA 3.6 V | reaches both rails |  | 1 (yes) |  | met (project row) |
| function_cross: output error at the same point | at most 1 % |  | 0.016 % |  | met (project row) |
| latchup: N+ outside wells over 20 um from a tie, every drawn block | 0 | 0 |  |  | met (project row) |
| pd_current: VDDA current in power-down, reference fed apart, SENSE_N at -50 and +50 mV | at most 100 nA | 16 nA | 12 nA | 29 nA | met (project row) |
| pd_current_cold: the same at ff, -40 C, 3.6 V | at most 100 nA |  |  | 13 nA | met (project row) |
| pd_out: OUT above VSS in power-down | at most 5 mV | 0.40 mV | 0.29 mV | 0.64 mV | met (project row) |
| pd_no_vddl: VDDA current with VDDL at 0 V, through a 1 ms VDDA ramp and after it and after a 10 us ramp | at most 1 uA | 0.066 uA | 0.088 uA | 0.039 uA | met (project row) |
| pd_no_vddl_sense: current out of SENSE_P, the same | at most 100 nA | 61 nA | 86 nA | 31 nA | met (project row) |
| no_vddl_switch: gate drive of B's NMOS and the tap switches over SENSE_P through both ramps | at most 0.3 V | 0.16 V | 0.20 V | 0.22 V | met (project row) |
| sag_sense: SENSE_P's worst chop-period mean as VDDL falls to 0 V while chopping | at most 100 nA | 65 nA | 58 nA | 73 nA | met (project row) |
| sag_overlap: time in which A and B switches both conduct, the same | 0 | 0 | 0 | 0 | met (project row) |
| wake: EN rising to OUT within 1 %, reset released 0.5 us after EN, 10 mV in, SENSE_N -50 mV, worst of 3 | at most 100 us | 51.6 us | 40.6 us | 56.1 us | met (project row) |
| wake_en: the same with EN alone, no reset | at most 100 us | 51.6 us | 40.1 us | 56.2 us | met (project row) |
| wake_vdda_late: VDDA ramping on, after resting at 1.5 V, to OUT within 1 % | at most 100 us | 56.9 us | 51.1 us | 59.9 us | met (project row) |
| startup_low: supply ramp to OUT within 1 %, 10 mV in, SENSE_N -50 mV, worst of 3 | at most 300 us | 71.2 us | 62.8 us | 75.8 us | met (project row) |
| ready_valid: OUT's largest error while READY is high, 10 mV in, SENSE_N -50 mV, worst of 3 | at most 1 % | 0.022 % | 0.009 % | 0.060 % | met (project row) |
| ready_time: READY's rise after reset's release and after EN, the same | at most 100 us | 76.5 us | 76.5 us | 76.5 us | met (project row) |
| ready_valid_top, ready_time_top: the same at 110 mV in, SENSE_N +50 mV | at most 1 %, 100 us | 0.020 %, 76.5 us | 0.006 %, 76.5 us | 0.043 %, 76.5 us | met (project row) |
| ready_late: OUT's largest error while READY is high, VDDA late and a wake by EN alone | at most 1 % | 0.014 % | 0.003 % | 0.049 % | met (project row) |
| gain20: gain error over 5 to 55 mV at GAIN high, SENSE_N at -50 / +50 mV | at most 1 % | 0.036 / 0.028 % | 0.031 / 0.027 % | 0.123 / 0.037 % | met (project row) |
| offset20: offset at gain 20, 25 mV in, worst of 3 | at most 60 uV | 10.0 uV | 8.5 uV | 11.5 uV | met (project row) |
| settling20: 5 mV step from 25 mV at gain 20, to 1 % | at most 100 us | 36.5 us | 30.1 us | 40.3 us | met (project row) |
| loop_stability20: loop phase margin at gain 20, frozen A | at least 45 deg | 70.3 deg | 66.1 deg | 73.8 deg | met (project row) |
| psrr_top: PSRR at 110 mV in, SENSE_N +50 mV | at least 60 dB | 75.6 dB | 71.7 dB | 80.7 dB | met (project row) |
| vdda_good_off: lowest VDDA with VDDA_OK high, nn_vdda_good swept alone with a 1 uA sink, worst of 3 | at least 1.5 V | 2.465 V | 2.590 V | 2.285 V | met (project row, below) |
| vdda_good_on: highest VDDA with VDDA_OK low, the same sweep, worst of 3 | at most 3.0 V | 2.480 V | 2.605 V | 2.300 V | met (project row, below) |

The two vdda_good rows are newer than that run. Their figures come from `signoff sim
signoff/narrow_null.toml vdda_good --corner tt,slow_cold,fast_hot` on the circuit of 71beafc
(nn_vdda_good is the same in both), nominal and on 3 samples, and the clean-clone `.ci/run` of
54b8cd1 read the same worst values (2.285 and 2.605 V): the sweep runs from 0 V to the corner's
supply, and nominally VDDA_OK rose at 2.475, 2.600 and 2.295 V.

The test-mode rows see a step of 3.1 to 14.8 mV at OUT at each mode change on their samples
(`testmode.step_b_mv`, `step_a_mv`), raw offsets of 155 to 739 uV in magnitude. The noise row is an
estimate: the OTA's own input-referred density in frozen A, folded at the odd harmonics of the
500 kHz chop frequency, added in power to the density of everything outside the OTA (the filter,
its level shift and the bias, which no chopper reaches) from a closed-loop `.noise` frozen in A at
each corner's own VI. The two parts read 26.9 and 26.5 nV/rtHz at tt, 23.1 and 27.8 at slow_cold and
30.8 and 24.6 at fast_hot (`noise.en_ota_nv`, `noise.en_filter_nv`); the OTA's frozen density at
10 kHz, flicker included, is 28.8, 24.7 and 33.0 nV/rtHz (`noise.en_frozen_nv`). After a change of
GAIN while chopping, OUT settles within 0.5 mV of its new value in 37.4 us in the logic testbench
(`logic.gain_settle_us`), a figure of the loop model that has not been run on the transistors. The
chop testbench also prints how long the output chopper's two switches both conduct (1.53 to
1.59 ns, `chop.overlap_n_ns`), which `doc/offset_budget.rst` turns into offset.

At the bottom of the range the start overshoots its final value by 381 to 387 mV at tt, 443 to
444 mV at slow_cold and 379 to 387 mV at fast_hot (`startup.overshoot_mv`, the samples of
`ready_valid`), and READY stays low until 76.5 us after the reset's release or EN's rise, 64 us
after the hold. After VDDA's late arrival READY rose 81.6, 84.3 and 80.0 us (tt, slow_cold, fast_hot) after VDDA
left its rest at 1.5 V (`vdda_late.ready_time_us`). With VDDL at 0 V the 10 us ramp's own worst 2 us means
read 0.90 to 1.07 uA out of SENSE_P and 1.29 to 1.41 uA from VDDA (`no_vddl.fast_sense_p_na`,
`fast_idd_ua`), the input pair's gates charging at 1.39 to 1.44 pF a volt (`no_vddl.sense_p_pf`);
the rows judge that ramp by `no_vddl_switch` and by its settled state. As VDDL falls, VDDL_OK fell
at 0.853, 0.918 and 0.778 V (tt, slow_cold, fast_hot) and the watch forced the shifters 2.56 to 2.67 us later
(`sag.trip_v`, `force_delay_us`), and with VDDL gone the IP drew 5.3, 3.6 and 15 nA from VDDA
(`sag.idd_ua`).

`signoff run signoff/nn_core.toml` in the same CI run passed DRC, LVS and the core_gain row on Magic's
extraction: A_OTA is 115.5, 116.9 and 111.8 dB at tt, slow_cold and fast_hot (limit 100 dB).

### Crossings

`make crossings` ran each block's shortest testbench once at the crossings of the ranges that the
three corners leave out, with the circuit and testbenches of commit b865bfc (nominal devices;
nn_core, nn_gain, nn_integrator and both shifters extracted), on 2026-12-26 after the CI run above.
It also ran the chop testbench at ff, 100 C, 3.0 V with SENSE_N at -50 mV, the start at the bottom
of the range (10 mV in, SENSE_N at -50 mV) at every crossing, the gain testbench at fast_hot on 10
mismatch samples, and the chop testbench on 10 mismatch samples at ss, 100 C, 3.0 V (3 at gain 20).
Every row that these testbenches reach was met but two, both for want of testbench time rather than
a missed limit (below). The figures closest to a limit or a budget:

| Crossing | Closest figures |
|---|---|
| ss, 100 C, 3.0 V, wcs | filter GBW 4.42 MHz (budget 5 MHz), filter tail 0.34 V, A_OTA in the VI window 94.0 dB, chopper overlap 2.29 ns, offset 6.7 uV (8.8 uV at VDDA 3.6 V); loop crossover 14.0 kHz at gain 20 |
| ff, 100 C, 3.0 V, bcs | fold margin 625 mV, chopper skew 0.88 ns, offset 5.6 uV; with SENSE_N at -50 mV, offset 5.1 uV and output error 0.010 %; start at the bottom 75.5 us, wake 55.7 us |
| ff, -40 C, VDDA 3.6 V, wcs | offset 9.6 uV, output error 0.019 %, loop phase margin 63.2 deg (65.6 deg at gain 20) |
| ff, -40 C, VDDA 3.6 V, bcs | filter amplifier phase margin 50.1 deg at 50 mV in (limit 45), loop crossover 25.0 kHz (23.0 kHz at gain 20), PMOS chopper overlap 0.07 ns |
| tt, bcs | offset 5.0 uV, filter amplifier phase margin 52.5 deg at 50 mV in |
| tt, wcs | offset 7.7 uV (9.2 uV at VDDA 3.6 V), loop phase margin 66.6 deg; start at the bottom 73.4 us, wake 54.4 us |

At the bottom of the range the start took 58.2 to 75.5 us from the supply ramp at five of the six
crossings, and the wake 37.1 to 55.7 us, with reset asserted in power-down and released 0.5 us
after EN. At ss, 100 C, 3.0 V the start-up testbench gave no figure: OUT was within 1 % of its final
value about 63 us after EN, but its 2 us means still moved 0.29 mV over the last 50 us of the
230 us run. Run once to 300 us at that crossing (a copy of the testbench and the measurement with
the stop moved, not committed) it read a start of 85.4 us and a wake of 66.4 us (limits 300 and
100 us), so the dead zone below the filter's window shows at none of the crossings while the hold
is served. The testbench in CI then ran 230 us, which its three corners needed (it now runs 245 us).

The gain testbench at fast_hot with SENSE_N at -50 mV gave no figure on 8 of its 10 mismatch
samples (`gain_mismatch`, a row of `signoff/crossings.toml` only). At the first level (10 mV in)
sample 1 sat 3.1 mV above its target in frozen A, and after 40 us of chopping its 2 us means still
moved 0.49 mV over the 25 us window. The nominal runs of the CI's gain rows settle within their
windows (0.062 and 0.018 % at that corner). A first level frozen 12 us longer gave the same
0.49 mV, so the shortfall is the chopping time of each level, not the start; it stays open in
`signoff/pending` (`gain_samples_settling`). At ss, 100 C, 3.0 V, the ten chop samples read 4.2 to
7.9 uV of offset and up to 0.033 mV pp of ripple, and the three at gain 20 read 3.9 to 6.6 uV.

With the VDDA good detector, READY and the new power-down order in the circuit, the power-sequencing
testbenches and the start were run again at the six crossings, with the circuit and testbenches of
commit 1ccb366 (nominal devices; the same blocks extracted, the VDDL watch and the VDDA good
detector as schematics), on 2026-12-26 after the CI run above. Every row that they reach was met:

| Testbench | Figures over the six crossings |
|---|---|
| VDDL absent, 10 us and 1 ms VDDA ramps, SENSE_N at -50 and +50 mV | VDDA current 0.030 to 0.083 uA (limit 1 uA; worst at ff, -40 C, 3.6 V), current out of SENSE_P 23 to 79 nA (limit 100 nA), highest switch gate drive over SENSE_P 0.055 to 0.218 V (limit 0.3 V; worst at ff, 100 C, 3.0 V) |
| VDDL sagging to 0 V while chopping | VDDL_OK fell at VDDL 0.71 V (ff, 100 C, 3.0 V) to 0.90 V (ff, -40 C), the force 0.68 to 0.86 V; current out of SENSE_P 64 to 71 nA (limit 100 nA); no overlap of the input chopper's A and B switches |
| VDDA late, bottom of the range | from VDDA ramping on to 1 %: 42.8 to 72.0 us, wake by EN alone 37.0 to 66.3 us (limits 100 us); READY at most 82.7 us after either; OUT's error while READY is high 0.0036 to 0.27 % (limit 1 %) |
| Start, bottom of the range | start 58.2 to 85.4 us (limit 300 us), wake 37.0 to 66.2 us (limit 100 us), READY 76.5 us after the reset's release and the wake, OUT's error while READY is high 0.0037 to 0.26 % |

At ss, 100 C, 3.0 V both the start and the late VDDA testbench gave no figure at their CI length
(245 and 315 us): OUT's 2 us means still moved 0.28 mV over the last 50 us, the slow tail at the
bottom of the range that the runs of b865bfc showed. Run 20 us longer (start) and 65 us longer (late
VDDA) they settle and read the figures in the table; the largest errors while READY is high (0.26
and 0.27 %) are from that crossing, where READY rises before the tail has ended. The late VDDA
testbench ran 315 us at the other five crossings. `make crossings` now runs both at the longer
stops. OUT's overshoot over its final value at the start was 361 to 444 mV.

`.ci/run` runs the README's two commands: `make main`, then `make test`, which runs the Python
and RTL tests on one core beside the sign-offs: the five drawn blocks' configurations side by side
(77 s for the five on 8 cores, against about 230 s one after another in the run of 71beafc below),
then the whole circuit.
The `.ci/run` above printed "CI time: 3427 s wall, 19447 s user and 105 s system CPU" on 8 cores:
57 minutes and 326 minutes of CPU time, over the 25 minutes and 150 CPU minutes aimed at (listed as
`ci_time` in `signoff/pending`). The whole circuit's rows took 2173 s of wall time and its planted
faults 943 s. Summed over the runs of each testbench (wall time, eight runs at once): chop 4690 s
(43 runs), startup 3812 s (15), gain 2954 s (12), step 1635 s (6), vdda_late 884 s (3), psrr
865 s (6), sag 335 s (3), powerdown 251 s (8), testmode 179 s (9), level_shift 157 s (4) and
no_vddl 34 s (6); the planted faults' runs 3292 s, of which READY's took 1049 s and VDDA_OK's
1214 s. The clean-clone run of b865bfc, before the power sequencing's testbenches, faults and
blocks, took 2142 s and 209 CPU minutes; a run of a testbench that both have takes 11 % (step) to
34 % (chop, 109 s against 81 s) longer now, and every run holds 23 more transistors (the watch, nn_vdda_good and the bias sink that feeds it). On 2 cores 326 CPU minutes would come to about 163 minutes (an
estimate, not run), over CI's 120 minutes. A first clean-clone run of e45bc92 took 3410 s and
19,063 s of CPU time and ended SIGNOFF FAIL; the design notes say why ("Operating point with the
OK lines fed back", "The planted watch fault stopped the slow ramp").

A clean-clone `.ci/run` of 71beafc, the same circuit and testbenches as 1ccb366, printed "CI time:
8879 s wall, 46230 s user and 263 s system CPU" on a machine that ran each testbench 2 to 2.7 times
slower (chop 9141 s over its 43 runs, startup 8495 s, gain 6990 s, step 4386 s, psrr 2476 s,
vdda_late 1796 s): the whole circuit's rows took 4998 s and its planted faults 3239 s, and CI's own
run of that commit was stopped at its limit of 7200 s among the faults. signoff runs each fault's
corners two at a time, so the faults took as long as their slowest pair: VDDA_OK's strap, aimed at
`ready_late`, ran the late-VDDA testbench for 3230 s (2245 s at tt); READY's, at `ready_valid_top`,
the start at the top of the range for 2886 s; the shared gain tap, at `psrr_top`, 1752 s. The faults
are now aimed at short testbenches (the table below): VDDA_OK's strap at the detector's own sweep,
READY's at the logic testbench, the output-gate slip at `pd_current_cold` (two runs in place of
six) and both gain-tap slips at nn_gain's `ratio_error`, whose faults check took 6 s. The project's
rows now come longest first, as signoff starts the runs in the order of the rows; replayed with the
run times of 71beafc on eight slots, the rows end after 4723 s in the new order and 4894 s in the
old (the run itself: 4998 s). The clean-clone `.ci/run` of 54b8cd1, with the new order, aims and
side-by-side sign-offs on the same machine, printed "CI time: 5544 s wall, 39758 s user and 209 s
system CPU": the whole circuit's rows 4884 s (48 of 48 met), its 8 planted faults 302 s, the Python
tests 440 s beside the sign-offs. That is inside CI's 120 minutes, and still over the 25 minutes and
150 CPU minutes aimed at.

## Clock logic, loop model and planted faults

nn_clock (`rtl/nn_clock.sv`) has two command testbenches in Icarus (`narrow_null/logic.py`). The
logic testbench drives the loop model with the RTL, checks that chopping gives 10 x the input within
the model's residual offset from 10 to 110 mV with SENSE_N at -50, 0 and +50 mV, that frozen A and B
give the model's raw offset through the production tester's formula (`narrow_null/raw_offset.py`),
and that every mode change passes a gap with the phases never overlapping. It checks the modes
around the model too: 20 x the input at GAIN high, a change of GAIN at every tick in every mode,
each made on one clock edge in the middle of a gap with the hold switch open, and OUT settling
within 0.5 mV in at most 300 us (37.4 us in the run above, a figure of the loop model, not run on
the transistors), and power-down, where the phases hold A, OUT sits at VSS, and the wake keeps VI
held for 96 ticks before a tap joins FB, also when reset is asserted in power-down and released
0.5 us after EN rises. It checks the power-down order from a running loop at every tick and gain
(B off, A through a gap, PD with A, the tap 16 ticks later, the hold a tick after), VDDA_OK low
holding the loop with PD left to EN, VDDL_OK low powering down, and READY on every edge: its rise
512 ticks after each hold and mode change, its falls, and OUT within 1 % of its final value in the
loop model whenever READY is high. The reset testbench asserts reset at each of the 16 ticks in every
TEST mode, at both gains and in power-down, and at every edge of the power-down order, checks that VI
stays held for 96 ticks and READY low for 512 more after each release, and counts unknown outputs.
Both testbenches share their phase, tap and power-down checks (`benches/logic/nn_clock_checks.sv`). `narrow_null/flow.py`
takes nn_clock through the stock OpenROAD flow on sg13g2_stdcell (inputs in `flow/`) at the kit's
slow and fast corners with a 5 % derate, and reads slack and violations from the flow's own reports.
Its DRC runs the kit's deck without the global density rules, which are rules for the whole chip
after its fill (the 100.8 um block before the modes showed 15 density markers without fill and 13
with the flow's metal fill; they have not been counted again on the 126.9 um block of the modes, nor on the 166.7 um block of READY and the supply lines).

The loop model (`model/nn_model.sv`) takes its parameters from testbenches of the blocks in place
(`benches/model/`, run by `narrow_null/model.py` as the command bench `model`), at the same corner
and on the same mismatch sample as the transistor chop testbench that it is held against. Each of
those testbenches holds the whole top level in the chop testbench's device order, with one
connection opened, because ngspice draws mismatch in netlist order.

Each fault's first figure is that of the row it is aimed at. Where the aim moved after the run of
71beafc, the new figure comes from the row's testbench run on a copy with the patch applied
(`signoff sim` at the row's corners, `python3 -m narrow_null.logic`, or nn_gain's own `signoff run`),
and the figure after it from that run's faults check.

| Planted fault | Patch | Caught by |
|---|---|---|
| C_I drawn at 40 pF, in the integrator's schematic and layout alike: moves C_I and the loop's crossover | `tests/faults/nn_integrator_40pf.patch` | row `loop_stability` (43.6 deg at slow_cold, limit 45) |
| the phase shifter's latch PMOS drawn at 2/0.5 um in place of 0.5/2 um, in schematic and layout | `tests/faults/nn_level_shift_strong_latch.patch` | row `level_shift_cross` (0, the shifter stops switching) |
| a missing substrate-tie row in nn_core's layout | `tests/faults/nn_core_missing_tie.patch` | row `latchup` |
| a phase change into A that skips the gap, in nn_clock | `tests/faults/nn_clock_no_gap.patch` | row `logic_bench` |
| one divider unit drawn 10 % long, in nn_gain's layout (its own configuration, as are both gain-tap slips) | `tests/faults/nn_gain_long_unit.patch` | row `ratio_error` of `signoff/nn_gain.toml` (0.50 %, limit 0.1 %); LVS passes it |
| a chopper drawn with its sources swapped, in nn_core | `tests/faults/nn_core_swapped_chopper.patch` | LVS of `signoff/nn_core.toml` |
| the filter's output-device gate pulled up to VDDA in power-down, in nn_filter | `tests/faults/nn_filter_output_gate_high.patch` | row `pd_current_cold` (310 uA at ff, -40 C, 3.6 V, SENSE_N +50 mV; `pd_current` read 147 to 233 uA over the corners) |
| the gain-10 tap switch on the node one unit above its tap, in nn_gain's schematic and layout | `tests/faults/nn_gain_tap10_wrong_node.patch` | row `ratio_error` of `signoff/nn_gain.toml` (33.3 % at gain 10 at every corner; `function_typical` read 33.3 % at tt) |
| both tap switches on the gain-10 line, so both taps join FB, in nn_gain's schematic and layout | `tests/faults/nn_gain_shared_tap_gate.patch` | row `ratio_error` of `signoff/nn_gain.toml` (51 to 222 % over the corners and both gains); in the whole circuit the gain near 18 leaves OUT near 2 V at the top of the range, and `psrr_top` read 29.4 to 56.9 dB |
| the watch's latch pull-up drawn as the first watch's, a diode and a 60 um PMOS, with no power-up capacitor | `tests/faults/nn_vddl_watch_weak_pullup.patch` | row `pd_no_vddl` (6.9 to 89 uA over the corners, limit 1 uA): the latch starts untripped and the biases come on during the 1 ms ramp |
| VDDA_OK strapped high in nn_vdda_good's output stage | `tests/faults/nn_vdda_good_tied_high.patch` | row `vdda_good_off` (0 V at every corner and sample, limit 1.5 V): VDDA_OK is high from 0 V; in the late-VDDA testbench READY rose while VDDA rested at 1.5 V (`ready_late` 1.9 to 40.5 %) |
| READY set as the hold ends, with no settle count, in nn_clock | `tests/faults/nn_clock_ready_with_hold.patch` | row `logic_bench` (56,770 failed checks); `ready_valid_top` read 79.0 to 92.7 % |

`signoff/pending`, which `make test` prints, holds the statement on the kit's LU.b under a bare key
(our own latch-up row stands in for it), `ci_time`: the sign-off is over the 25 minutes and 150 CPU
minutes aimed at (see the design notes, "Sign-off time with the blocks drawn"), and
`gain_samples_settling`, the gain testbench's mismatch samples at one crossing (above). Every row
of the specification and every row of the modes and the power sequencing is met.

## Files

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block (nn_bias, nn_core, nn_gain, nn_integrator, nn_filter, nn_level_shift for the phases, nn_level_shift_static for the mode lines, nn_vddl_watch, nn_vdda_good), and the top level `narrow_null` |
| `rtl/nn_clock.sv` | chop clock, phases, the decode of TEST, EN and GAIN, the holds for VDDA_OK and VDDL_OK, and READY |
| `model/nn_model.sv` | real-number model of the loop |
| `layout/` | one gdstk script a drawn block (`nn_core.py`, `nn_gain.py`, `nn_integrator.py`, `nn_level_shift.py`, `nn_level_shift_static.py`), the shifters' shared half-cells (`shifter.py`) and the kit module (`kit.py`); `make gds` writes `build/gds/<block>.gds` |
| `flow/` | the OpenROAD flow's configuration and constraints for nn_clock |
| `benches/` | ngspice testbenches; `include/` holds what the whole-circuit transients share (with `nn_clock_cosim.v`, nn_clock's wrapper for d_cosim), `model/` the model's block testbenches and its Icarus testbench, `logic/` the logic testbenches and their shared checks (`nn_clock_checks.sv`) |
| `narrow_null/measure.py` | figures from the testbenches' waveforms (a post script of each transient bench) |
| `narrow_null/raw_offset.py` | the production tester's raw offset from the two frozen phases |
| `narrow_null/model.py`, `logic.py`, `flow.py` | the command benches of the model, the logic testbenches and the flow |
| `narrow_null/latchup.py` | our LU.b check on one or more GDS files |
| `narrow_null/fingers.py` | merges the extracted core's parallel fingers |
| `tools/` | gm/ID sweeps (`gmid.py`), the sizing scripts of each block, the plots of the main job, the layout, the spectrum and the datasheet, and the datasheet's table |
| `tests/` | tests of the Python code and of the logic testbenches; `cases/` holds their inputs, `faults/` the planted faults |
| `signoff/` | the sign-off configurations (`narrow_null`, `nn_core`, `nn_gain`, `nn_integrator`, `nn_level_shift`, `nn_level_shift_static`, `crossings`), the corners that the drawn blocks' configurations share (`drawn_blocks.toml`), the locked limits and the pending list |
| `doc/` | datasheet and its generated table and curves, design review, design notes, offset budget, layout pictures |
