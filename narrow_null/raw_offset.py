"""Raw offset from the outputs frozen in phase A and in phase B, as the production tester takes it."""
import math
import numbers
from collections.abc import Mapping

PHASES = ("a", "b")


class RawOffsetError(ValueError):
    """Readings that can't give a raw offset."""


def volts(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise RawOffsetError(f"{what} is {value!r}, not a number of volts")
    if not math.isfinite(value):
        raise RawOffsetError(f"{what} is {value!r}, not a finite number of volts")
    return float(value)


def phase_readings(readings):
    """Volts for each phase, from a mapping or from pairs of phase name and volts, in any order."""
    if isinstance(readings, (str, bytes)):
        raise RawOffsetError(f"readings {readings!r} are neither a mapping nor pairs of phase and volts")
    try:
        pairs = list(readings.items()) if isinstance(readings, Mapping) else [tuple(pair) for pair in readings]
    except TypeError:
        raise RawOffsetError(f"readings {readings!r} are neither a mapping nor pairs of phase and volts") from None

    found = {}
    for pair in pairs:
        if len(pair) != 2:
            raise RawOffsetError(f"reading {pair!r} is not a pair of phase and volts")
        name, value = pair
        phase = name.strip().lower() if isinstance(name, str) else name
        if phase not in PHASES:
            raise RawOffsetError(f"unknown phase {name!r}: the phases are A and B")
        if phase in found:
            raise RawOffsetError(f"phase {phase.upper()} is given twice")
        found[phase] = volts(value, f"the phase {phase.upper()} output")

    missing = [phase.upper() for phase in PHASES if phase not in found]
    if missing:
        raise RawOffsetError(f"no reading for phase {' or '.join(missing)}")
    return found


def raw_offset(readings, gain=10.0):
    """(V_A - V_B) / (2 gain), in volts at the input, with both outputs referred to SENSE_N.

    Positive when the output frozen in phase A reads higher than in phase B.
    """
    gain = volts(gain, "the gain")
    if gain <= 0:
        raise RawOffsetError(f"the gain is {gain!r}, not a positive number")
    found = phase_readings(readings)
    return (found["a"] - found["b"]) / (2 * gain)
