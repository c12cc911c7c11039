"""Model testbench: block testbenches give nn_model its parameters, and its ripple is held against the transistors'."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from narrow_null import measure

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 2e-6
# input of every model testbench, so OUT sits at GAIN x INPUT
INPUT = 0.05
# 10 fC into OUT in the filter testbench
TEST_CHARGE = 10e-15
VSTEP = 1e-3
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]

# edges of the core testbench's phases within a period, s
EDGES = {"c_on": 62.5e-9, "a_on": 125e-9, "a_off": 1000e-9, "c_off": 1062.5e-9, "b_on": 1125e-9, "b_off": 2000e-9}


class ModelError(Exception):
    """A block testbench or the model that can't give its parameter."""


# run folder

def prepare(folder, header, netlist):
    """Decks, includes and a .spiceinit in the run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not Path(source).is_file():
            raise ModelError(f"{source}: no such file")
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copy(source, folder / name)
    for deck in (ROOT / "benches/model").glob("*.sp"):
        shutil.copy(deck, folder / deck.name)

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    cells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    osdi = [kit / f"libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    for path in [cells] + osdi:
        if not path.is_file():
            raise ModelError(f"{path}: not in the PDK")
    (folder / "kit_cells.spice").write_text(f".include {cells}\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))

    # Each block is measured in place: the deck holds the whole top level with one connection
    # opened, in the order of the chop testbench, because every device then draws the same
    # mismatch as in the transistor run (ngspice draws them in netlist order).
    top = (ROOT / "spice/narrow_null.sp").read_text()
    body = re.search(r"^\.subckt narrow_null (.*?)\n(.*?)^\.ends", top, re.S | re.M)
    if not body:
        raise ModelError("spice/narrow_null.sp: no subcircuit narrow_null")
    ports, lines = body.group(1), body.group(2).split("\n")
    filters = [index for index, line in enumerate(lines) if line.split()[-1:] == ["nn_filter"]]
    if len(filters) != 1:
        raise ModelError("spice/narrow_null.sp: expected one nn_filter")
    words = lines[filters[0]].split()
    if words[3:6] != ["vi", "OUT", "OUT"]:
        raise ModelError("spice/narrow_null.sp: nn_filter is not wired VI = vi, OUT = OUTS = OUT")
    variants = {
        # the filter drives a node of its own, so OUT can be held and VI is free on C_I
        "core": (" ".join(words[:4] + ["out_filter", "out_filter"] + words[6:]), ["cfilter out_filter VSS 5p"], "vi"),
        # the filter's input is taken from the testbench
        "filter": (" ".join(words[:3] + ["vi_in"] + words[4:]), [], "vi_in"),
    }
    for name, (line, extra, port) in variants.items():
        changed = lines[:filters[0]] + [line] + lines[filters[0] + 1:] + extra
        (folder / f"top_{name}.sp").write_text(
            f"* narrow_null with one connection opened, written by narrow_null.model\n"
            f".subckt narrow_null_{name} {ports} {port}\n" + "\n".join(changed) + f"\n.ends narrow_null_{name}\n")


def spice(folder, deck, params=None):
    """Runs one deck and returns its 'name = value' lines."""
    if params is not None:
        (folder / "params.sp").write_text("".join(f".param {name}={value:.9g}\n" for name, value in params.items()))
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if run.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise ModelError(f"{deck}: ngspice failed, see {log}")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def figure(values, name, deck):
    if name not in values or not math.isfinite(values[name]):
        raise ModelError(f"{deck}: no figure {name}")
    return values[name]


# fits

def fit_filter(frequency, response):
    """F0, Q and the feedthrough of H(s) = 1 / (1 + s / (Q w0) + s^2 / w0^2) + s T / (1 + s / w1).

    The feedthrough is the current through R1 and C1 into OUT's rising impedance; above about
    1 MHz it outweighs the biquad.
    """
    if not (np.all(np.isfinite(response)) and np.all(np.abs(response) > 0)):
        raise ModelError("the filter's response has a zero or a value that is not finite")
    s = 2j * math.pi * frequency

    def model(values):
        f0, q, t_ns, f1 = values
        w0, w1 = 2 * math.pi * f0 * 1e3, 2 * math.pi * f1 * 1e6
        return 1 / (1 + s / (q * w0) + (s / w0) ** 2) + s * t_ns * 1e-9 / (1 + s / w1)

    def residual(values):
        error = (model(values) - response) / np.abs(response)
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, [80.0, 0.7, 0.2, 10.0], bounds=([1.0, 0.1, -100.0, 0.1], [1e4, 10.0, 100.0, 1e3]))
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > 0.1:
        raise ModelError(f"the filter's response is not a biquad with feedthrough (worst error {worst:.2f})")
    return {"f0": result.x[0] * 1e3, "q": result.x[1], "t_ft": result.x[2] * 1e-9, "f_ft": result.x[3] * 1e6, "fit_error": worst}


def impulse(a0, a1, b0, b1, time):
    """Impulse response of (b1 s + b0) / (s^2 + a1 s + a0)."""
    roots = np.roots([1.0, a1, a0]).astype(complex)
    if abs(roots[0] - roots[1]) < 1e-9 * abs(roots[0]):
        roots[1] *= 1 + 1e-6
    first, second = roots
    value = ((b1 * first + b0) * np.exp(first * time) - (b1 * second + b0) * np.exp(second * time)) / (first - second)
    return value.real


def fit_impedance(time, response):
    """A0, A1, B0, B1 of the two-pole Z(s) whose impulse response is response(time)."""
    scale = float(np.max(np.abs(response)))
    if scale <= 0:
        raise ModelError("OUT did not answer the injected charge")

    def shape(values):
        frequency, damping = values
        w = 2 * math.pi * frequency * 1e6
        a0, a1 = w * w, 2 * damping * w
        basis = np.column_stack([impulse(a0, a1, 1.0, 0.0, time), impulse(a0, a1, 0.0, 1.0, time)])
        weights = np.linalg.lstsq(basis, response, rcond=None)[0]
        return a0, a1, weights, basis @ weights - response

    best = None
    for frequency in (2.0, 5.0, 10.0, 20.0):
        for damping in (0.3, 0.7, 1.5):
            result = optimize.least_squares(lambda v: shape(v)[3] / scale, [frequency, damping],
                                            bounds=([0.05, 0.05], [500.0, 20.0]))
            if best is None or result.cost < best.cost:
                best = result
    a0, a1, (b0, b1), error = shape(best.x)
    worst = float(np.max(np.abs(error)) / scale)
    if worst > 0.15:
        raise ModelError(f"OUT's answer to charge is not a two-pole impedance (worst error {worst:.2f})")
    return {"z_a0": a0, "z_a1": a1, "z_b0": b0, "z_b1": b1, "fit_error": worst}


def passed_charge(time, current):
    """Charge passed since the start, on the simulator's own time points, so no spike is missed."""
    return np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])


def core_parameters(waves, start=10e-6, step_at=20e-6, stop=30e-6, settled=0.4):
    """Gm, raw and residual offset and the charge of each phase change, from the core with VI held.

    The OTA's current is averaged over the last `settled` part of each PHC half-period; what each
    half-period carries beyond that is the charge of the PHC change that starts it. The mean
    current's change with the input step at step_at gives Gm.
    """
    time, current, divider = waves["time"], waves["iota"], waves["iout"]
    drive = waves["vin"] - waves["vfb"]
    half = EDGES["c_off"] - EDGES["c_on"]
    carried = passed_charge(time, current)

    def charge(first, last):
        return float(np.interp(last, time, carried) - np.interp(first, time, carried))

    def halves(first, last):
        high, low, charge_ba, charge_ab = [], [], [], []
        for period in np.arange(first, last - EDGES["c_off"] - half + 1e-12, PERIOD):
            for begin, means, charges in ((period + EDGES["c_on"], high, charge_ba), (period + EDGES["c_off"], low, charge_ab)):
                tail = (begin + (1 - settled) * half, begin + 0.98 * half)
                mean = charge(*tail) / (tail[1] - tail[0])
                means.append(mean)
                charges.append(charge(begin, begin + half) - mean * half)
        if not high:
            raise ModelError(f"no whole period from {first * 1e6:g} to {last * 1e6:g} us")
        return np.mean(high), np.mean(low), np.mean(charge_ba), np.mean(charge_ab)

    high, low, charge_ba, charge_ab = halves(start, step_at)
    high_up, low_up, *_ = halves(step_at + 2 * PERIOD, stop)
    gm = ((high_up + low_up) - (high + low)) / 2 / VSTEP
    if not gm > 1e-6:
        raise ModelError(f"the OTA's current rose by {gm * VSTEP * 1e9:.3g} nA with the {VSTEP * 1e3:g} mV step: no Gm")
    applied = measure.window_mean(time, drive, start, step_at)
    parameters = {
        "gm": gm,
        "vos_raw": (high - low) / 2 / gm,
        "vos_res": (high + low) / 2 / gm - applied,
        "q_vi_ab": charge_ab,
        "q_vi_ba": charge_ba,
    }

    # Charge into OUT through the divider at each input-chopper edge, and its delay, rise and
    # decay, from the first 15 ns after each edge, fitted on the charge passed so far. The pulses
    # of the turn-on edges carry a slow tail of a few percent, which would stretch the decay that
    # sets the height of the spike at OUT.
    through = passed_charge(time, divider)
    base = (np.interp(step_at, time, through) - np.interp(start, time, through)) / (step_at - start)
    delivered = passed_charge(time, divider - base)
    offsets = np.linspace(-5e-9, 15e-9, 401)
    passed = {}
    for name in ("a_on", "a_off", "b_on", "b_off"):
        totals, curves = [], []
        for period in np.arange(start, step_at - PERIOD / 2, PERIOD):
            edge = period + EDGES[name]
            before = np.interp(edge - 10e-9, time, delivered)
            totals.append(np.interp(edge + 50e-9, time, delivered) - before)
            curves.append(np.interp(edge + offsets, time, delivered) - before)
        parameters[f"q_out_{name}"] = float(np.mean(totals))
        passed[name] = np.mean(curves, axis=0) / parameters[f"q_out_{name}"]

    # a rise and a decay, as two lags in a row after the delay
    def arrived(values):
        delay, rise, decay = values[0] * 1e-9, values[1] * 1e-9, values[2] * 1e-9
        since = np.maximum(offsets - delay, 0.0)
        if abs(decay - rise) < 1e-3 * decay:
            return 1 - (1 + since / decay) * np.exp(-since / decay)
        return 1 - (decay * np.exp(-since / decay) - rise * np.exp(-since / rise)) / (decay - rise)

    for edge in ("on", "off"):
        curve = (passed[f"a_{edge}"] + passed[f"b_{edge}"]) / 2
        curve = curve - curve[0]
        fit = optimize.least_squares(lambda values: arrived(values) - curve, [2.0, 1.0, 4.0],
                                     bounds=([0.0, 0.1, 0.2], [20.0, 20.0, 40.0]))
        error = float(np.max(np.abs(arrived(fit.x) - curve)))
        if not fit.success or error > 0.15:
            raise ModelError(f"the divider's charge at the phases' turn-{edge} does not arrive as a delayed rise "
                             f"and decay (worst error {error:.2f} of the charge)")
        parameters[f"delay_q_{edge}"], parameters[f"rise_q_{edge}"], parameters[f"tau_q_{edge}"] = (value * 1e-9 for value in fit.x)
    return parameters


# the chop testbench's frozen start and window at gain 10
FROZEN = measure.CHOP_RATIO[1]
WINDOW = measure.chop_window(measure.GAIN)


def run_model(parameters, folder, reset=2e-6, frozen=FROZEN, window=WINDOW, sample=1e-9, step=1e-9):
    """Runs nn_model with nn_clock in Icarus as the chop testbench runs; OUT - SENSE_N over window."""
    folder = Path(folder).resolve()
    image = folder / "nn_model_tb.vvp"
    overrides = []
    for name, value in parameters.items():
        overrides.append(f"-Pnn_model_tb.{name.upper()}={value:.9e}")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), *overrides,
                                  f"-Pnn_model_tb.RESET_NS={reset * 1e9:.1f}", f"-Pnn_model_tb.FROZEN_NS={frozen * 1e9:.1f}",
                                  f"-Pnn_model_tb.START_NS={window[0] * 1e9:.1f}",
                                  f"-Pnn_model_tb.STOP_NS={window[1] * 1e9:.1f}", f"-Pnn_model_tb.SAMPLE_NS={sample * 1e9:.4f}",
                                  f"-Pnn_model_tb.STEP={step * 1e9:.4f}",
                                  str(ROOT / "rtl/nn_clock.sv"), str(ROOT / "model/nn_model.sv"), str(ROOT / "benches/model/nn_model_tb.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ModelError(f"iverilog failed: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or "model run done" not in run.stdout:
        raise ModelError(f"the model run did not finish: {run.stdout.strip()[-300:]} {run.stderr.strip()[-300:]}")
    return measure.read_waveforms(folder / "model.dat")


def model_ripple(parameters, folder, window=WINDOW):
    waves = run_model(parameters, folder, window=window)
    return measure.window_span(waves["time"], waves["vo"], *window)


def transistor_deck(folder):
    """The chop testbench of the whole circuit, with this run's models and cells."""
    bench = (ROOT / "benches/include/nn_bench.sp").read_text()
    system = (ROOT / "benches/include/nn_system.sp").read_text().replace("$ROOT", str(ROOT))
    bench = bench.replace(".include ../../spice/narrow_null.sp", f".include {ROOT / 'spice/narrow_null.sp'}")
    bench = bench.replace(".include nn_system.sp", system)
    chop = (ROOT / "benches/chop.sp").read_text()
    if ".include include/nn_bench.sp" not in chop or ".include nn_system.sp" in bench:
        raise ModelError("benches/chop.sp or its includes are not laid out as expected")
    title, rest = chop.split("\n", 1)
    rest = rest.replace(".include include/nn_bench.sp", ".include header.spice\n.include cells.spice\n.include kit_cells.spice\n" + bench)
    (folder / "chop.sp").write_text(title + "\n" + rest)


def run(folder, header, netlist, vddl):
    prepare(folder, header, netlist)
    figures = {}

    level = measure.GAIN * INPUT
    lag = figure(spice(folder, "gain.sp"), "lag_ns", "gain.sp")
    filtered = spice(folder, "filter.sp", {"vi_start": level + 0.67})
    shift = figure(filtered, "vshift_v", "filter.sp")
    start_level = figure(filtered, "v_start_v", "filter.sp")
    hold_resistance = figure(filtered, "r_hold_ohm", "filter.sp")
    ac = measure.read_waveforms(folder / "filter_ac.dat", "frequency")
    sallen_key = fit_filter(ac["frequency"], ac["real_part"] + 1j * ac["imag_part"])
    charge = measure.read_waveforms(folder / "filter_q.dat")
    grid = np.arange(1.002e-6, 1.4e-6, 0.5e-9)
    base = measure.window_mean(charge["time"], charge["dout"], 0.9e-6, 1e-6)
    response = (np.interp(grid, charge["time"], charge["dout"]) - base) / TEST_CHARGE
    impedance = fit_impedance(grid - 1.001e-6, response)

    integrator = spice(folder, "ci.sp", {"vi_start": level + shift})
    c_i = figure(integrator, "c_i_pf", "ci.sp") * 1e-12
    c_i_20 = figure(integrator, "c_i_20_pf", "ci.sp") * 1e-12
    opened = spice(folder, "core.sp", {"vi_start": level + shift})
    ratio = figure(opened, "ratio", "core.sp")
    ratio_20 = figure(opened, "ratio_20", "core.sp")
    core = core_parameters(measure.read_waveforms(folder / "core.dat"))

    # every figure of the core is a parameter of nn_model under the same name
    parameters = {
        **core, "vi0": level + shift, "c_i": c_i, "c_i_20": c_i_20, "f0": sallen_key["f0"], "q": sallen_key["q"],
        "t_ft": sallen_key["t_ft"], "f_ft": sallen_key["f_ft"], "vshift": shift, "ratio": ratio, "ratio_20": ratio_20,
        "tau_div": lag * 1e-9, "v_start": start_level, "r_hold": hold_resistance,
        **{name: value for name, value in impedance.items() if name.startswith("z_")},
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    model = model_ripple(parameters, folder)

    transistor_deck(folder)
    spice(folder, "chop.sp")
    waves = measure.read_waveforms(folder / "chop.dat")
    transistor = measure.chop(waves, *measure.chop_windows(waves, vddl / 2), vddl / 2)["ripple_mvpp"] * 1e-3

    figures["ripple_error_pct"] = abs(model / transistor - 1) * 100
    figures["model_ripple_mvpp"] = model * 1e3
    figures["transistor_ripple_mvpp"] = transistor * 1e3
    figures["gm_us"] = core["gm"] * 1e6
    figures["vos_raw_uv"] = core["vos_raw"] * 1e6
    figures["vos_res_uv"] = core["vos_res"] * 1e6
    figures["c_i_pf"] = c_i * 1e12
    figures["c_i_20_pf"] = c_i_20 * 1e12
    figures["f0_khz"] = sallen_key["f0"] / 1e3
    figures["q"] = sallen_key["q"]
    figures["t_ft_ns"] = sallen_key["t_ft"] * 1e9
    figures["f_ft_mhz"] = sallen_key["f_ft"] / 1e6
    figures["filter_fit"] = sallen_key["fit_error"]
    figures["vshift_v"] = shift
    figures["ratio"] = ratio
    figures["ratio_20"] = ratio_20
    figures["v_start_v"] = start_level
    figures["r_hold_kohm"] = hold_resistance * 1e-3
    for name in ("delay_q", "rise_q", "tau_q"):
        for edge in ("on", "off"):
            figures[f"{name}_{edge}_ns"] = core[f"{name}_{edge}"] * 1e9
    for name in ("q_vi_ab", "q_vi_ba", "q_out_a_on", "q_out_a_off", "q_out_b_on", "q_out_b_off"):
        figures[f"{name}_fc"] = core[name] * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vddl", type=float, default=float(os.environ.get("SIGNOFF_VDDL", "1.2")))
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist):
        print("model: the run folder, header and netlist are needed ($SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        figures = run(Path(args.dir), args.header, args.netlist, args.vddl)
    except (ModelError, measure.MeasureError) as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
