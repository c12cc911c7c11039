# narrow-null

narrow-null is a chopper current-sense amplifier IP on IHP SG13G2 (sg13_hv devices). It amplifies
the drop across a low-side shunt by 10 V/V, referred to the Kelvin pin SENSE_N, for a 1.2 V ADC,
and holds its input offset within 60 uV without trim while it shares a 3.3 V supply with logic.

```
make main    # the chop testbench at typical: figures, and a plot of OUT in build/chop_tt.png
make test    # Python and RTL tests, then signoff run on signoff/narrow_null.toml, then the pending list
```

Both commands install the Python packages they need (`requirements.txt`) and build the clock logic
first. They need the tools of this design kit's machine: ngspice 45 with XSPICE and d_cosim, Icarus
Verilog 13, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything
that failed is on `signoff/pending`.

## How it works

```
 SENSE_P ──┐
           ├─ TG input chopper (A, B) ─ PMOS pair ─► fold nodes ─ output chopper (C) ─ NMOS cascodes ─► VI
 FB ───────┘                                        (NMOS low-voltage cascode mirror)   PMOS sources
   ▲                                                                                    with chopper (C)
   │                                         C_I 40 pF (cap_cmim) on VI
   │                                                   │
   │        nn_filter: unity-gain Sallen-Key (rppd, cap_cmim) around a PMOS-input Miller two-stage,
   │        0.4 V level shift in its feedback, so V(VI) = V(OUT) + 0.4 V
   │                                                   │
   └── nn_gain: ten rhigh units of 5 kOhm, 45k / 5k, returned to SENSE_N ◄──── OUT (5 pF, ADC)

 CLK 8 MHz, RST_N, TEST[1:0] ─ nn_clock (VDDL) ─ PHA, PHB, PHC ─ nn_level_shift x3 ─ A/AB, B/BB, C/CB
 IBIAS 5 uA ─ nn_bias (cascoded NMOS sinks) ─ one bias current each to nn_core and nn_filter
```

The OTA's output chopper sits inside its NMOS low-voltage cascode mirror, between the mirror devices
and the cascodes' sources. Swapping there exchanges which pair current reaches the mirror's diode
side, so one chopper demodulates the signal and also chops the pair's and the mirror's mismatch. The
PMOS current sources at the top have a chopper of their own. The output current integrates on C_I,
and the Sallen-Key filter takes the chopping ripple off before OUT. The filter's own offset and level
shift sit inside the loop, so the OTA's DC gain divides them.

The input chopper breaks before it makes: a gap of one clock tick (125 ns) separates phases A and B,
and the pair gates hold their charge over it. The output and source choppers run from a third phase,
PHC, which changes in the middle of each gap. Its complementary pair C/CB crosses at 1.3 to 2.1 V
(level-shifter testbench), so both switches of a pair conduct only briefly at each change, and the two
NMOS cascodes (and the two PMOS cascodes) share a source node only then. How long that overlap lasts
with the real switches has not been measured yet. Were
they joined for the whole gap, the cascodes' V_T mismatch would reach the output unchopped (150 uV at
the input for 1 mV of mismatch).

| Pin | Range | Function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | analog supply |
| VDDL | 1.08 to 1.32 V | logic supply (nn_clock, level shifters' input side) |
| VSS | 0 V | ground and substrate |
| IBIAS | 5 uA into the pin, pin at about 1.3 V | reference current |
| SENSE_P | 10 to 110 mV above SENSE_N | shunt, high side |
| SENSE_N | -50 to +50 mV | Kelvin return, carries the divider current |
| OUT | SENSE_N + 10 x (SENSE_P - SENSE_N) | to the ADC, 5 pF |
| CLK | 8 MHz, VDDL levels | chop clock source |
| RST_N | VDDL levels | reset, active low: B falls at once, A rises after a gap |
| TEST[1:0] | VDDL levels | 00 and 11 chopping, 01 frozen in phase A, 10 frozen in phase B |

## Results

All figures below come from one run of `signoff run signoff/narrow_null.toml` in the working tree on
2026-12-24 (8 cores, 1346 s for the specification rows), on the schematic with junction areas and
estimated wire loads, the clock logic running in d_cosim. None is from a layout or the model yet. Mismatch
samples (10, fixed seeds) are run at typical, where the limits ask for them.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical: output error, 50 mV in, chopping | at most 1 % | 0.020 % | | | met |
| function: the same at every corner | at most 1 % | 0.020 % | 0.015 % | 0.028 % | met |
| offset, worst of 10 mismatch samples | at most 60 uV | 25.1 uV (nominal 10.6) | 7.4 uV (nominal) | 14.2 uV (nominal) | met |
| ripple at OUT, worst of 10 samples | at most 1.5 mV pp | 0.034 mV pp | 0.009 (nominal) | 0.020 (nominal) | met |
| gain error over 10 to 110 mV, SENSE_N at -50 / +50 mV | at most 1 % | 0.070 / 0.040 % | 0.048 / 0.037 % | 0.815 / 0.063 % | met |
| settling of a 10 mV step to 1 % | at most 100 us | 35.4 us | 28.7 us | 39.2 us | met |
| PSRR, 20 mV pp at 10 kHz on VDDA | at least 60 dB | 78.7 dB | 75.6 dB | 79.9 dB | met |
| test mode, frozen A / frozen B | at most 300 us | 0 / 0 us | 0 / 0 us | 0 / 0 us | met |
| supply current from VDDA, 3.3 V, 27 C | at most 260 uA | 108.0 uA | | | met |
| loop phase margin, frozen A | at least 45 deg | 69.8 deg | 65.5 deg | 73.2 deg | met |
| filter amplifier phase margin | at least 45 deg | 61.1 deg | 63.1 deg | 58.9 deg | met |
| start-up from the supply ramp to 1 % | at most 300 us | 43.4 us | 39.0 us | 46.3 us | met |
| noise density at 10 kHz, frozen A, an estimate from `.noise` (stretch) | at most 40 nV/rtHz | 48.3 | 42.3 | 54.6 | stretch, missed |
| offset, worst sample (stretch) | at most 20 uV | 25.1 uV | | | stretch, missed |
| model ripple against the transistors | at most 25 % | | | | pending: no model |
| logic bench, logic reset, flow slack and violations | | | | | pending: not built |
| level_shift_cross: shifter at ss, -40 C, VDDL 1.08 V, VDDA 3.6 V | reaches both rails | | 1 (yes) | | met (project row) |
| function_cross: output error at the same point | at most 1 % | | 0.020 % | | met (project row) |

The nominal figures at slow_cold and fast_hot come from the same run's corner runs without mismatch.
The gain error at fast_hot with SENSE_N at -50 mV is the closest to its limit. There the 10 mV input
puts OUT at 50 mV and VI at about 0.45 V, where the OTA's output cascode is about 22 mV into triode,
so the loop gain drops at the low end of the range. The test-mode figures are 0 because the nominal
circuit has almost no raw offset, so frozen A and frozen B give outputs within 0.5 mV of each other;
that row is not run on mismatch samples.

The whole `signoff run` took about 23 minutes on this machine's 8 cores. `.ci/run` on a fresh clone
with an empty HOME took 1261 s on the same machine, with the same figures; on 2 cores it will take
roughly four times as long.

What is not built yet, and each row still open, is listed in `signoff/pending`, which `make test`
prints.

## Files

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `narrow_null` |
| `rtl/nn_clock.sv` | chop clock, phases and test-mode decode |
| `benches/` | ngspice testbenches; `include/` holds what the whole-circuit transients share |
| `narrow_null/measure.py` | figures from the testbenches' waveforms (a post script of each transient bench) |
| `tools/` | gm/ID sweeps (`gmid.py`), the sizing scripts of each block, the plot of the main job |
| `tests/` | tests of the measurement code and the nn_clock testbench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
