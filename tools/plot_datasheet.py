#!/usr/bin/env python3
"""Datasheet plots of a sign-off run: gain error, offset, step, and start-up with power-down and wake."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from narrow_null import measure  # noqa: E402
from narrow_null.measure import (GAIN, GAIN_ENDS, GAIN_HIGH, GAIN_HOLD, POWER_DOWN, STARTUP_STOP, STEP_EDGES,  # noqa: E402
                                  STEP_STOP, WAKE, MeasureError, read_waveforms, step_settling)

from datasheet_table import CONFIG, DatasheetError, expected_points, folder_name, load_spec, read_values  # noqa: E402

SIZE = (6.4, 3.4)
DPI = 100
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def colour(corner):
    return COLOURS.get(corner, "tab:green")


def spec_row(rows, name):
    for row in rows:
        if row["name"] == name:
            return row
    raise DatasheetError(f"the configuration has no row {name}")


def bound(row, side):
    if side not in row:
        raise DatasheetError(f"the row {row['name']} has no {side} limit")
    return row[side]


def waveforms(run, bench, where):
    return read_waveforms(Path(run) / bench / folder_name(where) / f"{bench}.dat")


# figures

def level_errors(waves, level, ends=GAIN_ENDS, hold=GAIN_HOLD, gain=GAIN):
    """Input (V) and error of OUT - SENSE_N against gain x input (%) at each settled level."""
    return [(applied, (output / (gain * applied) - 1) * 100)
            for output, applied in measure.gain_levels(waves, ends, hold, level)]


def logic_levels(corners):
    """Half of each corner's VDDL, where the chop phase is read as high."""
    return {corner["name"]: corner.get("params", {}).get("vddl", 1.2) / 2 for corner in corners}


def settings(where):
    """'fast_hot g20=1 vsn=-0.05' as ('fast_hot', {'g20': 1.0, 'vsn': -0.05})."""
    corner, *words = where.split()
    try:
        return corner, {name: float(value) for name, _, value in (word.partition("=") for word in words)}
    except ValueError:
        raise DatasheetError(f"{where!r} is not a corner with settings") from None


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise DatasheetError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def pwl_points(deck, name):
    """(time, value as written) of each point of the pwl source `name` in a deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise DatasheetError(f"{deck}: no such deck")
    for line in deck.read_text().splitlines():
        words = line.split(None, 3)
        if words and words[0].lower() == name.lower() and len(words) == 4:
            match = re.match(r"pwl\s*\((.*)\)", words[3].strip(), re.IGNORECASE)
            if match:
                fields = match.group(1).split()
                return [(spice_number(time), value) for time, value in zip(fields[0::2], fields[1::2])]
    raise DatasheetError(f"{deck}: no pwl source {name}")


def pwl_times(deck, name):
    """Time points of the pwl source `name` in a deck."""
    return [time for time, _ in pwl_points(deck, name)]


def pwl_rises(deck, name):
    """Times at which the pwl source `name` leaves 0 for another level."""
    points = pwl_points(deck, name)
    return tuple(time for (time, value), (_, before) in zip(points[1:], points) if before == "0" and value != "0")


# plots

def plot_gain(run, corners, rows):
    half_vddl = logic_levels(corners)
    values = read_values(Path(run) / "values.csv")
    panels = []
    for name, gain in (("gain", GAIN), ("gain20", GAIN_HIGH)):
        row = spec_row(rows, name)
        found = {record["where"]: record["value"] for record in values if record["row"] == name}
        missing = [where for where in expected_points(row, corners) if where not in found]
        if missing:
            raise DatasheetError(f"values.csv has no {name} row at {', '.join(missing)}")
        curves = []
        for where in expected_points(row, corners):
            corner, setting = settings(where)
            if "vsn" not in setting:
                raise DatasheetError(f"the {name} row at {where} does not set SENSE_N")
            curves.append((corner, setting["vsn"], level_errors(waveforms(run, "gain", where), half_vddl[corner], gain=gain), found[where]))
        panels.append((name, gain, row, curves))

    figure, axes_pair = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1] * 1.15), sharey=True)
    for axes, (name, gain, row, curves) in zip(axes_pair, panels):
        for corner, sense_n, levels, incremental in curves:
            inputs, errors = zip(*levels)
            low = sense_n < 0
            axes.plot(np.array(inputs) * 1e3, errors, color=colour(corner), linestyle="-" if low else "--",
                      marker="o" if low else "s", markersize=4, linewidth=1,
                      label=f"{corner}, SENSE_N {sense_n * 1e3:+.0f} mV, row {incremental:.3f} %")
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.set_xticks([level * 1e3 for level, _ in curves[0][2]])
        axes.xaxis.set_major_formatter("{x:.1f}")
        axes.set_xlabel("SENSE_P - SENSE_N (mV)")
        axes.set_title(f"GAIN {'high' if gain == GAIN_HIGH else 'low'}: error against {gain:g} x the input", fontsize=10)
        axes.legend(fontsize=6.5, loc="upper right")
        axes.grid(True, linewidth=0.3)
    axes_pair[0].set_ylabel("gain error of OUT - SENSE_N (%)")
    figure.text(0.01, 0.015, f"Each level is the mean of the last {GAIN_HOLD * 1e6:g} us before it ends. The rows gain and "
                "gain20 (gain_error_pct) judge the incremental gain between consecutive levels, against "
                f"{bound(panels[0][2], 'max'):g} %.", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return figure


def plot_offset(run, corners, rows):
    limit, stretch = spec_row(rows, "offset"), spec_row(rows, "offset_stretch")
    values = {record["where"]: record["value"] for record in read_values(Path(run) / "values.csv")
              if record["row"] == "offset"}
    missing = [where for where in expected_points(limit, corners) if where not in values]
    if missing:
        raise DatasheetError(f"values.csv has no offset row at {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=SIZE)
    names = limit.get("corners", [corner["name"] for corner in corners])
    samples = bound(limit, "samples")
    for position, corner in enumerate(names):
        offsets = [values[f"{corner} sample {n}"] for n in range(1, samples + 1)]
        spread = position + (np.arange(samples) - (samples - 1) / 2) * 0.3 / samples
        axes.plot(spread, offsets, "o", color=colour(corner), markersize=5)
        axes.annotate(f"worst {max(offsets):.1f} uV", (position, max(offsets)), textcoords="offset points",
                      xytext=(0, 8), ha="center", fontsize=7)
    axes.axhline(bound(limit, "max"), color="tab:red", linewidth=1, label=f"limit {bound(limit, 'max'):g} uV")
    axes.axhline(bound(stretch, "max"), color="tab:orange", linewidth=1, linestyle="--",
                 label=f"stretch {bound(stretch, 'max'):g} uV")
    details = {corner["name"]: corner for corner in corners}
    labels = []
    for name in names:
        corner = details.get(name, {})
        labels.append(f"{name}\n{corner.get('process', '')}, {corner.get('temp', '')} C, {corner.get('vdd', '')} V")
    axes.set_xticks(range(len(names)))
    axes.set_xticklabels(labels, fontsize=8)
    axes.set_xlim(-0.6, len(names) - 0.4)
    axes.set_ylim(0, bound(limit, "max") * 1.12)
    axes.set_ylabel("input offset (uV)")
    axes.set_title(f"Input offset, chopping, 50 mV in, {samples} mismatch samples at each corner", fontsize=10)
    axes.legend(fontsize=7, loc="center right")
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    return figure


def plot_step(run, corners, rows):
    traces = []
    for where in expected_points(spec_row(rows, "settling"), corners):
        waves = waveforms(run, "step", where)
        start, steps = step_settling(waves)
        traces.append((where, waves["time"], waves["vo"], start, steps))
    if "tt" not in [trace[0] for trace in traces]:
        raise DatasheetError("the settling row is not run at tt")
    traces.sort(key=lambda trace: trace[0] == "tt")

    figure, (whole, detail) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    shown = (STEP_EDGES[0] - 20e-6, STEP_STOP)
    for where, time, out, start, steps in traces:
        style = {"color": colour(where), "linewidth": 0.9} if where == "tt" else \
            {"color": colour(where), "linewidth": 0.7, "alpha": 0.4}
        inside = time >= shown[0]
        whole.plot(time[inside] * 1e6, out[inside] * 1e3, label=where, **style)

        # distance from each window's own final value, where the 1 % band shows
        windows = [(shown[0], STEP_EDGES[0], start)] + [(edge, end, final) for edge, end, final, _, _ in steps]
        for begin, end, final in windows:
            part = (time >= begin) & (time <= end)
            detail.plot(time[part] * 1e6, (out[part] - final) * 1e3, **style)

    *_, steps = traces[-1]
    for edge, end, final, band, settle in steps:
        detail.fill_between([edge * 1e6, end * 1e6], -band * 1e3, band * 1e3, color="tab:green", alpha=0.25,
                            linewidth=0, label="1 % of the step" if edge == STEP_EDGES[0] else None)
        detail.axvline((edge + settle) * 1e6, color="tab:green", linewidth=0.8, linestyle=":")
        detail.annotate(f"tt {settle * 1e6:.1f} us", ((edge + settle) * 1e6, 2.6 * band * 1e3), xytext=(3, 0),
                        textcoords="offset points", fontsize=7)
    detail.set_ylim(-4 * steps[0][3] * 1e3, 4 * steps[0][3] * 1e3)
    whole.set_ylabel("OUT - SENSE_N\n(mV)", fontsize=8)
    detail.set_ylabel("from final\nvalue (mV)", fontsize=8)
    detail.set_xlabel("time (us)")
    detail.set_xlim(shown[0] * 1e6, shown[1] * 1e6)
    whole.set_title("10 mV step at the input, 50 to 60 mV and back", fontsize=10)
    handles, labels = whole.get_legend_handles_labels()
    whole.legend(handles[::-1], labels[::-1], fontsize=7, loc="upper right", ncol=3)
    detail.legend(fontsize=7, loc="lower right")
    for axes in (whole, detail):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    figure.tight_layout()
    return figure


def plot_startup(run, corners, rows):
    half_vddl = logic_levels(corners)
    curves = []
    for name in ("startup", "startup_low"):
        row = spec_row(rows, name)
        # the nominal run of each corner at 50 mV in, and the first mismatch sample at the bottom of the range
        points = [where for where in expected_points(row, corners) if " sample " not in where or where.endswith(" sample 1")]
        for where in points:
            waves = waveforms(run, "startup", where)
            figures = measure.startup(waves, half_vddl[where.split()[0]])
            deck = Path(run) / "startup" / folder_name(where) / "run.sp"
            ramp, reset = pwl_times(deck, "Vdda")[-1], pwl_rises(deck, "Vrst")
            time = measure.column(waves, "time")
            ready = measure.high_intervals(time, measure.column(waves, "ready"), half_vddl[where.split()[0]])
            curves.append((name, where, time, measure.column(waves, "vo"), figures, ready, ramp, reset))
    if len({(ramp, reset) for *_, ramp, reset in curves}) != 1:
        raise DatasheetError("the startup decks ramp the supplies or release reset at different times")
    ramp, reset = curves[0][-2:]

    figure, axes_pair = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.6), sharex=True)
    for axes, name in zip(axes_pair, ("startup", "startup_low")):
        axes.axvspan(0, ramp * 1e6, color="grey", alpha=0.2, linewidth=0, label=f"supplies ramp to {ramp * 1e6:g} us")
        for number, release in enumerate(reset):
            axes.axvline(release * 1e6, color="grey", linestyle="--", linewidth=0.8,
                         label="RST_N released, " + " and ".join(f"{time * 1e6:.0f}" for time in reset) + " us"
                         if number == 0 else None)
        axes.axvspan(POWER_DOWN * 1e6, WAKE * 1e6, color="tab:purple", alpha=0.12, linewidth=0, label="EN low")
        for row_name, where, time, out, figures, ready, _, _ in curves:
            if row_name != name:
                continue
            axes.plot(time * 1e6, out * 1e3, color=colour(where.split()[0]), linewidth=0.9,
                      label=f"{where}: start {figures['settle_us']:.1f} us, wake {figures['wake_us']:.1f} us")
            # READY's rises, marked on the curve
            rises = np.array([rise for rise, _ in ready])
            axes.plot(rises * 1e6, np.interp(rises, time, out) * 1e3, linestyle="none", marker="v", markersize=4,
                      color=colour(where.split()[0]))
        axes.set_ylabel("OUT - SENSE_N (mV)")
        axes.legend(fontsize=6.5, loc="upper right")
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    axes_pair[0].set_title("Start-up from the supply ramp, power-down and wake; 50 mV in (v: READY rises)", fontsize=10)
    axes_pair[1].set_title("the same at 10 mV in with SENSE_N at -50 mV (mismatch sample 1)", fontsize=10)
    axes_pair[1].set_xlabel("time from the supply ramp (us)")
    axes_pair[1].set_xlim(0, STARTUP_STOP * 1e6)
    figure.tight_layout()
    return figure


PLOTS = {"gain_error.png": plot_gain, "offset.png": plot_offset, "step.png": plot_step, "startup.png": plot_startup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of the run")
    parser.add_argument("output", help="folder for the PNGs")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration (default %(default)s)")
    parser.add_argument("--prefix", default="", help="put before each PNG's name")
    args = parser.parse_args(argv)
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        corners, rows, _ = load_spec(args.config)
    except DatasheetError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    failed = 0
    for name, plot in PLOTS.items():
        image = output / (args.prefix + name)
        try:
            figure = plot(args.run, corners, rows)
        except (DatasheetError, MeasureError) as error:
            # Remove an image left from an earlier run, because it would pass for this run's.
            image.unlink(missing_ok=True)
            print(f"plot_datasheet: {name} not written: {error}", file=sys.stderr)
            failed += 1
            continue
        figure.savefig(image, dpi=DPI)
        plt.close(figure)
        print(f"{name} written")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
