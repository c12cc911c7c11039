"""Merge the parallel fingers of an extracted MOS netlist into one device each."""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("ad", "as", "pd", "ps", "w")


class NetlistError(Exception):
    """A line that can't be merged safely."""


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def parse_device(line):
    words = line.split()
    nodes, model = words[1:5], words[5]
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word} in: {line}")
        name, text = word.split("=", 1)
        params[name.lower()] = text
    if "ng" in params or "m" in params:
        raise NetlistError(f"a device that is already multiplied: {line}")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"a device with no w or l: {line}")
    return words[0], nodes, model, params


def is_device(line):
    return line[:1] in "Xx" and "=" in line and len(line.split()) > 6


def merge(lines):
    """Lines of a netlist, with the fingers of each subcircuit merged.

    Fingers with the same drain and source (either way round), gate, bulk, model and length are
    one device of the schematic. Capacitors and every other line pass through unchanged.
    """
    result, inside = [], None
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not supported")
        lower = line.lower()
        if inside is None:
            result.append(line)
            if lower.startswith(".subckt"):
                inside = ([], OrderedDict())
            continue
        items, groups = inside
        if lower.startswith(".ends"):
            for kind, item in items:
                result.append(device_line(*groups[item]) if kind == "device" else item)
            result.append(line)
            inside = None
            continue
        if not is_device(line):
            items.append(("line", line))
            continue
        name, nodes, model, params = parse_device(line)
        drain, gate, source, bulk = nodes
        key = (frozenset((drain, source)), gate, bulk, model, value(params["l"]))
        if key not in groups:
            groups[key] = (name, nodes, model, params, [])
            items.append(("device", key))
        if drain != groups[key][1][0]:
            params = swap_sides(params)
        groups[key][4].append(params)
    if inside is not None:
        raise NetlistError("a subcircuit has no .ends")
    return result


def swap_sides(params):
    """A finger drawn the other way round: its drain junction is the group's source junction."""
    swapped = OrderedDict(params)
    for one, other in (("ad", "as"), ("pd", "ps")):
        if one in params and other in params:
            swapped[one], swapped[other] = params[other], params[one]
    return swapped


def device_line(name, nodes, model, params, fingers):
    merged = OrderedDict(params)
    for key in SUMMED:
        if key in merged:
            if any(key not in finger for finger in fingers):
                raise NetlistError(f"the fingers of {name} do not all give {key}")
            merged[key] = f"{sum(value(finger[key]) for finger in fingers):.6g}"
    words = [name, *nodes, model] + [f"{key}={text}" for key, text in merged.items()]
    if len(fingers) > 1:
        words.append(f"ng={len(fingers)}")
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        lines = args.source.read_text().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in lines if is_device(line))
    kept = sum(1 for line in merged if is_device(line))
    header = f"* fingers merged by narrow_null.fingers from {args.source.name}: {devices} devices into {kept}"
    args.target.write_text("\n".join([header] + merged) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
