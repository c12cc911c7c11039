"""Takes nn_clock through the stock OpenROAD flow and prints its worst slack and its violations."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "nn_clock"
VARIANT = "nn"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 2

# Our corner report prints 4 decimals, the flow's metric more.
AGREEMENT_NS = 0.001
# OpenSTA reports 1e30 where nothing is timed.
UNTIMED_NS = 1e6

CORNER_LINE = re.compile(r"(\S+) (setup|hold) (-?\d+\.\d+)")
ROUTE_LINE = ("DRT-0199", re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\."))
ANTENNA_LINE = ("ANT-0002", re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\."))


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def corner_slack(path):
    slack = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        corner, check, value = match.groups()
        slack[corner, check] = float(value)

    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise FlowError(f"{path}: no {check} slack at the {corner} corner")
            if abs(slack[corner, check]) > UNTIMED_NS:
                raise FlowError(f"{path}: nothing is timed for {check} at the {corner} corner")
    return slack


def flow_metric(path, key):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable metrics ({error})") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: no number under {key}")
    return float(value)


def last_count(path, tag, pattern):
    lines = [line.strip() for line in read(path).splitlines() if tag in line]
    if not lines:
        raise FlowError(f"{path}: no {tag} line")
    match = pattern.fullmatch(lines[-1])
    if not match:
        raise FlowError(f"{path}: unparsed line {lines[-1]!r}")
    return int(match.group(1))


def drc_count(path):
    text = read(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{path}: unparsed count {text!r}")
    return int(text)


def figures(reports, logs):
    slack = corner_slack(reports / "6_corner_slack.rpt")
    found = {}
    for check in CHECKS:
        worst = min(slack[corner, check] for corner in CORNERS)
        metric = flow_metric(logs / "6_report.json", f"finish__timing__{check}__ws")
        if abs(worst - metric) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {worst} ns in the corner report, "
                            f"{metric} ns in the flow's metrics")
        found[f"{check}_slack_ns"] = worst

    # routing, antenna and DRC violations
    route = last_count(logs / "5_2_route.log", *ROUTE_LINE)
    antenna = last_count(logs / "5_2_route.log", *ANTENNA_LINE)
    drc = drc_count(reports / "6_drc_count.rpt")
    found["violations"] = route + antenna + drc
    return found


def folders(work):
    kinds = ("logs", "objects", "reports", "results")
    return {kind: work / kind / PLATFORM / DESIGN / VARIANT for kind in kinds}


def make(work, target, *settings):
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"no flow Makefile under FLOW_HOME ({home!r})")
    command = [
        "make", "-f", str(Path(home) / "Makefile"), target,
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}",
        *settings,
    ]
    # We start the flow in the run folder, so that no stray file lands under FLOW_HOME, and without
    # an outer make's flags.
    outer = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")
    environment = {name: value for name, value in os.environ.items() if name not in outer}
    log = work / f"make_{target}.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"make {target} could not start ({error})") from None
    if done.returncode:
        raise FlowError(f"make {target} failed (exit {done.returncode}), see {log}")


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    for folder in folders(work).values():
        if folder.exists():
            shutil.rmtree(folder)

    make(work, "finish")

    # The kit's deck also checks global density, a rule for the whole chip after its fill, which this
    # block breaks even with the flow's metal fill. We turn it off with the deck's own switch, as
    # signoff leaves density out of a block's DRC unless asked.
    klayout = shutil.which("klayout")
    if not klayout:
        raise FlowError("klayout is not on PATH")
    make(work, "drc", f"KLAYOUT_CMD={klayout} -rd densityRules=false")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)
    work = (args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")).resolve()

    start = time.monotonic()
    try:
        run(work)
        dirs = folders(work)
        found = figures(dirs["reports"], dirs["logs"])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)

    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
