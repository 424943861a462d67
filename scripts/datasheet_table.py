#!/usr/bin/env python3
"""Datasheet tables from a sign-off run."""

import csv
import datetime
import json
import pathlib
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")
CONFIGS = ("signoff/coord.limits.toml", "signoff/coord.toml")

# view of each figure, by the bench that prints it
VIEWS = {
    "model": "model vs extracted core",
    "servo_loop": "block schematic, extracted loads",
    "xamp_loop": "block schematic, extracted loads",
    "agnd_loop": "schematic",
    "startup": "schematic",
}
CORE_VIEW = "extracted core"
ROW_VIEWS = {"range_step": "extracted core, block runs"}

# model parameters, in the order of model/coord.va, with their unit and scale
PARAMETERS = (
    ("cin_low", "input capacitance, low range", "fF", 1e15),
    ("cin_high", "input capacitance, high range", "fF", 1e15),
    ("ratio_low_2g4", "divider ratio, low range, 2.4 GHz", "", 1),
    ("ratio_high_2g4", "divider ratio, high range, 2.4 GHz", "", 1),
    ("gm_2g4", "transconductance, 2.4 GHz", "mS", 1e3),
    ("vknee", "compression knee at the gate", "V", 1),
    ("vexpand", "expansion voltage at the gate (1e6 for none)", "V", 1),
    ("delivered_2g4", "share of the current reaching X, 2.4 GHz", "", 1),
    ("delivered_2g0", "share of the current reaching X, 2.0 GHz", "", 1),
    ("delivered_2g8", "share of the current reaching X, 2.8 GHz", "", 1),
    ("efficiency_c0", "efficiency law, constant", "", 1),
    ("efficiency_c1", "efficiency law, slope", "", 1),
    ("efficiency_c2", "efficiency law, curvature", "", 1),
    ("efficiency_low", "lowest fitted current into X", "uA", 1e6),
    ("efficiency_high", "highest fitted current into X", "uA", 1e6),
    ("scale_2g0", "current scale of the dead zone, 2.0 GHz", "", 1),
    ("scale_2g8", "current scale of the dead zone, 2.8 GHz", "", 1),
    ("mirror", "mirror ratio", "", 1),
    ("izero", "zero-input current into A", "uA", 1e6),
    ("r3", "I-to-V resistor R3", "kOhm", 1e-3),
    ("r4", "output resistor R4", "kOhm", 1e-3),
    ("ca", "capacitance at A", "fF", 1e15),
    ("c3", "output capacitance C3", "fF", 1e15),
    ("agnd_offset", "AGND less VREF", "mV", 1e3),
    ("idd_zero", "supply current at zero input", "uA", 1e6),
    ("idd_full", "supply current at full scale", "uA", 1e6),
)


def rows():
    found = []
    for path in CONFIGS:
        with open(path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].replace(",", " ").split()[0]
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def worst(row, numbers):
    return max(numbers) if "max" in row else min(numbers)


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: python3 -m scripts.datasheet_table RUN_FOLDER OUTPUT [PARAMETERS_OUTPUT]")
    run, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    parameters_output = pathlib.Path(sys.argv[3]) if len(sys.argv) == 4 else None
    values = read_values(run / "spec" / "values.csv")
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    name = f"signoff run signoff/coord.toml of {stamp:%Y-%m-%d %H:%M} UTC"

    # build one line a row
    lines = []
    for row in rows():
        figures = []
        for corner in CORNERS:
            numbers = values.get((row["name"], corner))
            figures.append(f"{worst(row, numbers):.4g}" if numbers else "")
        measured = [worst(row, values[(row["name"], corner)]) for corner in CORNERS if (row["name"], corner) in values]
        if not measured:
            sys.exit(f"row {row['name']} has no figure in {run}")
        status = "met" if all(holds(row, value) for value in measured) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        bench = row["figure"].split(".")[0]
        lines.append([row["about"], *figures, row.get("unit", ""), limit_text(row), ROW_VIEWS.get(row["name"], VIEWS.get(bench, CORE_VIEW)), status])
        print(f"{row['name']}: {' / '.join(figure or '-' for figure in figures)} {row.get('unit', '')}, {status}")

    write_table(output, name, ["Characteristic", "tt", "slow", "fast", "Unit", "Limit", "View", "Status"], lines)

    # model parameters of each corner
    if parameters_output:
        fitted = {}
        for corner in CORNERS:
            path = run / "spec" / "model" / corner / "parameters.json"
            if not path.exists():
                sys.exit(f"no model parameters at {path}")
            fitted[corner] = json.loads(path.read_text())
        table = []
        for key, about, unit, scale in PARAMETERS:
            if any(key not in fitted[corner] for corner in CORNERS):
                sys.exit(f"model parameter {key} is missing from the run")
            table.append([key, about, *(f"{fitted[corner][key] * scale:.4g}" for corner in CORNERS), unit])
        write_table(parameters_output, name, ["Parameter", "Meaning", "tt", "slow", "fast", "Unit"], table)


def write_table(output, name, header, lines):
    """Write an RST simple table, marked as generated from the named run."""
    widths = [max(len(line[index]) for line in lines + [header]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [f".. Generated by scripts/datasheet_table.py from the {name}.", "", rule,
            " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    text += [rule, ""]
    output.write_text("\n".join(text))
    print(f"wrote {output} from the {name}")


if __name__ == "__main__":
    main()
