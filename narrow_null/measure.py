"""Figures of the narrow-null testbenches, taken from the waveforms that each deck writes."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from narrow_null.raw_offset import raw_offset

CHOP_PERIOD = 2e-6
# nominal gain with the GAIN pin low and high
GAIN = 10.0
GAIN_HIGH = 20.0
# gate drive at which a chopper switch counts as on
SWITCH_ON = 0.5
# most that the divider's fit may leave unexplained at FB, rms
RATIO_RESIDUAL = 0.1e-6

# chop testbench: the divider ratio frozen in A, then the last CHOP_WINDOW of the run at each gain
CHOP_RATIO = (32e-6, 42e-6)
CHOP_STOP = {GAIN: 112e-6, GAIN_HIGH: 132e-6}
CHOP_WINDOW = 20e-6
# level ends and windows of the gain, step, test-mode and startup testbenches
GAIN_ENDS = [140e-6, 280e-6, 420e-6, 560e-6, 700e-6]
GAIN_HOLD = 25e-6
STEP_EDGES = [110e-6, 210e-6]
STEP_STOP = 310e-6
STEP_FINAL = 40e-6
PSRR_START = 110e-6
TEST_CHANGES = [60e-6, 210e-6]
TEST_STOP = 360e-6
# start-up testbench: reset released at RELEASE, EN low from POWER_DOWN to WAKE
RELEASE = 20e-6
POWER_DOWN = 105e-6
WAKE = 120e-6
STARTUP_STOP = 245e-6
STARTUP_FINAL = 50e-6
# VDDA-late testbench: with VDDL up and reset released, VDDA rests below its good level and ramps
# on from VDDA_LATE; then EN alone is low from LATE_POWER_DOWN to LATE_WAKE
VDDA_LATE = 85e-6
LATE_POWER_DOWN = 175e-6
LATE_WAKE = 190e-6
LATE_STOP = 315e-6
# power-down testbench: EN low from PD_START; the figures over the last PD_WINDOW
PD_START = 30e-6
PD_STOP = 54e-6
PD_WINDOW = 5e-6
# sag testbench: VDDL falls from SAG_START to SAG_END while chopping; the run ends at SAG_STOP
SAG_START = 20e-6
SAG_END = 120e-6
SAG_STOP = 130e-6
# VDDL testbench: the two VDDA ramps in one run, the settled window after each, the VDDA bins in
# which the ramps are compared, and the largest VDDL that counts as absent
NO_VDDL_RAMPS = {"fast": 10e-6, "slow": 1e-3}
NO_VDDL_AFTER = (30e-6, 40e-6)
NO_VDDL_BIN = 0.1
VDDL_ABSENT = 1e-3


class MeasureError(Exception):
    """A waveform that can't give its figure."""


# waveform files

def read_waveforms(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != scale:
        raise MeasureError(f"{path}: the first line is not a header that starts with {scale}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable value ({error})") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: expected {len(names)} columns and at least 10 rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveform {name} was not written")
    return waves[name]


# basic measures

def window_mean(time, value, start, stop):
    """Time average over [start, stop], on the simulator's own uneven time steps."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def window_span(time, value, start, stop):
    """Peak-to-peak value over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"window {start:g} to {stop:g} s holds too few points")
    values = value[inside]
    return float(values.max() - values.min())


def period_means(time, value, start, stop, period=CHOP_PERIOD):
    """Means over the whole periods that end at stop."""
    count = int(math.floor((stop - start) / period + 1e-6))
    return np.array([window_mean(time, value, stop - (n + 1) * period, stop - n * period) for n in range(count)])


def settled_value(time, value, stop, final=50e-6, check=100e-6, tolerance=1e-4, period=CHOP_PERIOD):
    """Mean of the last `final` seconds before stop; refused while the period means still move."""
    means = period_means(time, value, stop - check, stop, period)
    if means.max() - means.min() > tolerance:
        raise MeasureError(f"not settled: the {period * 1e6:g} us means move by {(means.max() - means.min()) * 1e3:.3f} mV "
                           f"over the {check * 1e6:g} us before {stop * 1e6:g} us")
    return window_mean(time, value, stop - final, stop)


def nominal_gain(waves, level):
    """10 or 20 from the GAIN pin, which must hold one level for the whole run."""
    pin = column(waves, "gain_pin")
    if np.all(pin < level):
        return GAIN
    if np.all(pin > level):
        return GAIN_HIGH
    raise MeasureError("the GAIN pin changed during the run")


def rising_edges(time, value, level):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def require_chopping(time, phase, start, stop, level):
    """Refuse a window in which the chop phase did not toggle once every period."""
    edges = rising_edges(time, phase, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    expected = int((stop - start) / CHOP_PERIOD)
    if len(edges) < expected - 1 or len(edges) > expected + 1:
        raise MeasureError(f"chopping stopped: {len(edges)} phase edges from {start * 1e6:g} to {stop * 1e6:g} us, "
                           f"{expected} expected")


def settle_time(time, value, start, stop, final, band, period=None):
    """Seconds from start until value (averaged over one period, if given) stays within band of final."""
    step = min(period / 50 if period else 1e-8, (stop - start) / 1000)
    grid = np.arange(start, stop, step)
    trace = np.interp(grid, time, value)
    if period:
        width = int(round(period / step))
        cumulative = np.concatenate([[0.0], np.cumsum(trace)])
        trace = (cumulative[width:] - cumulative[:-width]) / width
        grid = grid[width - 1:]
    outside = np.nonzero(np.abs(trace - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(trace) - 1:
        raise MeasureError(f"never settled within {band * 1e3:g} mV before {stop * 1e6:g} us")
    return float(grid[outside[-1] + 1] - start)


def fourier_amplitude(time, value, frequency, start, cycles):
    """Amplitude at frequency over whole cycles, with an offset and a slope fitted beside it."""
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{cycles} cycles from {start:g} s do not fit in the run")
    grid = np.linspace(start, stop, 4000 * cycles, endpoint=False)
    trace = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase)])
    weights = np.linalg.lstsq(basis, trace, rcond=None)[0]
    return float(math.hypot(weights[2], weights[3]))


# benches

def overlap(time, drive_one, drive_two, start, stop):
    """Signed time for which two complementary switches both conduct, for each switch that turns on.

    drive_one and drive_two are each switch's gate overdrive less its threshold (positive: on). At
    every turn-on of one switch, the overlap is the other switch's next turn-off less that turn-on
    (negative: a gap with both off). Returns the mean overlap when the first switch turns on and
    when the second does.
    """
    means = []
    for rising, falling in ((drive_one, drive_two), (drive_two, drive_one)):
        ons = rising_edges(time, rising, 0.0)
        offs = rising_edges(time, -falling, 0.0)
        ons = ons[(ons >= start) & (ons <= stop)]
        expected = int((stop - start) / CHOP_PERIOD)
        for action, edges in (("on", ons), ("off", offs[(offs >= start) & (offs <= stop)])):
            if len(edges) < expected - 1 or len(edges) > expected + 1:
                raise MeasureError(f"a chopper switch turned {action} {len(edges)} times from {start * 1e6:g} to "
                                   f"{stop * 1e6:g} us, {expected} expected")
        values = []
        for on in ons:
            nearest = offs[np.argmin(np.abs(offs - on))] if len(offs) else math.inf
            if abs(nearest - on) > CHOP_PERIOD / 4:
                raise MeasureError(f"no turn-off of the other switch within a quarter period of {on * 1e6:.4f} us")
            values.append(nearest - on)
        means.append(float(np.mean(values)))
    return means


def divider_ratio(time, out, feedback, start, stop, points=1001):
    """OUT over FB with the divider's lag fitted out: FB = (OUT - lag dOUT/dt) / ratio.

    The divider lags a moving OUT by 7 to 17 ns over the corners; at 19 mV/us a plain ratio read
    2.6e-4 high, 13 uV of offset. The fit is refused where it does not explain FB, as while OUT
    still slews from a rail.
    """
    grid = np.linspace(start, stop, points)
    output, divided = np.interp(grid, time, out), np.interp(grid, time, feedback)
    basis = np.column_stack([output, np.gradient(output, grid)])
    weights = np.linalg.lstsq(basis, divided, rcond=None)[0]
    residual = math.sqrt(np.mean((divided - basis @ weights) ** 2))
    if residual > RATIO_RESIDUAL:
        raise MeasureError(f"FB is not OUT over a lagging divider from {start * 1e6:g} to {stop * 1e6:g} us "
                           f"({residual * 1e6:.3f} uV rms left)")
    return 1 / weights[0]


def chop_window(gain_set):
    """The chop testbench's measurement window at a gain of 10 or 20."""
    stop = CHOP_STOP[gain_set]
    return stop - CHOP_WINDOW, stop


def chop_windows(waves, level):
    """The divider-ratio window and the measurement window of the chop testbench at the gain set."""
    return CHOP_RATIO, chop_window(nominal_gain(waves, level))


def chop(waves, ratio_window, window, level):
    """Output error, offset with the run's own divider ratio, ripple and supply current, chopping."""
    time = column(waves, "time")
    out, sense, feedback = column(waves, "vo"), column(waves, "vi"), column(waves, "vfb")
    gain_set = nominal_gain(waves, level)
    require_chopping(time, column(waves, "pha"), window[0], window[1], level)
    ratio = divider_ratio(time, out, feedback, *ratio_window)
    if not 0.5 < ratio / gain_set < 2:
        raise MeasureError(f"divider ratio {ratio:g} from the frozen phase is not near {gain_set:g}")
    length = window[1] - window[0]
    output = settled_value(time, out, window[1], final=length, check=length)
    applied = window_mean(time, sense, *window)
    figures = {
        "vout_error_pct": abs(output / (gain_set * applied) - 1) * 100,
        "offset_uv": abs(output / ratio - applied) * 1e6,
        "ripple_mvpp": window_span(time, out, *window) * 1e3,
        "idd_ua": window_mean(time, column(waves, "idd"), *window) * 1e6,
    }

    # output chopper (NMOS, sources at F1) and source chopper (PMOS, sources at P1)
    clock, clock_bar = column(waves, "gate_c"), column(waves, "gate_cb")
    fold, source = column(waves, "fold1"), column(waves, "source1")
    pairs = {
        "n": (clock - fold - SWITCH_ON, clock_bar - fold - SWITCH_ON),
        "p": (source - clock_bar - SWITCH_ON, source - clock - SWITCH_ON),
    }
    for name, (one, two) in pairs.items():
        first, second = overlap(time, one, two, *window)
        figures[f"overlap_{name}_ns"] = max(first, second) * 1e9
        figures[f"overlap_skew_{name}_ns"] = abs(first - second) * 1e9
    return figures


def gain_levels(waves, ends, hold, level):
    """Settled OUT - SENSE_N and the input of each level, the level's last `hold` seconds before its end,
    which must be chopping."""
    time, out, sense = column(waves, "time"), column(waves, "vo"), column(waves, "vi")
    for end in ends:
        require_chopping(time, column(waves, "pha"), end - hold, end, level)
    return [(settled_value(time, out, end, final=hold, check=hold), window_mean(time, sense, end - hold, end))
            for end in ends]


def gain(waves, steps, hold, level):
    """Worst error of the incremental gains between consecutive input levels."""
    gain_set = nominal_gain(waves, level)
    levels = gain_levels(waves, steps, hold, level)
    errors = [abs((high[0] - low[0]) / (high[1] - low[1]) / gain_set - 1) * 100 for low, high in zip(levels, levels[1:])]
    return {"gain_error_pct": max(errors)}


def step_settling(waves, edges=STEP_EDGES, stop=STEP_STOP, final=STEP_FINAL):
    """Value before the first edge, and (edge, end, final value, 1 % band, settling time) of each step."""
    time, out = column(waves, "time"), column(waves, "vo")
    initial = before = settled_value(time, out, edges[0], final=final, check=final)
    steps = []
    for edge, end in zip(edges, list(edges[1:]) + [stop]):
        after = settled_value(time, out, end, final=final, check=final)
        if abs(after - before) < 1e-3:
            raise MeasureError(f"the output moved only {abs(after - before) * 1e3:.3f} mV at the step at {edge * 1e6:g} us")
        band = 0.01 * abs(after - before)
        steps.append((edge, end, after, band, settle_time(time, out, edge, end, after, band, CHOP_PERIOD)))
        before = after
    return initial, steps


def step(waves, edges, stop, level):
    """Worst settling, up and down, of the chop-period mean to 1% of the step, chopping throughout."""
    require_chopping(column(waves, "time"), column(waves, "pha"), edges[0] - STEP_FINAL, stop, level)
    _, steps = step_settling(waves, edges, stop)
    return {"settle_us": max(settle for *_, settle in steps) * 1e6}


def psrr(waves, frequency, start, cycles, ripple, level):
    """Input-referred rejection of a supply ripple of the given amplitude, chopping."""
    time, out = column(waves, "time"), column(waves, "vo")
    gain_set = nominal_gain(waves, level)
    require_chopping(time, column(waves, "pha"), start, start + cycles / frequency, level)
    supply = fourier_amplitude(time, column(waves, "vdda"), frequency, start, cycles)
    if abs(supply / ripple - 1) > 0.2:
        raise MeasureError(f"supply ripple {supply * 1e3:.2f} mV, {ripple * 1e3:.2f} mV expected")
    output = fourier_amplitude(time, out, frequency, start, cycles)
    return {"psrr_db": 20 * math.log10(supply * gain_set / output)}


def testmode(waves, changes, stop, level, band=0.5e-3):
    """Settling after each test-mode change to within band of the window's final value, and the raw offset."""
    time, out = column(waves, "time"), column(waves, "vo")
    gain_set = nominal_gain(waves, level)
    ends = list(changes[1:]) + [stop]
    figures, finals = {}, {}
    for phase, change, end in zip("ba", changes, ends):
        final = settled_value(time, out, end)
        finals[phase] = final
        figures[f"settle_{phase}_us"] = settle_time(time, out, change, end, final, band) * 1e6
        figures[f"step_{phase}_mv"] = (final - window_mean(time, out, change - 5e-6, change)) * 1e3
    figures["raw_offset_uv"] = raw_offset(finals, gain_set) * 1e6
    return figures


def require_powered_down(time, down, start, stop, level):
    """Refuse a window in which the logic's PD line was not high throughout."""
    inside = down[(time >= start) & (time <= stop)]
    if len(inside) < 10 or np.any(inside < level):
        raise MeasureError(f"the logic's PD line was not high from {start * 1e6:g} to {stop * 1e6:g} us")


def high_intervals(time, value, level):
    """(rise, fall) of every interval in which value is above level; a fall at the end of the run
    when it is still high there."""
    above = value > level
    if not np.any(above):
        return []
    rises = list(rising_edges(time, value, level))
    falls = list(rising_edges(time, -value, -level))
    if above[0]:
        rises.insert(0, float(time[0]))
    if above[-1]:
        falls.append(float(time[-1]))
    if len(rises) != len(falls) or any(fall < rise for rise, fall in zip(rises, falls)):
        raise MeasureError("the rises and falls of a line do not pair up")
    return list(zip(rises, falls))


def ready_figures(time, out, ready, level, final, events):
    """READY's rise after each (event time, end) and OUT's largest error while READY is high.

    ready_time_us is the longest delay from an event to READY's first rise before that event's end,
    0 where READY is already high at the event; ready_error_pct is the largest distance of OUT from
    final, over every interval in which READY is high, in percent of final.
    """
    intervals = high_intervals(time, ready, level)
    delays = []
    for event, end in events:
        rises = [max(rise, event) for rise, fall in intervals if fall > event and rise < end]
        if not rises:
            raise MeasureError(f"READY did not rise between {event * 1e6:g} and {end * 1e6:g} us")
        delays.append(rises[0] - event)
    error = 0.0
    for rise, fall in intervals:
        inside = (time >= rise) & (time <= fall)
        values = np.concatenate([np.interp([rise, fall], time, out), out[inside]])
        error = max(error, float(np.max(np.abs(values - final))) / abs(final) * 100)
    return {"ready_time_us": max(delays) * 1e6, "ready_error_pct": error}


def startup(waves, level, start=0.0, release=RELEASE, power_down=POWER_DOWN, wake=WAKE, shortest=STARTUP_STOP):
    """Start and wake from power-down, each to 1 % of the final value, READY's timing and OUT's error
    while READY is high, and OUT's largest overshoot over the final value.

    The start counts from `start` and READY's first rise from `release`; the wake and its READY both
    count from `wake`. The final value is taken at the end of the run, after the wake, and a run
    shorter than `shortest` is refused. Start-up must stay within its band from its settling time
    until power-down begins.
    """
    time, out = column(waves, "time"), column(waves, "vo")
    stop = float(time[-1])
    if stop < shortest - 1e-9:
        raise MeasureError(f"the run ends at {stop * 1e6:.1f} us, before {shortest * 1e6:.0f} us")
    # chopping from the end of the wake's hold (12 us and the synchroniser) to the end of the run
    require_chopping(time, column(waves, "pha"), wake + 15e-6, stop, level)
    require_chopping(time, column(waves, "pha"), power_down - 30e-6, power_down, level)
    require_powered_down(time, column(waves, "pd"), power_down + 1e-6, wake, level)
    final = settled_value(time, out, stop, final=STARTUP_FINAL, check=STARTUP_FINAL)
    band = 0.01 * abs(final)
    figures = {
        "settle_us": settle_time(time, out, start, power_down, final, band, CHOP_PERIOD) * 1e6,
        "wake_us": settle_time(time, out, wake, stop, final, band, CHOP_PERIOD) * 1e6,
    }
    figures.update(ready_figures(time, out, column(waves, "ready"), level, final,
                                 [(release, power_down), (wake, stop)]))
    running = ((time >= release) & (time <= power_down)) | (time >= wake)
    figures["overshoot_mv"] = (float(np.max(out[running])) - final) * 1e3
    return figures


def overlap_time(first, second):
    """Total time in which an interval of `first` and one of `second` both hold."""
    return sum(max(0.0, min(stop_one, stop_two) - max(start_one, start_two))
               for start_one, stop_one in first for start_two, stop_two in second)


def first_crossing(time, value, reference, after, falling=True):
    """First time after `after` at which value falls below (or rises above) reference, which may move."""
    difference = (reference - value) if falling else (value - reference)
    edges = rising_edges(time, difference, 0.0)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError(f"the line never {'fell below' if falling else 'rose above'} its reference after "
                           f"{after * 1e6:g} us")
    return float(edges[0])


def sag(waves, level, start=SAG_START, end=SAG_END, stop=SAG_STOP):
    """VDDL sagging to 0 V while chopping: the worst chop-period mean of the current out of SENSE_P
    from the start of the sag, the time in which an A switch and a B switch of the input chopper both
    conduct, VDDL where VDDL_OK fell and where the watch's force rose, and the VDDA current over the
    last 5 us, with VDDL at 0 V.

    A switch conducts while its NMOS gate stands more than SWITCH_ON above SENSE_P, or its PMOS gate
    more than SWITCH_ON below it.
    """
    time, sense = column(waves, "time"), column(waves, "sense_p")
    if time[-1] < stop - 1e-9:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:.0f} us")
    require_chopping(time, column(waves, "pha"), start - 6e-6, start, level)
    supply = column(waves, "vddl")
    if np.max(np.abs(supply[time >= end])) > VDDL_ABSENT:
        raise MeasureError(f"VDDL is not at 0 V after {end * 1e6:g} us")

    def conducting(nmos, pmos):
        drive = np.maximum(column(waves, nmos) - sense, sense - column(waves, pmos)) - SWITCH_ON
        return high_intervals(time, drive, 0.0)

    trip = first_crossing(time, column(waves, "vddl_ok"), supply / 2, start)
    force_line = column(waves, "nold")
    force = first_crossing(time, force_line, np.max(force_line) / 2, trip, falling=False)
    return {
        "sense_na": float(np.max(np.abs(period_means(time, column(waves, "isp"), start, stop)))) * 1e9,
        "overlap_ns": overlap_time(conducting("gate_a", "gate_ab"), conducting("gate_b", "gate_bb")) * 1e9,
        "trip_v": float(np.interp(trip, time, supply)),
        "force_v": float(np.interp(force, time, supply)),
        "force_delay_us": (force - trip) * 1e6,
        "idd_ua": abs(window_mean(time, column(waves, "idd"), stop - 5e-6, stop)) * 1e6,
    }


def powerdown(waves, level, start=PD_START, stop=PD_STOP, window=PD_WINDOW):
    """At the end of power-down: VDDA current (magnitude of its mean), OUT's largest distance from VSS,
    the currents that flow out of SENSE_P and SENSE_N into the amplifier, and the IBIAS pin's voltage."""
    time = column(waves, "time")
    require_chopping(time, column(waves, "pha"), start - 10e-6, start, level)
    require_powered_down(time, column(waves, "pd"), start + 1e-6, stop, level)

    def mean(name):
        return window_mean(time, column(waves, name), stop - window, stop)

    inside = (time >= stop - window) & (time <= stop)
    return {"idd_ua": abs(mean("idd")) * 1e6, "out_mv": float(np.max(np.abs(column(waves, "out")[inside]))) * 1e3,
            "sense_p_na": mean("isp") * 1e9, "sense_n_ua": mean("isn") * 1e6, "ibias_mv": mean("ibias") * 1e3}


def crossing_times(time, value, levels):
    """First time at which a rising value reaches each level, interpolated between time points."""
    times = []
    for level in levels:
        above = np.nonzero(value >= level)[0]
        if len(above) == 0:
            raise MeasureError(f"the waveform never reaches {level:g}")
        index = above[0]
        if index == 0:
            times.append(float(time[0]))
            continue
        fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
        times.append(float(time[index - 1] + fraction * (time[index] - time[index - 1])))
    return np.array(times)


def ramp_charge(waves, ramp, name, low, high):
    """Charge of a current, and time taken, while VDDA rises from `low` to `high` during its ramp."""
    time, supply = column(waves, "time"), column(waves, "vdda")
    rising = time <= ramp * (1 + 1e-9)
    start, stop = crossing_times(time[rising], supply[rising], [low, high])
    if stop <= start:
        raise MeasureError(f"VDDA does not rise from {low:g} to {high:g} V in its ramp")
    return window_mean(time, column(waves, name), start, stop) * (stop - start), stop - start


def worst_window(waves, name, stop, window=CHOP_PERIOD):
    """Largest magnitude of the means over windows of `window` seconds, half a window apart, up to stop."""
    time = column(waves, "time")
    starts = np.arange(time[0], stop - window + 1e-12, window / 2)
    if len(starts) == 0:
        raise MeasureError(f"the run holds no {window * 1e6:g} us window before {stop * 1e6:g} us")
    return max(abs(window_mean(time, column(waves, name), start, start + window)) for start in starts)


def no_vddl(fast, slow, ramps=NO_VDDL_RAMPS, after=NO_VDDL_AFTER):
    """With VDDL absent, through a fast and a slow VDDA ramp and after each: the VDDA current and the
    current out of SENSE_P (magnitudes), the worst of the means after each ramp and of the slow
    ramp's 2 us means; the highest gate drive of B's NMOS and of either tap switch over SENSE_P in
    both runs; the rest for the datasheet.

    While VDDA rises, SENSE_P also charges the input pair's gates, about 1.4 pF a volt. On the slow
    ramp that charging current is small, so its 2 us means are judged whole. On the fast ramp it
    is ten times the row's limit and says nothing of a conducting switch, so that ramp is judged by
    its switches' gate drive and by its settled state; its own worst means are printed beside, as
    is the pin's charge per volt from 1.2 V to the top of the fast ramp.
    """
    runs = {"fast": fast, "slow": slow}
    settled, drives, tops = {}, [], []
    for name, waves in runs.items():
        time = column(waves, "time")
        start, stop = ramps[name] + after[0], ramps[name] + after[1]
        if time[-1] < stop - 1e-9:
            raise MeasureError(f"the {name} run ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:.0f} us")
        if np.max(np.abs(column(waves, "vddl"))) > VDDL_ABSENT:
            raise MeasureError(f"VDDL is not at 0 V in the {name} run")
        inside = (time >= start) & (time <= stop)
        settled[name] = {key: abs(window_mean(time, column(waves, key), start, stop)) for key in ("idd", "isp", "isn")}
        settled[name]["out"] = float(np.max(np.abs(column(waves, "out")[inside])))
        gates = np.maximum.reduce([column(waves, key) for key in ("gate_b", "gate_tap10", "gate_tap20")])
        drives.append(float(np.max(gates - column(waves, "sense_p"))))
        tops.append(float(column(waves, "vdda")[time <= ramps[name] * (1 + 1e-9)].max()))

    slow_stop = ramps["slow"] + after[1]
    fast_stop = ramps["fast"] + after[1]
    charge, _ = ramp_charge(fast, ramps["fast"], "isp", 1.2, tops[0] - 0.01)
    return {
        "idd_ua": max(settled["fast"]["idd"], settled["slow"]["idd"], worst_window(slow, "idd", slow_stop)) * 1e6,
        "sense_p_na": max(settled["fast"]["isp"], settled["slow"]["isp"], worst_window(slow, "isp", slow_stop)) * 1e9,
        "sense_n_na": max(run["isn"] for run in settled.values()) * 1e9,
        "out_mv": max(run["out"] for run in settled.values()) * 1e3,
        "switch_v": max(drives),
        "fast_idd_ua": worst_window(fast, "idd", fast_stop) * 1e6,
        "fast_sense_p_na": worst_window(fast, "isp", fast_stop) * 1e9,
        "sense_p_pf": abs(charge) / (tops[0] - 0.01 - 1.2) * 1e12,
    }


# noise testbench: the OTA's top-level instances, and how chopping treats each
# The divider and the Kelvin lines lie ahead of the input chopper, so both choppers pass their noise
# unchanged. The core's cascodes and bias branch are not chopped either, but they add only 0.12 to
# 0.21 nV/rtHz at 10 kHz over the corners, so the core is folded whole. Every other instance,
# nn_bias included, is taken unfolded from the closed loop.
OTA_PARTS = {"xcore": "chopped", "xgain": "direct", "rsp": "direct", "rsn": "direct"}


def read_noise_raw(path):
    """Frequency, output and input totals, and each device's output power, from an ngspice binary
    raw file of a .noise run with sqrnoise and a summary at every point.

    ngspice writes each device's total as onoise_DEVICE and each of its generators as
    onoise_DEVICE_GENERATOR. Only the totals are kept. They must add up to onoise_spectrum, and a
    negative one, which no physical source gives, is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such noise file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not an ngspice binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if "V^2" not in fields.get("Plotname", "") or fields.get("Flags", "").strip() != "real":
        raise MeasureError(f"{path}: not a real noise density in V^2/Hz (set sqrnoise)")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        first = header.index("Variables:") + 1
        names = [header[first + index].split("\t")[2] for index in range(count)]
        table = np.frombuffer(data, "<f8", count * points, marker + len("Binary:\n")).reshape(points, count)
    except (KeyError, IndexError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if names[0] != "frequency" or points < 10 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: expected a frequency sweep of at least 10 finite points")
    vectors = dict(zip(names, table.T))
    if "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise MeasureError(f"{path}: no noise totals")

    prefix = "onoise_"
    summaries = {name[len(prefix):]: value for name, value in vectors.items()
                 if name.startswith(prefix) and name != "onoise_spectrum"}
    devices = {name: value for name, value in summaries.items()
               if not any(name[:index] in summaries for index, letter in enumerate(name) if letter == "_")}
    total = vectors["onoise_spectrum"]
    if not devices or np.any(np.abs(sum(devices.values()) - total) > 1e-6 * total):
        raise MeasureError(f"{path}: the devices' noise does not add up to onoise_spectrum")
    negative = sorted(name for name, value in devices.items() if np.any(value < 0))
    if negative:
        raise MeasureError(f"{path}: negative noise power from {', '.join(negative)}")
    return vectors["frequency"], total, vectors["inoise_spectrum"], devices


def instance(device):
    """Top-level instance of an ngspice device name: n.xcore.x6.nsg13_hv_pmos is in xcore."""
    return device.split(".")[1] if "." in device else device


def noise_spectra(waves, folder):
    """Input-referred densities of the OTA's chopped and direct parts and of everything outside the
    OTA, from the two .noise runs of the noise testbench, both frozen in phase A.

    noise_ota.raw holds VI and OUT and reads the OTA's output current, which its low-frequency Gm
    refers to the input: the output chopper brings the current noise at every harmonic down to the
    signal band, where the signal sees that Gm. noise_loop.raw is the closed loop at OUT, referred to
    SENSE_P by the loop's own gain. Each device counts in one run only. Both runs must agree on the
    OTA at the lowest frequency, and the first must match ota_noise, the total of noise.dat.
    """
    folder = Path(folder)
    frequency, output, applied, devices = read_noise_raw(folder / "noise_ota.raw")
    loop_frequency, loop_output, loop_applied, loop_devices = read_noise_raw(folder / "noise_loop.raw")
    frozen = column(waves, "ota_noise")
    if not (len(frequency) == len(loop_frequency) == len(frozen)
            and np.allclose(frequency, loop_frequency, rtol=1e-9)
            and np.allclose(frequency, column(waves, "frequency"), rtol=1e-6)):
        raise MeasureError("the noise runs and noise.dat do not share one frequency sweep")
    for run, found in (("noise_ota.raw", devices), ("noise_loop.raw", loop_devices)):
        missing = sorted(set(OTA_PARTS) - {instance(name) for name in found})
        if missing:
            raise MeasureError(f"{run}: no noise from {', '.join(missing)}")

    transconductance = output[0] / applied[0]
    gain = loop_output / loop_applied
    parts = {"chopped": np.zeros_like(frequency), "direct": np.zeros_like(frequency)}
    for name, power in devices.items():
        if instance(name) in OTA_PARTS:
            parts[OTA_PARTS[instance(name)]] += power / transconductance
    outside = sum(power for name, power in loop_devices.items() if instance(name) not in OTA_PARTS) / gain
    inside = sum(power for name, power in loop_devices.items() if instance(name) in OTA_PARTS) / gain

    if abs(inside[0] / (parts["chopped"][0] + parts["direct"][0]) - 1) > 0.02:
        raise MeasureError("the open and the closed loop disagree on the OTA's noise at "
                           f"{frequency[0]:g} Hz")
    if np.any(np.abs(output / transconductance / frozen ** 2 - 1) > 1e-3):
        raise MeasureError("noise_ota.raw does not match ota_noise in noise.dat")
    return {"frequency": frequency, "ota_noise": frozen, "ota_chopped": np.sqrt(parts["chopped"]),
            "ota_direct": np.sqrt(parts["direct"]), "filter_noise": np.sqrt(outside)}


def chopped_noise(waves, chop_frequency, frequency, harmonics=99):
    """Input noise density at `frequency` with chopping, an estimate from .noise frozen in phase A.

    en_nv covers the whole circuit: the OTA with its divider and Kelvin lines (en_ota_nv) and
    everything outside the OTA (en_filter_nv: the filter with its level shift, nn_bias, C_I's
    switch and the level shifters). en_frozen_nv is the OTA's own density frozen in A, flicker
    included.

    Chopping modulates the OTA core's noise once. A square-wave chopper moves the density at every
    odd harmonic k of f_CH to f with the weight (2/k pi)^2, from both sidebands:
    S(f) = sum over odd k of (2/k pi)^2 (S(k f_CH - f) + S(k f_CH + f)). The weights up to k = 99
    add up to 0.996 of a white density. The divider's noise passes both choppers and the filter's
    comes after them, so those parts are read at f as they are.
    """
    freq = column(waves, "frequency")
    names = ("ota_noise", "ota_chopped", "ota_direct", "filter_noise")
    spectra = {name: column(waves, name) for name in names}
    if np.any(freq <= 0) or any(np.any(density <= 0) for density in spectra.values()):
        raise MeasureError("the noise spectrum has a frequency or density that is not positive")
    highest = harmonics * chop_frequency + frequency
    if freq[0] > frequency or freq[-1] < highest:
        raise MeasureError(f"the noise sweep {freq[0]:g} to {freq[-1]:g} Hz does not reach {frequency:g} "
                           f"and {highest:g} Hz")

    def power(name, f):
        return np.exp(np.interp(np.log(f), np.log(freq), np.log(spectra[name] ** 2)))

    folded = 0.0
    for k in range(1, harmonics + 1, 2):
        weight = (2 / (k * math.pi)) ** 2
        folded += weight * (power("ota_chopped", k * chop_frequency - frequency)
                            + power("ota_chopped", k * chop_frequency + frequency))
    ota = folded + power("ota_direct", frequency)
    outside = power("filter_noise", frequency)
    return {"en_nv": math.sqrt(ota + outside) * 1e9, "en_ota_nv": math.sqrt(ota) * 1e9,
            "en_filter_nv": math.sqrt(outside) * 1e9,
            "en_frozen_nv": math.sqrt(power("ota_noise", frequency)) * 1e9}


# command line, as a bench's post script

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["chop", "gain", "step", "psrr", "testmode", "startup", "vdda_late", "powerdown", "no_vddl",
                                          "sag", "noise"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vddl", type=float, default=float(os.environ.get("SIGNOFF_VDDL", "1.2")))
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        scale = "frequency" if args.bench == "noise" else "time"
        if args.bench == "no_vddl":
            waves = {name: read_waveforms(Path(args.dir) / f"no_vddl_{name}.dat") for name in NO_VDDL_RAMPS}
        else:
            waves = read_waveforms(Path(args.dir) / f"{args.bench}.dat", scale)
        level = args.vddl / 2
        figures = {
            "chop": lambda: chop(waves, *chop_windows(waves, level), level),
            "gain": lambda: gain(waves, GAIN_ENDS, GAIN_HOLD, level),
            "step": lambda: step(waves, STEP_EDGES, STEP_STOP, level),
            "psrr": lambda: psrr(waves, 10e3, PSRR_START, 1, 10e-3, level),
            "testmode": lambda: testmode(waves, TEST_CHANGES, TEST_STOP, level),
            "startup": lambda: startup(waves, level),
            "vdda_late": lambda: startup(waves, level, start=VDDA_LATE, release=VDDA_LATE, power_down=LATE_POWER_DOWN,
                                         wake=LATE_WAKE, shortest=LATE_STOP),
            "powerdown": lambda: powerdown(waves, level),
            "no_vddl": lambda: no_vddl(waves["fast"], waves["slow"]),
            "sag": lambda: sag(waves, level),
            "noise": lambda: chopped_noise(noise_spectra(waves, args.dir), 1 / CHOP_PERIOD, 10e3),
        }[args.bench]()
    except MeasureError as error:
        print(f"measure {args.bench}: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
