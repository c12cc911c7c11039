"""Logic benches of nn_clock in Icarus: the bench around the loop model and the reset test."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from narrow_null.raw_offset import RawOffsetError, raw_offset

ROOT = Path(__file__).resolve().parents[1]
GAIN = 10.0

BENCHES = {
    "nn_logic_tb": ["rtl/nn_clock.sv", "model/nn_model.sv", "benches/logic/nn_clock_checks.sv",
                    "benches/logic/nn_logic_tb.sv"],
    "nn_reset_tb": ["rtl/nn_clock.sv", "benches/logic/nn_clock_checks.sv", "benches/logic/nn_reset_tb.sv"],
}
PRINTED = {
    "nn_logic_tb": {"vos_raw", "frozen_a", "frozen_b", "settle_gain_20_us", "settle_gain_10_us", "checks", "failures"},
    "nn_reset_tb": {"checks", "failures", "unknown_outputs"},
}
COUNTS = {"checks", "failures", "unknown_outputs"}
TIMES = {"settle_gain_20_us", "settle_gain_10_us"}

# The two frozen outputs sit 20 mV apart at VI, so the OTA's output conductance moves their
# half-difference by about 2e-5 of VOS_RAW at the model's defaults.
RAW_TOLERANCE = 1e-3

ITEM = re.compile(r"\s*([a-z][a-z0-9_]*) = (\S+)\s*")


class LogicError(Exception):
    """A bench that did not run to its summary."""


def parse(bench, text):
    """Values that a bench printed on its 'bench: name = value, ...' lines."""
    values = {}
    for line in text.splitlines():
        if not line.startswith(bench + ":"):
            continue
        for item in line[len(bench) + 1:].split(","):
            match = ITEM.fullmatch(item)
            if not match or match.group(1) not in PRINTED[bench]:
                raise LogicError(f"{bench}: can't read the line {line.strip()!r}")
            name, word = match.groups()
            try:
                value = float(word)
            except ValueError:
                raise LogicError(f"{bench}: can't read the line {line.strip()!r}") from None
            if (not math.isfinite(value) or (name in COUNTS and (value < 0 or value != int(value)))
                    or (name in TIMES and value < 0)):
                raise LogicError(f"{bench}: {name} = {word} is not a valid value")
            if name in values:
                raise LogicError(f"{bench}: {name} is printed twice")
            values[name] = int(value) if name in COUNTS else value

    missing = sorted(PRINTED[bench] - set(values))
    if "checks" in missing or "failures" in missing:
        raise LogicError(f"{bench}: the bench ended without its summary line")
    if missing:
        raise LogicError(f"{bench}: {', '.join(missing)} not printed")
    if values["checks"] == 0:
        raise LogicError(f"{bench}: the summary counts no checks")
    return values


def figures(logic, reset):
    """The figures of the logic rows, and OUT's settling after a GAIN change, from what each bench printed."""
    vos_raw = logic["vos_raw"]
    if vos_raw == 0:
        raise LogicError("nn_logic_tb: the model has no raw offset, so the frozen phases can't be told apart")
    offset = raw_offset({"A": logic["frozen_a"], "B": logic["frozen_b"]}, GAIN)
    mismatch = abs(offset - vos_raw) > RAW_TOLERANCE * abs(vos_raw)
    print(f"logic: raw offset {offset * 1e6:.3f} uV from the frozen outputs, VOS_RAW {vos_raw * 1e6:.3f} uV"
          f"{' (mismatch)' if mismatch else ''}", file=sys.stderr)
    return {"failures": logic["failures"] + reset["failures"] + int(mismatch),
            "unknown_outputs": reset["unknown_outputs"],
            "gain_settle_us": max(logic["settle_gain_20_us"], logic["settle_gain_10_us"])}


def run(bench, folder):
    image = folder / f"{bench}.vvp"
    log = folder / f"{bench}.log"
    sources = [str(ROOT / path) for path in BENCHES[bench]]
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], cwd=folder,
                               capture_output=True, text=True)
        if build.returncode != 0:
            log.write_text(build.stdout + build.stderr)
            raise LogicError(f"{bench}: iverilog failed, see {log}")
        simulation = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LogicError(f"{bench}: {error.filename} is not installed") from None
    log.write_text(build.stderr + simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise LogicError(f"{bench}: vvp exited with {simulation.returncode}, see {log}")
    return parse(bench, simulation.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = {bench: run(bench, folder) for bench in BENCHES}
        counts = figures(results["nn_logic_tb"], results["nn_reset_tb"])
    except (LogicError, RawOffsetError) as error:
        print(f"logic: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
