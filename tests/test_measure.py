import math

import numpy as np
import pytest

from narrow_null import measure
from narrow_null.measure import MeasureError

STEP = 5e-9


def square(time, period=2e-6, high=1.2):
    return np.where((time % period) < period / 2, high, 0.0)


def triangle(time, period=2e-6, span=1e-3):
    position = (time % period) / period
    return span * (2 * np.abs(position - 0.5) - 0.5)


def clock(time, rise, fall, ramp=10e-9, period=2e-6, high=3.3):
    """Trapezoid that starts rising at rise and falling at fall, both within one period."""
    position = time % period
    edges = [(rise, 0.0), (rise + ramp, high), (fall, high), (fall + ramp, 0.0)]
    if fall < rise:
        edges = [(fall, high), (fall + ramp, 0.0), (rise, 0.0), (rise + ramp, high)]
    points, values = zip(*edges)
    return np.interp(position, points, values, period=period)


def chop_waves(offset, ratio=10.05, ripple=1e-3, stop=200e-6, drift=0.0, late=0.0, signal=0.05, gain_pin=0.0):
    time = np.arange(0, stop + STEP / 2, STEP)
    out = ratio * (signal + offset) + triangle(time, span=ripple) + drift * time / stop
    # C rises at 0 and falls at 1 us; CB rises late by `late` after 1 us and falls at 0
    return {"time": time, "vo": out, "vi": np.full_like(time, signal), "vfb": out / ratio,
            "idd": np.full_like(time, 150e-6), "pha": square(time),
            "gate_c": clock(time, 0.0, 1e-6), "gate_cb": clock(time, 1e-6 + late, 0.0),
            "fold1": np.full_like(time, 0.45), "source1": np.full_like(time, 2.8),
            "gain_pin": np.full_like(time, gain_pin)}


def write(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")


def test_chop_known_offset_both_signs():
    for offset in (37e-6, -37e-6):
        figures = measure.chop(chop_waves(offset), (8e-6, 9e-6), (160e-6, 200e-6), 0.6)
        assert figures["offset_uv"] == pytest.approx(37, abs=0.5)
        assert figures["ripple_mvpp"] == pytest.approx(1.0, rel=0.02)
        assert figures["idd_ua"] == pytest.approx(150, rel=1e-6)
        assert figures["vout_error_pct"] == pytest.approx(abs(10.05 * (0.05 + offset) / 0.5 - 1) * 100, rel=1e-3)


def test_chop_uses_its_own_divider_ratio():
    figures = measure.chop(chop_waves(0.0, ratio=10.1), (8e-6, 9e-6), (160e-6, 200e-6), 0.6)
    assert figures["offset_uv"] < 0.5
    assert figures["vout_error_pct"] == pytest.approx(1.0, rel=1e-3)


def test_chop_at_gain_20():
    # 25 mV in, a 20.1 divider and 12 uV of offset: the error is against 20 x 25 mV
    figures = measure.chop(chop_waves(12e-6, ratio=20.1, signal=0.025, gain_pin=1.2), (8e-6, 9e-6), (160e-6, 200e-6), 0.6)
    assert figures["offset_uv"] == pytest.approx(12, abs=0.5)
    assert figures["vout_error_pct"] == pytest.approx(abs(20.1 * 0.025012 / 0.5 - 1) * 100, rel=1e-3)
    # the same run read as gain 10 would be 100 % off, and a ratio far from the pin's gain is refused
    with pytest.raises(MeasureError, match="not near 10"):
        measure.chop(chop_waves(12e-6, ratio=20.1, signal=0.025), (8e-6, 9e-6), (160e-6, 200e-6), 0.6)


def test_chop_windows_follow_the_gain_pin():
    waves = chop_waves(0.0, stop=140e-6)
    assert np.allclose(measure.chop_windows(waves, 0.6), ((32e-6, 42e-6), (92e-6, 112e-6)), rtol=1e-9)
    waves["gain_pin"][:] = 1.2
    assert np.allclose(measure.chop_windows(waves, 0.6), ((32e-6, 42e-6), (112e-6, 132e-6)), rtol=1e-9)


def test_chop_at_gain_20_refuses_a_run_cut_short(tmp_path):
    write(tmp_path / "chop.dat", chop_waves(12e-6, ratio=20.1, signal=0.025, stop=122e-6, gain_pin=1.2))
    assert measure.main(["chop", "--dir", str(tmp_path)]) == 1
    write(tmp_path / "chop.dat", chop_waves(12e-6, ratio=20.1, signal=0.025, stop=132e-6, gain_pin=1.2))
    assert measure.main(["chop", "--dir", str(tmp_path)]) == 0


def test_nominal_gain_from_the_pin():
    time = np.arange(0, 10e-6, 1e-7)
    assert measure.nominal_gain({"time": time, "gain_pin": np.full_like(time, 0.01)}, 0.6) == 10
    assert measure.nominal_gain({"time": time, "gain_pin": np.full_like(time, 1.19)}, 0.6) == 20
    with pytest.raises(MeasureError, match="changed"):
        measure.nominal_gain({"time": time, "gain_pin": np.where(time < 5e-6, 0.0, 1.2)}, 0.6)
    with pytest.raises(MeasureError, match="gain_pin was not written"):
        measure.nominal_gain({"time": time}, 0.6)


def test_chop_refuses_a_stopped_clock():
    waves = chop_waves(0.0)
    waves["pha"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="chopping stopped"):
        measure.chop(waves, (8e-6, 9e-6), (160e-6, 200e-6), 0.6)


def test_chop_refuses_a_moving_output():
    with pytest.raises(MeasureError, match="not settled"):
        measure.chop(chop_waves(0.0, drift=2e-3), (8e-6, 9e-6), (160e-6, 200e-6), 0.6)


def test_divider_ratio_with_a_lagging_divider():
    # OUT settles from 0.4 V with a 5 us time constant; FB follows 15 ns late
    time = np.arange(0, 40e-6, STEP)
    out = 0.5 - 0.1 * np.exp(-time / 5e-6)
    feedback = (0.5 - 0.1 * np.exp(-(time - 15e-9) / 5e-6)) / 9.99
    assert measure.divider_ratio(time, out, feedback, 2e-6, 12e-6) == pytest.approx(9.99, rel=1e-6)
    # the plain ratio is off by more than 1e-4 there
    assert abs(out[400:2400].mean() / feedback[400:2400].mean() / 9.99 - 1) > 1e-4


def test_divider_ratio_refuses_what_a_lag_does_not_explain():
    time = np.arange(0, 40e-6, STEP)
    out = np.full_like(time, 0.5)
    feedback = out / 10 + 1e-6 * np.sin(2 * math.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="lagging divider"):
        measure.divider_ratio(time, out, feedback, 2e-6, 12e-6)
    waves = chop_waves(0.0)
    waves["vfb"] = waves["vfb"] + 1e-6 * np.sin(2 * math.pi * 1e6 * waves["time"])
    with pytest.raises(MeasureError, match="lagging divider"):
        measure.chop(waves, (8e-6, 9e-6), (160e-6, 200e-6), 0.6)


def test_chopper_overlap_of_known_edges():
    # 10 ns ramps from 0 to 3.3 V: an NMOS with its source at 0.45 V is on above 0.95 V, a PMOS
    # with its source at 2.8 V below 2.3 V
    ramp, high = 10.0, 3.3
    nmos = ramp * (1 - 2 * 0.95 / high)
    pmos = ramp * 1.3 / high
    figures = measure.chop(chop_waves(0.0), (8e-6, 9e-6), (160e-6, 200e-6), 0.6)
    assert figures["overlap_n_ns"] == pytest.approx(nmos, abs=1e-3)
    assert figures["overlap_p_ns"] == pytest.approx(pmos, abs=1e-3)
    assert figures["overlap_skew_n_ns"] == pytest.approx(0, abs=1e-3)
    assert figures["overlap_skew_p_ns"] == pytest.approx(0, abs=1e-3)

    # CB 10 ns late: a gap in the NMOS pair when CB turns on, a longer PMOS overlap when C falls
    figures = measure.chop(chop_waves(0.0, late=10e-9), (8e-6, 9e-6), (160e-6, 200e-6), 0.6)
    assert figures["overlap_n_ns"] == pytest.approx(nmos, abs=1e-3)
    assert figures["overlap_skew_n_ns"] == pytest.approx(10, abs=1e-3)
    assert figures["overlap_p_ns"] == pytest.approx(pmos + 10, abs=1e-3)
    assert figures["overlap_skew_p_ns"] == pytest.approx(10, abs=1e-3)


def test_chopper_overlap_in_either_order():
    waves = chop_waves(0.0, late=10e-9)
    waves["gate_c"], waves["gate_cb"] = waves["gate_cb"], waves["gate_c"]
    figures = measure.chop(waves, (8e-6, 9e-6), (160e-6, 200e-6), 0.6)
    assert figures["overlap_p_ns"] == pytest.approx(10 * 1.3 / 3.3 + 10, abs=1e-3)
    assert figures["overlap_skew_n_ns"] == pytest.approx(10, abs=1e-3)


def test_chopper_overlap_refuses_missing_or_stopped_gates():
    waves = chop_waves(0.0)
    del waves["source1"]
    with pytest.raises(MeasureError, match="source1 was not written"):
        measure.chop(waves, (8e-6, 9e-6), (160e-6, 200e-6), 0.6)
    waves = chop_waves(0.0)
    waves["gate_cb"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="turned off 0 times"):
        measure.chop(waves, (8e-6, 9e-6), (160e-6, 200e-6), 0.6)


def gain_waves(errors, gain=10, pin=0.0):
    levels = [level * 10 / gain for level in (0.01, 0.035, 0.06, 0.085, 0.11)]
    time = np.arange(0, 400e-6 + STEP, 20e-9)
    sense, out = np.zeros_like(time), np.zeros_like(time)
    output = 0.1
    edges = [0, 100e-6, 175e-6, 250e-6, 325e-6, 400e-6]
    for number, level in enumerate(levels):
        if number:
            output += gain * (1 + errors[number - 1]) * (level - levels[number - 1])
        # the output follows the input a microsecond later, as a loop would
        sense[time >= edges[number]] = level
        out[time >= edges[number] + 1e-6] = output
    return {"time": time, "vo": out, "vi": sense, "pha": square(time), "gain_pin": np.full_like(time, pin)}, edges[1:]


def test_gain_picks_the_worst_increment_in_either_order():
    for errors in ([0.005, 0.008, 0.0, 0.0], [0.0, 0.0, 0.008, 0.005]):
        waves, ends = gain_waves(errors)
        figures = measure.gain(waves, ends, 25e-6, 0.6)
        assert figures["gain_error_pct"] == pytest.approx(0.8, rel=1e-3)


def test_gain_at_gain_20():
    waves, ends = gain_waves([0.0, -0.004, 0.002, 0.0], gain=20, pin=1.2)
    assert measure.gain(waves, ends, 25e-6, 0.6)["gain_error_pct"] == pytest.approx(0.4, rel=1e-3)
    # read against 10 V/V the same output is 100 % off
    waves["gain_pin"][:] = 0.0
    assert measure.gain(waves, ends, 25e-6, 0.6)["gain_error_pct"] == pytest.approx(100.4, rel=1e-3)


def test_gain_refuses_a_level_read_frozen():
    waves, ends = gain_waves([0.0, 0.0, 0.0, 0.0])
    waves["pha"] = np.where((waves["time"] > 300e-6) & (waves["time"] < 326e-6), 1.2, waves["pha"])
    with pytest.raises(MeasureError, match="chopping stopped"):
        measure.gain(waves, ends, 25e-6, 0.6)


def settling(time, edges, levels, taus):
    out = np.full_like(time, levels[0])
    for edge, low, high, tau in zip(edges, levels, levels[1:], taus):
        after = time >= edge
        out[after] = high + (low - high) * np.exp(-(time[after] - edge) / tau)
    return out


def test_step_takes_the_slower_edge_in_either_order():
    time = np.arange(0, 300e-6 + STEP, 10e-9)
    for taus in ((4e-6, 8e-6), (8e-6, 4e-6)):
        out = settling(time, [100e-6, 200e-6], [0.5, 0.6, 0.5], taus)
        figures = measure.step({"time": time, "vo": out, "pha": square(time)}, [100e-6, 200e-6], 300e-6, 0.6)
        # 8 us times ln(100), plus about half the 2 us averaging window
        assert figures["settle_us"] == pytest.approx(8 * math.log(100) + 1, abs=0.6)


def test_step_refuses_a_missing_step():
    time = np.arange(0, 300e-6 + STEP, 10e-9)
    with pytest.raises(MeasureError, match="moved only"):
        measure.step({"time": time, "vo": np.full_like(time, 0.5), "pha": square(time)}, [100e-6, 200e-6], 300e-6, 0.6)


def test_step_refuses_a_frozen_phase():
    time = np.arange(0, 300e-6 + STEP, 10e-9)
    out = settling(time, [100e-6, 200e-6], [0.5, 0.6, 0.5], (8e-6, 8e-6))
    with pytest.raises(MeasureError, match="chopping stopped"):
        measure.step({"time": time, "vo": out, "pha": np.where(time < 70e-6, 1.2, square(time))},
                     [100e-6, 200e-6], 300e-6, 0.6)


def test_psrr_of_a_known_ripple():
    time = np.arange(0, 300e-6 + STEP, 10e-9)
    supply = 3.3 + 10e-3 * np.sin(2 * math.pi * 10e3 * time)
    out = 0.5 + 1e-4 * np.sin(2 * math.pi * 10e3 * time + 1.0) + 1e-3 * time / 300e-6
    waves = {"time": time, "vo": out, "vdda": supply, "pha": square(time), "gain_pin": np.zeros_like(time)}
    assert measure.psrr(waves, 10e3, 100e-6, 2, 10e-3, 0.6)["psrr_db"] == pytest.approx(60.0, abs=0.05)
    # the same output at gain 20 is half the error at the input
    waves["gain_pin"][:] = 1.2
    assert measure.psrr(waves, 10e3, 100e-6, 2, 10e-3, 0.6)["psrr_db"] == pytest.approx(66.02, abs=0.05)


def test_psrr_refuses_a_missing_supply_ripple():
    time = np.arange(0, 300e-6 + STEP, 10e-9)
    with pytest.raises(MeasureError, match="supply ripple"):
        measure.psrr({"time": time, "vo": np.full_like(time, 0.5), "vdda": np.full_like(time, 3.3),
                      "pha": square(time), "gain_pin": np.zeros_like(time)}, 10e3, 100e-6, 2, 10e-3, 0.6)


def test_psrr_refuses_a_frozen_phase():
    time = np.arange(0, 300e-6 + STEP, 10e-9)
    supply = 3.3 + 10e-3 * np.sin(2 * math.pi * 10e3 * time)
    out = 0.5 + 1e-4 * np.sin(2 * math.pi * 10e3 * time + 1.0)
    waves = {"time": time, "vo": out, "vdda": supply, "pha": np.full_like(time, 1.2), "gain_pin": np.zeros_like(time)}
    with pytest.raises(MeasureError, match="chopping stopped"):
        measure.psrr(waves, 10e3, 100e-6, 2, 10e-3, 0.6)


def test_testmode_names_each_window_by_its_phase():
    time = np.arange(0, 800e-6 + STEP, 20e-9)
    out = settling(time, [100e-6, 450e-6], [0.5, 0.56, 0.5], (8e-6, 16e-6))
    figures = measure.testmode({"time": time, "vo": out, "gain_pin": np.zeros_like(time)}, [100e-6, 450e-6], 800e-6, 0.6)
    assert figures["settle_b_us"] == pytest.approx(8 * math.log(60 / 0.5), abs=0.2)
    assert figures["settle_a_us"] == pytest.approx(16 * math.log(60 / 0.5), abs=0.2)
    assert figures["step_b_mv"] == pytest.approx(60, rel=1e-3)
    assert figures["step_a_mv"] == pytest.approx(-60, rel=1e-3)


def test_testmode_raw_offset_of_known_frozen_outputs():
    # 50 mV in with 0.75 mV raw: A settles at 507.5 mV, B at 492.5 mV
    time = np.arange(0, 800e-6 + STEP, 20e-9)
    for phase_a, phase_b, expected in ((0.5075, 0.4925, 750.0), (0.4925, 0.5075, -750.0)):
        out = settling(time, [100e-6, 450e-6], [phase_a, phase_b, phase_a], (8e-6, 16e-6))
        waves = {"time": time, "vo": out, "gain_pin": np.zeros_like(time)}
        assert measure.testmode(waves, [100e-6, 450e-6], 800e-6, 0.6)["raw_offset_uv"] == pytest.approx(expected, abs=0.05)
        # at gain 20 the same outputs are half the raw offset
        waves["gain_pin"][:] = 1.2
        assert measure.testmode(waves, [100e-6, 450e-6], 800e-6, 0.6)["raw_offset_uv"] == pytest.approx(expected / 2, abs=0.05)


def startup_waves(taus, final=0.1, ready_delays=(76e-6, 77e-6), overshoot=0.0):
    """Start from 0 at the reset's release, power-down (OUT at VSS, no chopping) and a wake, to the end
    of the start-up testbench; READY rises ready_delays after the release and after the wake, and
    OUT's start passes final by `overshoot` for a microsecond at 80 us."""
    release, down_at, wake = measure.RELEASE, measure.POWER_DOWN, measure.WAKE
    time = np.arange(0, measure.STARTUP_STOP + STEP, 10e-9)
    out = settling(time, [release], [0.0, final], taus[:1])
    out[(time > 80e-6) & (time < 81e-6)] += overshoot
    awake = time >= wake
    out[awake] = final * (1 - np.exp(-(time[awake] - wake) / taus[1]))
    down = (time > down_at + 0.2e-6) & (time < wake + 0.1e-6)
    out[down & ~awake] = 0.0
    ready = ((time > release + ready_delays[0]) & (time < down_at + 0.1e-6)) | (time > wake + ready_delays[1])
    return {"time": time, "vo": out, "pha": np.where(down, 1.2, square(time)), "pd": np.where(down, 1.2, 0.0),
            "ready": np.where(ready, 1.2, 0.0)}


def test_startup_and_wake_in_either_order():
    for taus in ((8e-6, 5e-6), (5e-6, 8e-6)):
        figures = measure.startup(startup_waves(taus), 0.6)
        # tau times ln(100), plus about half the 2 us averaging window
        assert figures["settle_us"] == pytest.approx(measure.RELEASE * 1e6 + taus[0] * 1e6 * math.log(100) + 1, abs=0.6)
        assert figures["wake_us"] == pytest.approx(taus[1] * 1e6 * math.log(100) + 1, abs=0.6)


def test_startup_refuses_a_missing_power_down_or_a_late_start():
    waves = startup_waves((8e-6, 5e-6))
    waves["pd"][:] = 0.0
    with pytest.raises(MeasureError, match="PD line"):
        measure.startup(waves, 0.6)
    # a start that is still out of its band when power-down begins
    with pytest.raises(MeasureError, match="never settled"):
        measure.startup(startup_waves((30e-6, 5e-6)), 0.6)


def test_startup_takes_its_final_value_at_the_end_of_a_longer_run():
    waves = startup_waves((8e-6, 5e-6))
    short = {name: values[:-3000] for name, values in waves.items()}
    with pytest.raises(MeasureError, match="ends at"):
        measure.startup(short, 0.6)
    # 40 us more of the settled wake gives the same figures
    extra = np.arange(1, 4001) * 10e-9 + waves["time"][-1]
    longer = {name: np.concatenate([values, np.full(extra.size, values[-1])]) for name, values in waves.items()}
    longer["time"] = np.concatenate([waves["time"], extra])
    longer["pha"] = square(longer["time"])
    assert measure.startup(longer, 0.6)["wake_us"] == pytest.approx(measure.startup(waves, 0.6)["wake_us"], abs=0.02)


def test_ready_takes_the_later_rise_in_either_order():
    for delays in ((76e-6, 77e-6), (77e-6, 76e-6)):
        figures = measure.startup(startup_waves((8e-6, 5e-6), ready_delays=delays), 0.6)
        assert figures["ready_time_us"] == pytest.approx(77, abs=0.02)
        # both waves are within 5e-5 of final by then
        assert figures["ready_error_pct"] < 0.01


def test_ready_error_while_out_is_still_moving():
    # READY 20 us after the wake, where a 10 us time constant leaves exp(-2) of the step
    figures = measure.startup(startup_waves((8e-6, 10e-6), ready_delays=(76e-6, 20e-6)), 0.6)
    assert figures["ready_error_pct"] == pytest.approx(100 * math.exp(-2), rel=5e-3)


def test_startup_prints_the_overshoot():
    figures = measure.startup(startup_waves((8e-6, 5e-6), overshoot=0.4), 0.6)
    assert figures["overshoot_mv"] == pytest.approx(400, abs=0.5)


def test_ready_refuses_a_run_where_it_never_rose():
    waves = startup_waves((8e-6, 5e-6))
    waves["ready"][waves["time"] > measure.WAKE] = 0.0
    with pytest.raises(MeasureError, match="READY did not rise"):
        measure.startup(waves, 0.6)
    del waves["ready"]
    with pytest.raises(MeasureError, match="ready was not written"):
        measure.startup(waves, 0.6)


def test_start_and_ready_count_from_their_event():
    # the same waves, with the start and READY counted from 15 us in place of 0 and the release
    figures = measure.startup(startup_waves((8e-6, 5e-6)), 0.6, start=15e-6, release=15e-6)
    assert figures["settle_us"] == pytest.approx((measure.RELEASE - 15e-6) * 1e6 + 8 * math.log(100) + 1, abs=0.6)
    assert figures["ready_time_us"] == pytest.approx((measure.RELEASE - 15e-6) * 1e6 + 76, abs=0.02)


def test_ready_already_high_at_its_event_counts_its_error():
    # READY high from 5 us, before the start at 20 us, while OUT is still at 0
    waves = startup_waves((8e-6, 5e-6))
    waves["ready"][(waves["time"] > 5e-6) & (waves["time"] < measure.POWER_DOWN)] = 1.2
    figures = measure.startup(waves, 0.6)
    assert figures["ready_error_pct"] == pytest.approx(100, rel=1e-6)
    assert figures["ready_time_us"] == pytest.approx(77, abs=0.02)


def test_overlap_of_known_intervals_in_either_order():
    first = [(0.0, 1.0), (2.0, 3.0)]
    second = [(0.5, 2.5)]
    assert measure.overlap_time(first, second) == pytest.approx(1.0)
    assert measure.overlap_time(second, first) == pytest.approx(1.0)
    assert measure.overlap_time(first, [(1.0, 2.0)]) == 0.0


def test_high_intervals_at_the_edges_of_a_run():
    time = np.linspace(0, 10, 1001)
    value = np.where((time < 2) | (time > 8), 1.0, 0.0)
    intervals = measure.high_intervals(time, value, 0.5)
    assert len(intervals) == 2
    assert intervals[0][0] == 0.0 and intervals[0][1] == pytest.approx(2.0, abs=0.011)
    assert intervals[1][0] == pytest.approx(8.0, abs=0.011) and intervals[1][1] == 10.0
    assert measure.high_intervals(time, np.zeros_like(time), 0.5) == []


def sag_waves(overlap=0.0, sense=20e-9, vddl=1.08, trip=0.95):
    """Chopping until the watch trips as VDDL falls through `trip`, then A on and B off. B's NMOS gate
    stays high for `overlap` seconds after A turns on. SENSE_P carries `sense` from the sag's start."""
    time = np.arange(0, measure.SAG_STOP + STEP, 5e-9)
    start, end = measure.SAG_START, measure.SAG_END
    supply = np.interp(time, [0, start, end, measure.SAG_STOP], [vddl, vddl, 0, 0])
    tripped = time[np.argmax(supply < trip)]
    phase = square(time, high=1.0) > 0.5
    gap = (time % 1e-6) < 125e-9
    gate_a = np.where(time < tripped, np.where(phase & ~gap, 3.3, 0.0), 3.3)
    gate_b = np.where(time < tripped + overlap, np.where(~phase & ~gap, 3.3, 0.0), 0.0)
    return {"time": time, "sense_p": np.full_like(time, 0.05), "vddl": supply,
            "isp": np.where(time > start, sense, 0.0), "idd": np.where(time > tripped, 5e-9, 120e-6),
            "gate_a": gate_a, "gate_ab": 3.3 - gate_a, "gate_b": gate_b, "gate_bb": 3.3 - gate_b,
            "vddl_ok": np.where(time < tripped, supply, 0.0),
            "nold": np.where(time > tripped + 2e-6, 3.3, 0.0), "pha": np.where(time < tripped, square(time), supply)}


def test_sag_of_a_clean_trip():
    figures = measure.sag(sag_waves(), 0.54)
    assert figures["overlap_ns"] == 0.0
    assert figures["sense_na"] == pytest.approx(20, rel=1e-3)
    assert figures["trip_v"] == pytest.approx(0.95, abs=0.002)
    assert figures["force_delay_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(0.005, rel=1e-6)


def test_sag_counts_an_overlap_and_the_current_in_either_sign():
    # the trip at 0.934 V falls in a phase B of the synthetic clock
    waves = sag_waves(overlap=300e-9, sense=-60e-9, trip=0.934)
    figures = measure.sag(waves, 0.54)
    assert figures["overlap_ns"] == pytest.approx(300, abs=5)
    assert figures["sense_na"] == pytest.approx(60, rel=1e-3)


def test_sag_refuses_a_run_without_chopping_or_a_trip():
    waves = sag_waves()
    waves["pha"][:] = 0.0
    with pytest.raises(MeasureError, match="chopping stopped"):
        measure.sag(waves, 0.54)
    waves = sag_waves()
    waves["vddl_ok"] = waves["vddl"].copy()
    with pytest.raises(MeasureError, match="never fell"):
        measure.sag(waves, 0.54)


def no_vddl_waves(ramp, conduct=0.0, at=(1.0, 2.0), capacitance=1.4e-12, top=3.0, switch=0.2):
    """VDDA ramps to `top` in `ramp`; SENSE_P takes capacitance times the slope and `conduct` while
    VDDA lies within `at`, and VDDA's current is ten times SENSE_P's."""
    time = np.linspace(0, ramp + measure.NO_VDDL_AFTER[1] + 1e-6, 20001)
    supply = np.interp(time, [0, ramp], [0, top])
    slope = np.where(time < ramp, top / ramp, 0.0)
    sense = -capacitance * slope + np.where((supply > at[0]) & (supply < at[1]), conduct, 0.0) + 1e-12
    return {"time": time, "vdda": supply, "vddl": np.zeros_like(time), "out": np.full_like(time, 3e-4),
            "sense_p": np.full_like(time, 0.05), "gate_b": np.where(time < ramp / 2, 0.05 + switch, 0.0),
            "gate_tap10": np.zeros_like(time), "gate_tap20": np.zeros_like(time),
            "idd": 10 * sense, "isp": sense, "isn": np.full_like(time, -1e-6)}


def test_no_vddl_judges_the_slow_ramp_whole_and_the_fast_one_settled():
    fast, slow = no_vddl_waves(measure.NO_VDDL_RAMPS["fast"]), no_vddl_waves(measure.NO_VDDL_RAMPS["slow"])
    figures = measure.no_vddl(fast, slow)
    # 1.4 pF at 3 V/ms on the slow ramp; the fast ramp's 420 nA of charging current is printed only
    assert figures["sense_p_na"] == pytest.approx(4.2, rel=1e-3)
    assert figures["fast_sense_p_na"] == pytest.approx(420, rel=1e-2)
    assert figures["sense_p_pf"] == pytest.approx(1.4, rel=1e-2)
    assert figures["idd_ua"] == pytest.approx(0.042, rel=1e-3)
    assert figures["sense_n_na"] == pytest.approx(1000, rel=1e-6)
    assert figures["switch_v"] == pytest.approx(0.2, rel=1e-6)


def test_no_vddl_finds_a_path_that_conducts_on_the_slow_ramp():
    fast = no_vddl_waves(measure.NO_VDDL_RAMPS["fast"], conduct=10e-6)
    slow = no_vddl_waves(measure.NO_VDDL_RAMPS["slow"], conduct=10e-6)
    figures = measure.no_vddl(fast, slow)
    assert figures["sense_p_na"] == pytest.approx(10000 - 4.2, rel=1e-3)


def test_no_vddl_takes_the_higher_switch_drive_in_either_run():
    for first, second in ((0.2, 0.35), (0.35, 0.2)):
        fast = no_vddl_waves(measure.NO_VDDL_RAMPS["fast"], switch=first)
        slow = no_vddl_waves(measure.NO_VDDL_RAMPS["slow"], switch=second)
        assert measure.no_vddl(fast, slow)["switch_v"] == pytest.approx(0.35, rel=1e-6)


def test_no_vddl_refuses_vddl_present_or_a_short_run():
    fast, slow = no_vddl_waves(measure.NO_VDDL_RAMPS["fast"]), no_vddl_waves(measure.NO_VDDL_RAMPS["slow"])
    slow["vddl"][:] = 1.2
    with pytest.raises(MeasureError, match="VDDL is not at 0 V"):
        measure.no_vddl(fast, slow)
    slow = no_vddl_waves(measure.NO_VDDL_RAMPS["slow"])
    short = {name: values[:10000] for name, values in fast.items()}
    with pytest.raises(MeasureError, match="ends at"):
        measure.no_vddl(short, slow)


def test_no_vddl_command_line_reads_both_ramps(tmp_path, capsys):
    write(tmp_path / "no_vddl_fast.dat", no_vddl_waves(measure.NO_VDDL_RAMPS["fast"]))
    assert measure.main(["no_vddl", "--dir", str(tmp_path)]) == 1
    write(tmp_path / "no_vddl_slow.dat", no_vddl_waves(measure.NO_VDDL_RAMPS["slow"]))
    assert measure.main(["no_vddl", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["sense_p_na"]) == pytest.approx(4.2, rel=1e-3)


def powerdown_waves(current, out_low):
    time = np.arange(0, measure.PD_STOP + STEP, 10e-9)
    down = time > measure.PD_START + 0.2e-6
    return {"time": time, "out": np.where(down, out_low, 0.5), "pha": np.where(down, 1.2, square(time)),
            "pd": np.where(down, 1.2, 0.0), "idd": np.where(down, current, 118e-6),
            "isp": np.where(down, 2e-12, 0.0), "isn": np.where(down, -0.98e-6, 10e-6), "ibias": np.where(down, 4e-3, 1.3)}


def test_powerdown_current_and_output():
    figures = measure.powerdown(powerdown_waves(25e-9, 0.4e-3), 0.6)
    assert figures["idd_ua"] == pytest.approx(0.025, rel=1e-6)
    assert figures["out_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["sense_p_na"] == pytest.approx(0.002, rel=1e-6)
    assert figures["sense_n_ua"] == pytest.approx(-0.98, rel=1e-6)
    assert figures["ibias_mv"] == pytest.approx(4.0, rel=1e-6)
    # OUT below VSS counts by its distance, and a current that reads negative by its size
    figures = measure.powerdown(powerdown_waves(-3e-9, -0.7e-3), 0.6)
    assert figures["idd_ua"] == pytest.approx(0.003, rel=1e-6)
    assert figures["out_mv"] == pytest.approx(0.7, rel=1e-6)


def test_powerdown_refuses_a_run_that_never_powered_down():
    waves = powerdown_waves(25e-9, 0.4e-3)
    waves["pd"][:] = 0.0
    with pytest.raises(MeasureError, match="PD line"):
        measure.powerdown(waves, 0.6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        measure.read_waveforms(tmp_path / "chop.dat")
    (tmp_path / "chop.dat").write_text("time vo\n0 0.1\n1e-9 zz\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_waveforms(tmp_path / "chop.dat")
    (tmp_path / "chop.dat").write_text("0 0.1\n1e-9 0.2\n")
    with pytest.raises(MeasureError, match="header"):
        measure.read_waveforms(tmp_path / "chop.dat")
    assert measure.main(["chop", "--dir", str(tmp_path)]) == 1


def test_command_line_prints_figures(tmp_path, capsys):
    write(tmp_path / "chop.dat", chop_waves(20e-6))
    assert measure.main(["chop", "--dir", str(tmp_path), "--vddl", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["offset_uv"]) == pytest.approx(20, abs=0.5)
    assert set(printed) == {"vout_error_pct", "offset_uv", "ripple_mvpp", "idd_ua", "overlap_n_ns",
                            "overlap_skew_n_ns", "overlap_p_ns", "overlap_skew_p_ns"}


def noise_waves(density, direct=lambda f: np.full_like(f, 1e-15), outside=lambda f: np.full_like(f, 1e-15)):
    frequency = np.logspace(3, 8, 251)
    return {"frequency": frequency, "ota_noise": np.hypot(density(frequency), direct(frequency)),
            "ota_chopped": density(frequency), "ota_direct": direct(frequency), "filter_noise": outside(frequency)}


def folded(density, frequency=10e3, chop=500e3):
    return sum((2 / (k * math.pi)) ** 2 * (density(k * chop - frequency) ** 2 + density(k * chop + frequency) ** 2)
               for k in range(1, 100, 2))


def test_chopped_noise_of_a_white_floor_is_the_floor():
    figures = measure.chopped_noise(noise_waves(lambda f: np.full_like(f, 30e-9)), 500e3, 10e3)
    assert figures["en_nv"] == pytest.approx(30 * math.sqrt(0.996), rel=2e-3)
    assert figures["en_frozen_nv"] == pytest.approx(30, rel=1e-6)


def test_chopped_noise_moves_flicker_away():
    # 1/f corner at 1 MHz: 300 nV at 10 kHz frozen, and the folded figure sits near the floor
    flicker = noise_waves(lambda f: 30e-9 * np.sqrt(1 + 1e6 / f))
    figures = measure.chopped_noise(flicker, 500e3, 10e3)
    assert figures["en_frozen_nv"] == pytest.approx(30 * math.sqrt(101), rel=1e-3)
    expected = sum((2 / (k * math.pi)) ** 2 * ((1 + 1e6 / (k * 500e3 - 10e3)) + (1 + 1e6 / (k * 500e3 + 10e3)))
                   for k in range(1, 100, 2))
    assert figures["en_nv"] == pytest.approx(30 * math.sqrt(expected), rel=2e-3)
    assert figures["en_nv"] < figures["en_frozen_nv"] / 5


def test_chopped_noise_weighs_the_nearer_harmonics_more():
    # density only above 1 MHz: the first harmonic sees none of it, the third does
    high = noise_waves(lambda f: np.where(f > 1e6, 90e-9, 1e-12))
    figures = measure.chopped_noise(high, 500e3, 10e3)
    expected = 90 * math.sqrt(sum(2 * (2 / (k * math.pi)) ** 2 for k in range(3, 100, 2)))
    assert figures["en_nv"] == pytest.approx(expected, rel=0.02)


def chopped_part(f):
    return 20e-9 * np.sqrt(1 + 1e6 / f)


def direct_part(f):
    return 9e-9 * np.sqrt(1 + 1e3 / f)


def filter_part(f):
    return 25e-9 * np.sqrt(1e4 / f) + 5e-9


def test_chopped_noise_folds_only_the_ota_core():
    figures = measure.chopped_noise(noise_waves(chopped_part, direct_part, filter_part), 500e3, 10e3)
    ota = folded(chopped_part) + direct_part(10e3) ** 2
    assert figures["en_ota_nv"] == pytest.approx(math.sqrt(ota) * 1e9, rel=2e-3)
    assert figures["en_filter_nv"] == pytest.approx(30, rel=1e-3)
    assert figures["en_nv"] == pytest.approx(math.sqrt(ota + 30e-9 ** 2) * 1e9, rel=2e-3)
    assert figures["en_frozen_nv"] == pytest.approx(math.hypot(20 * math.sqrt(101), 9 * math.sqrt(1.1)), rel=1e-3)


def test_chopped_noise_refuses_a_short_sweep():
    short = noise_waves(lambda f: np.full_like(f, 30e-9))
    keep = short["frequency"] < 1e7
    with pytest.raises(MeasureError, match="does not reach"):
        measure.chopped_noise({name: value[keep] for name, value in short.items()}, 500e3, 10e3)
    with pytest.raises(MeasureError, match="not positive"):
        measure.chopped_noise(noise_waves(lambda f: np.zeros_like(f)), 500e3, 10e3)
    with pytest.raises(MeasureError, match="filter_noise was not written"):
        measure.chopped_noise({name: value for name, value in short.items() if name != "filter_noise"}, 500e3, 10e3)


NOISE_PLOT = "Noise Spectral Density Curves - (V^2 or A^2)/Hz"


def write_raw(path, frequency, vectors, plot=NOISE_PLOT):
    """An ngspice binary raw file of one real plot."""
    names = ["frequency"] + list(vectors)
    lines = [f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}",
             "Variables:"] + [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    table = np.column_stack([frequency] + [vectors[name] for name in vectors])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def noise_run(frequency, devices, transfer):
    """Vectors of one .noise run from each device's output power, split into generators as ngspice
    writes them; transfer is the power gain from SENSE_P to the output."""
    vectors = {}
    for name, power in devices.items():
        vectors[f"onoise_{name}"] = power
        vectors[f"onoise_{name}_thermal noise"] = 0.75 * power
        vectors[f"onoise_{name}_flicker"] = 0.25 * power
    output = sum(devices.values())
    return {"inoise_spectrum": output / transfer, **vectors, "onoise_spectrum": output}


def write_noise_bench(folder, change=None):
    """noise.dat and both raw files of a circuit whose parts have known input densities.

    The OTA's Gm, 100 uS, falls above 10 MHz, and only its low-frequency value may refer the open loop.
    change(run, devices) may alter either run's devices before they are written.
    """
    frequency = np.logspace(3, 8, 201)
    chopped, direct, outside = chopped_part(frequency) ** 2, direct_part(frequency) ** 2, filter_part(frequency) ** 2
    bias = np.full_like(frequency, 1e-20)
    current, loop = 1e-4 ** 2, 100 / (1 + (frequency / 2e4) ** 2)
    runs = {
        "ota": ({"n.xcore.x6.nsg13_hv_pmos": 0.6 * chopped * current,
                 "n.xcore.x9.nsg13_hv_pmos": 0.4 * chopped * current,
                 "n.xgain.xr20.nr1": 0.8 * direct * current, "rsp": 0.1 * direct * current,
                 "rsn": 0.1 * direct * current, "n.xbias.xmref.nsg13_hv_nmos": bias * current},
                current / (1 + (frequency / 1e7) ** 2)),
        "loop": ({"n.xcore.x6.nsg13_hv_pmos": chopped * loop, "n.xgain.xr20.nr1": 0.8 * direct * loop,
                  "rsp": 0.1 * direct * loop, "rsn": 0.1 * direct * loop,
                  "n.xfilter.xmpl.nsg13_hv_pmos": 0.7 * outside * loop,
                  "n.xbias.xmref.nsg13_hv_nmos": 0.3 * outside * loop}, loop),
    }
    for run, (devices, transfer) in runs.items():
        if change:
            change(run, devices)
        write_raw(folder / f"noise_{run}.raw", frequency, noise_run(frequency, devices, transfer))
    write(folder / "noise.dat", {"frequency": frequency, "ota_noise": np.sqrt(chopped + direct + bias)})


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def test_noise_bench_refers_each_part_through_its_own_run(tmp_path, capsys):
    write_noise_bench(tmp_path)
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    ota = folded(chopped_part) + direct_part(10e3) ** 2
    assert printed["en_ota_nv"] == pytest.approx(math.sqrt(ota) * 1e9, rel=2e-3)
    assert printed["en_filter_nv"] == pytest.approx(30, rel=1e-3)
    assert printed["en_nv"] == pytest.approx(math.sqrt(ota + 30e-9 ** 2) * 1e9, rel=2e-3)
    assert set(printed) == {"en_nv", "en_ota_nv", "en_filter_nv", "en_frozen_nv"}


def test_noise_bench_refuses_missing_and_garbled_runs(tmp_path):
    def spectra():
        return measure.noise_spectra(measure.read_waveforms(tmp_path / "noise.dat", "frequency"), tmp_path)

    write_noise_bench(tmp_path)
    (tmp_path / "noise_loop.raw").unlink()
    with pytest.raises(MeasureError, match="no such noise file"):
        spectra()
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 1

    write_noise_bench(tmp_path)
    raw = tmp_path / "noise_ota.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="unreadable"):
        spectra()

    write_noise_bench(tmp_path)
    raw.write_bytes(raw.read_bytes().replace(b"(V^2 or A^2)/Hz", b"(V or A)/sqrt(Hz)"))
    with pytest.raises(MeasureError, match="sqrnoise"):
        spectra()

    def negative(run, devices):
        devices["n.xgain.xs10.nsg13_hv_nmos"] = np.full_like(devices["rsp"], -1e-30)
    write_noise_bench(tmp_path, change=negative)
    with pytest.raises(MeasureError, match="negative noise power from n.xgain.xs10"):
        spectra()

    write_noise_bench(tmp_path, change=lambda run, devices: devices.pop("rsn"))
    with pytest.raises(MeasureError, match="no noise from rsn"):
        spectra()

    # a device named like a generator of another drops out of the totals
    write_noise_bench(tmp_path, change=lambda run, devices: devices.update(rsp_line=devices["rsp"]))
    with pytest.raises(MeasureError, match="does not add up"):
        spectra()

    def doubled(run, devices):
        if run == "loop":
            devices["n.xcore.x6.nsg13_hv_pmos"] = 2 * devices["n.xcore.x6.nsg13_hv_pmos"]
    write_noise_bench(tmp_path, change=doubled)
    with pytest.raises(MeasureError, match="disagree"):
        spectra()

    write_noise_bench(tmp_path)
    write(tmp_path / "noise.dat", {"frequency": np.logspace(3, 8, 201), "ota_noise": np.full(201, 30e-9)})
    with pytest.raises(MeasureError, match="does not match"):
        spectra()
