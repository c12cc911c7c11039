#!/usr/bin/env python3
"""Electrical-characteristics table of the datasheet, from the values.csv of a sign-off run."""
import argparse
import csv
import math
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "narrow_null.toml"
COLUMNS = ("row", "where", "value", "unit", "netlist")
HEADINGS = ("Parameter", "Condition", "Min", "Typical", "Max", "Unit", "Limit", "Source")
# the swept parameters of the `at` tables, as the pins they set
SETTINGS = {"vsn": "SENSE_N", "vin": "input", "vdd": "VDDA", "vddl": "VDDL"}
CORNER_HEADINGS = ("Corner", "Process", "VDDA", "VDDL", "Junction", "Resistors and capacitors")


class DatasheetError(Exception):
    """A run or configuration that can't give its table or plot."""


# configuration

def load_spec(config=CONFIG, root=ROOT):
    """Corners, rows and benches of a sign-off configuration, with its included limits file first."""
    config = Path(config)
    documents = []
    try:
        top = tomllib.loads(config.read_text())
        if "include" in top:
            documents.append(tomllib.loads((Path(root) / top["include"]).read_text()))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"configuration {config}: {error}") from None
    documents.append(top)
    corners = [corner for document in documents for corner in document.get("corner", [])]
    rows = [row for document in documents for row in document.get("spec", [])]
    benches = {bench["name"]: bench for document in documents for bench in document.get("bench", [])}
    if not corners or not rows:
        raise DatasheetError(f"configuration {config}: no corners or no spec rows")
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"configuration {config}: a spec row without a name or figure")
    return corners, rows, benches


def row_corners(row, corners):
    return row.get("corners", [corner["name"] for corner in corners])


def expected_points(row, corners):
    """The `where` labels that a complete run holds for a row, as values.csv spells them."""
    points = row_corners(row, corners)
    for name, setting in row.get("at", {}).items():
        choices = setting if isinstance(setting, list) else [setting]
        points = [f"{point} {name}={choice}" for point in points for choice in choices]
    if row.get("samples"):
        points = [f"{point} sample {n}" for point in points for n in range(1, row["samples"] + 1)]
    return points


def folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


# values of the run

def read_values(path):
    """Rows of values.csv as dicts, the value as a float; refused on any unreadable line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such values file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(missing)}")
        values, seen = [], set()
        for line, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise DatasheetError(f"{path}, line {line}: expected {len(reader.fieldnames)} fields")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {line}: unreadable value {record['value']!r}") from None
            if not math.isfinite(value) or not record["row"] or not record["where"]:
                raise DatasheetError(f"{path}, line {line}: no row, no place or a value that is not finite")
            key = (record["row"], record["where"])
            if key in seen:
                raise DatasheetError(f"{path}, line {line}: {record['row']} at {record['where']} given twice")
            seen.add(key)
            values.append({**record, "value": value})
    return values


def values_of(values, name):
    return [record for record in values if record["row"] == name]


# cells

def number(value, whole=False):
    """Three significant digits without an exponent, or a whole number for counts and flags."""
    if whole or value == 0:
        return str(int(round(value)))
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def setting_words(name, value):
    """One swept parameter as the pin it sets: 'SENSE_N -0.05 V', or 'GAIN high' for g20 = 1."""
    if name == "g20":
        return f"GAIN {'high' if float(value) else 'low'}"
    return f"{SETTINGS[name]} {value} V" if name in SETTINGS else f"{name} {value}"


def setting_text(where, corner):
    """'tt vsn=-0.05' as 'SENSE_N -0.05 V'."""
    words = []
    for word in where[len(corner):].split():
        name, _, value = word.partition("=")
        words.append(setting_words(name, value) if value else word)
    return ", ".join(words)


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = ""
    return f"{text} (stretch)" if row.get("stretch") else text


def condition_text(row, corners, benches, held):
    bench = benches.get(row["figure"].split(".")[0], {})
    if "no_corners" in bench:
        text = bench["no_corners"]
    else:
        text = ", ".join(row_corners(row, corners))
        for name, setting in row.get("at", {}).items():
            choices = setting if isinstance(setting, list) else [setting]
            words = [setting_words(name, choice) for choice in choices]
            if len(words) > 1 and name in SETTINGS:
                words = [words[0]] + [f"{choice} V" for choice in choices[1:]]
            text += ", " + " and ".join(words)
        if row.get("samples"):
            text += f", {row['samples']} mismatch samples at each"
    expected = len(expected_points(row, corners))
    if held and held != expected:
        text += f" (the run holds {held} of {expected} points)"
    return text


def typical_text(records, whole, corner="tt"):
    """The value at the typical corner, the median where only its mismatch samples were run."""
    nominal = [record for record in records if record["where"] == corner]
    if nominal:
        return number(nominal[0]["value"], whole)
    settings = [record for record in records
                if record["where"].startswith(corner + " ") and " sample " not in record["where"]]
    if settings:
        return ", ".join(f"{number(record['value'], whole)} ({setting_text(record['where'], corner)})"
                         for record in settings)
    samples = [record["value"] for record in records if record["where"].startswith(corner + " sample ")]
    if samples:
        return f"{number(statistics.median(samples))} ({corner}, {len(samples)} samples, median)"
    return ""


def summarize(row, values, corners, benches):
    """The cells of one row of the table."""
    records = values_of(values, row["name"])
    parameter = f"``{row['name']}`` {row.get('about', '')}".strip()
    condition = condition_text(row, corners, benches, len(records))
    if not records:
        return [parameter, condition, "", "not measured", "", row.get("unit", ""), limit_text(row), source_text(row)]
    units = {record["unit"] for record in records}
    if len(units) > 1:
        raise DatasheetError(f"row {row['name']} has values in more than one unit ({', '.join(sorted(units))})")
    numbers = [record["value"] for record in records]
    whole = all(value == int(value) for value in numbers)
    return [parameter, condition, number(min(numbers), whole), typical_text(records, whole),
            number(max(numbers), whole), units.pop(), limit_text(row), source_text(row)]


# what each bench simulates; every transistor testbench runs the drawn blocks' extractions
SOURCES = {
    "model": "model against transistors",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
    "latchup": "every drawn block's GDS",
}
TRANSISTORS = "transistors, drawn blocks extracted"


def source_text(row):
    return SOURCES.get(row["figure"].split(".")[0], TRANSISTORS)


def escape(cell):
    """A cell that begins like a list item (a negative number) would nest a list."""
    cell = cell.replace("*", r"\*")
    return "\\" + cell if cell[:1] in "-+#" and cell else cell


def corner_table(corners):
    """The corners of the limits file as a reStructuredText list-table."""
    lines = [".. list-table:: Corners", "   :header-rows: 1", "", "   * - " + "\n     - ".join(CORNER_HEADINGS)]
    for corner in corners:
        try:
            passives = " and ".join(sorted({corner[key] for key in ("res", "cap") if key in corner})) or "typical"
            cells = [corner["name"], corner["process"], f"{corner['vdd']:g} V",
                     f"{corner.get('params', {})['vddl']:g} V", f"{corner['temp']:g} C", passives]
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"corner {corner.get('name', '?')}: no {error}") from None
        lines.append("   * - " + "\n     - ".join(escape(cell) for cell in cells))
    return lines


def table(run, config=CONFIG, root=ROOT):
    """The corners and the characteristics as reStructuredText lines."""
    corners, rows, benches = load_spec(config, root)
    values = read_values(Path(run) / "values.csv")
    names = {row["name"] for row in rows}
    strangers = sorted({record["row"] for record in values} - names)
    if strangers:
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {', '.join(strangers)}")

    source = Path(run).resolve()
    if source.is_relative_to(root):
        source = source.relative_to(root)
    lines = [f".. Generated by tools/datasheet_table.py from the corners of {Path(config).name} and its limits, and",
             f"   from the values.csv of the sign-off run in {source}.",
             "",
             *corner_table(corners),
             "",
             ".. list-table:: Electrical characteristics",
             "   :header-rows: 1",
             "",
             "   * - " + "\n     - ".join(HEADINGS)]
    for row in rows:
        cells = [escape(cell) for cell in summarize(row, values, corners, benches)]
        lines.append("   * - " + "\n     - ".join(cells))
    return [line.rstrip() for text in lines for line in text.split("\n")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of the run, holding values.csv")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        lines = table(args.run, args.config)
    except DatasheetError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    corners, rows, _ = load_spec(args.config)
    print(f"tables of {len(corners)} corners and {len(rows)} rows in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
