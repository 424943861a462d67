#!/usr/bin/env python3
"""Corner spread of the detector level."""

import argparse
import os
import pathlib
import re
import string
import sys
import time

from benches.simulate import BenchError, run_side_by_side
from coord_measure import cycle_average, db_deviation, read_columns

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "spread_deck.sp"
FIXTURE = ROOT / "benches" / "coord_fixture.spi"
LEVELS_ABOVE = ("coord.spice",)

CARRIER = 2.4e9
CYCLES = 20
FULL_SCALE = 0.4
TYPICAL_TEMP = 27
TYPICAL_VDD = 1.2
SUPPLY_TOLERANCE = 1e-3

# driver input for each range
RANGES = {"low": "{vdd}", "high": "0"}

# runs of a header: name, range, amplitude at RFIN in volts
SPREAD_RUNS = (("low", "low", 0.2), ("high", "high", 0.2))
FULL_SCALE_RUN = ("high_full", "high", 0.4)

# corner libraries and their sections
LIBRARIES = {
    "cornerMOSlv.lib": "mos",
    "cornerMOShv.lib": "mos",
    "cornerRES.lib": "res",
    "cornerCAP.lib": "cap",
    "cornerHBT.lib": "hbt",
    "cornerDIO.lib": "dio",
}
SECTIONS = {
    "mos": ("tt", {"tt", "ss", "ff", "sf", "fs"}),
    "res": ("typ", {"typ", "bcs", "wcs"}),
    "cap": ("typ", {"typ", "bcs", "wcs"}),
    "hbt": ("typ", {"typ", "bcs", "wcs"}),
    "dio": ("tt", {"tt", "ss", "ff"}),
}

def typical_header(text):
    """The header with every corner section, .temp and vdd moved to typical. Any line it does not know is an error."""
    lines, libraries, temps, supplies = [], [], 0, 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        keyword = words[0].lower() if words else ""

        # keep comments, options and includes
        if not words or keyword.startswith("*") or keyword in (".option", ".options", ".include", ".inc"):
            lines.append(line)

        # swap each corner section for its typical one
        elif keyword == ".lib":
            if len(words) != 3:
                raise BenchError(f"header line {number}: expected .lib FILE SECTION, got {line!r}")
            path, section = words[1].strip("\"'"), words[2]
            family = LIBRARIES.get(pathlib.PurePath(path).name)
            match = re.fullmatch(r"([a-z]+)_([a-z]+)(_mismatch)?", section)
            if family is None or not match or match[1] != family:
                raise BenchError(f"header line {number}: unknown library section {line!r}")
            typical, corners = SECTIONS[family]
            if match[2] not in corners:
                raise BenchError(f"header line {number}: section {section} is no {family} corner")
            libraries.append(pathlib.PurePath(path).name)
            lines.append(f".lib {words[1]} {family}_{typical}{match[3] or ''}")

        # set the temperature
        elif keyword == ".temp":
            if len(words) != 2:
                raise BenchError(f"header line {number}: expected one temperature, got {line!r}")
            temps += 1
            lines.append(f".temp {TYPICAL_TEMP}")

        # set the supply, keep other parameters
        elif keyword == ".param":
            assignment = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line, re.IGNORECASE)
            if not assignment:
                raise BenchError(f"header line {number}: expected one .param NAME=VALUE, got {line!r}")
            if assignment[1].lower() == "vdd":
                supplies += 1
                lines.append(f".param vdd={TYPICAL_VDD}")
            else:
                lines.append(line)

        else:
            raise BenchError(f"header line {number}: cannot read {line!r}")

    # require each library once, one .temp and one vdd
    if sorted(libraries) != sorted(LIBRARIES):
        raise BenchError(f"header loads the corner libraries {libraries}, expected each of {sorted(LIBRARIES)} once")
    if temps != 1 or supplies != 1:
        raise BenchError(f"header sets .temp {temps} times and vdd {supplies} times, expected once each")
    return "\n".join(lines) + "\n"


def models_only(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def write_deck(folder, name, range_name, amplitude, header, netlist):
    deck = folder / f"{name}.sp"
    text = string.Template(TEMPLATE.read_text()).substitute(
        range=range_name,
        amplitude=amplitude,
        models=name.split("_")[0],
        header=header,
        netlist=netlist,
        fixture=FIXTURE,
        range_input=RANGES[range_name],
        wave=f"{name}.txt",
    )
    deck.write_text(text)
    return deck


def level(folder, name, supply):
    data = read_columns(folder / f"{name}.txt", 4)
    if abs(data[-1, 3] - supply) > SUPPLY_TOLERANCE:
        raise BenchError(f"{name}: VDD ends at {data[-1, 3]:.4f} V, expected {supply} V")
    return cycle_average(data[:, 0], data[:, 1], 1.0 / CARRIER, CYCLES)


def simulate(folder, models, header, netlist, temperature, supply, runs=SPREAD_RUNS):
    """Run the given runs side by side on one header. Returns {run: level in volts}."""
    started = time.monotonic()
    names = {key: f"{models}_{key}" for key, _, _ in runs}
    decks = [write_deck(folder, names[key], range_name, amplitude, header, netlist).name
             for key, range_name, amplitude in runs]
    run_side_by_side(folder, decks, temperature)
    levels = {key: level(folder, name, supply) for key, name in names.items()}
    print(f"{models} runs took {time.monotonic() - started:.0f} s", flush=True)
    return levels


def main():
    parser = argparse.ArgumentParser(description="corner spread of the detector level")
    parser.add_argument("--full-scale", action="store_true", help="also run 400 mV in the high range at the corner")
    options = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])

    # Copy the levels above the leaf cells first, because netlist/ can change
    # between the corner and the typical run.
    for name in LEVELS_ABOVE:
        (folder / name).write_text((ROOT / "netlist" / name).read_text())

    # write the typical header before any run
    corner_text = header.read_text()
    typical_text = typical_header(corner_text)
    typical = folder / "typical_header.spice"
    typical.write_text(f"* typical models for the {corner} corner\n" + typical_text)
    same = models_only(corner_text) == models_only(typical_text)

    # simulate the corner
    runs = SPREAD_RUNS + ((FULL_SCALE_RUN,) if options.full_scale else ())
    print(f"simulating the {corner} corner, {', '.join(key for key, _, _ in runs)}", flush=True)
    measured = simulate(folder, "corner", header, netlist, corner_temp, corner_vdd, runs)

    # simulate typical, unless the corner already is
    if same:
        print(f"note: the {corner} header is already typical, so the typical rerun is skipped and both spreads are 0")
        reference = dict(measured)
    else:
        print("simulating typical models at 27 C and 1.2 V, both ranges", flush=True)
        reference = simulate(folder, "typical", typical, netlist, TYPICAL_TEMP, TYPICAL_VDD)

    # print levels and spreads
    for range_name in RANGES:
        spread = 0.0 if same else abs(db_deviation(measured[range_name], reference[range_name]))
        print(f"{range_name}_corner_v = {measured[range_name]:.6g}")
        print(f"{range_name}_typical_v = {reference[range_name]:.6g}")
        print(f"{range_name}_db = {spread:.4f}")

    # full scale at the top of each range
    print(f"low_fullscale_db = {abs(db_deviation(measured['low'], FULL_SCALE)):.4f}")
    if options.full_scale:
        print(f"high_full_corner_v = {measured['high_full']:.6g}")
        print(f"high_fullscale_db = {abs(db_deviation(measured['high_full'], FULL_SCALE)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as error:
        sys.exit(f"spread: {error}")
