#!/usr/bin/env python3
"""Amplitude and temperature sweeps of the Coord model."""

import argparse
import concurrent.futures
import csv
import json
import os
import pathlib
import re
import shutil
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.model import BAND, CARRIER, RANGES, SOURCE, compile_model, level, model_deck, tag
from benches.simulate import BenchError, run
from coord_measure import conformance, db_deviation
from coord_measure.checks import finite_array, finite_scalar, same_length

ROOT = pathlib.Path(__file__).resolve().parent.parent
FITS = ROOT / "build" / "model" / "fits"
CORNER_TABLE = ROOT / "sweeps" / "coord_model.toml"
WORK = ROOT / "build" / "model"
DOC = ROOT / "doc"

# specification corners and the fit at each one's own temperature
SPECIFICATION = {"tt": "tt_27", "slow": "slow_m40", "fast": "fast_85"}
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}

SWEEP = tuple(5e-3 * 10 ** (step / 20) for step in range(41))
TEMPERATURES = tuple(range(-40, 90, 5))
LIMIT_DB = 1.0

# parameters the model bench leaves at the model's defaults
DEFAULTED = {"ragnd", "fcarrier", "tcouple", "tenvelope"}
# parameters that may take either sign
SIGNED = {"efficiency_c0", "efficiency_c1", "efficiency_c2", "agnd_offset"}

EMPTY_NOTE = "conformance_db_empty_where_level_at_or_below_intercept"


def quadratic_through(temperatures, values, temperature):
    """Value at temperature of the quadratic through three (temperature, value) points."""
    temperatures = finite_array(temperatures, "temperatures")
    values = finite_array(values, "values")
    same_length(temperatures, values, "temperatures", "values")
    if temperatures.size != 3:
        raise ValueError(f"need three temperatures, got {temperatures.size}")
    if np.unique(temperatures).size != 3:
        raise ValueError(f"temperatures repeat: {temperatures.tolist()}")
    temperature = finite_scalar(temperature, "temperature")
    if not temperatures.min() <= temperature <= temperatures.max():
        raise ValueError(
            f"{temperature:g} C lies outside the fitted {temperatures.min():g} to {temperatures.max():g} C")

    # Lagrange weights, exactly 1 and 0 at the fitted temperatures
    total = 0.0
    for i in range(3):
        weight = 1.0
        for j in range(3):
            if j != i:
                weight *= (temperature - temperatures[j]) / (temperatures[i] - temperatures[j])
        total += weight * values[i]
    return float(total)


def interpolated_parameters(fits, temperature):
    """Every parameter at temperature from fits {temperature: parameters}, checked for sign."""
    if len(fits) != 3:
        raise ValueError(f"need fits at three temperatures, got {sorted(fits)}")
    temperatures = sorted(fits)
    names = set(fits[temperatures[0]])
    for other in temperatures[1:]:
        if set(fits[other]) != names:
            difference = sorted(names.symmetric_difference(fits[other]))
            raise ValueError(f"fits at {temperatures[0]} and {other} C differ in {', '.join(difference)}")

    result = {}
    for name in sorted(names):
        value = quadratic_through(temperatures, [fits[t][name] for t in temperatures], temperature)
        if name not in SIGNED and value <= 0:
            raise ValueError(f"{name} comes to {value:.6g} at {temperature:g} C, and it must stay positive")
        result[name] = value
    return result


def conformance_from_line(amplitudes, levels, slope, intercept):
    """Input-referred error 20 log10((V - b) / (k A)) of each level, NaN where V <= b."""
    amplitudes = finite_array(amplitudes, "amplitudes")
    levels = finite_array(levels, "levels")
    same_length(amplitudes, levels, "amplitudes", "levels")
    slope = finite_scalar(slope, "slope")
    intercept = finite_scalar(intercept, "intercept")
    if slope <= 0:
        raise ValueError(f"slope {slope:.6g} is not positive")
    if np.any(amplitudes <= 0):
        raise ValueError(f"amplitudes must be positive: {amplitudes.tolist()}")

    errors = np.full(levels.shape, np.nan)
    above = levels - intercept
    rising = above > 0
    errors[rising] = 20 * np.log10(above[rising] / (slope * amplitudes[rising]))
    return errors


def corner_table():
    return {row["name"]: row for row in tomllib.loads(CORNER_TABLE.read_text())["corner"]}


def load_parameters(folder, corner):
    """Fitted parameters of one corner, refused when any is missing or unknown."""
    path = folder / "spec" / "model" / corner / "parameters.json"
    if not path.is_file():
        raise BenchError(f"no parameters for {corner}: {path} is missing")
    parameters = json.loads(path.read_text())
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", SOURCE.read_text()))
    missing = sorted(declared - DEFAULTED - set(parameters))
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    unknown = sorted(set(parameters) - declared)
    if unknown:
        raise BenchError(f"{path}: {', '.join(unknown)} not parameters of {SOURCE.name}")
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise BenchError(f"{path}: {name} is {value!r}")
    return parameters


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def shown(path):
    return path.relative_to(ROOT)


def run_level(folder, frequency):
    run(folder, folder / "run.sp")
    return level(folder, frequency, 4)


def run_all(decks):
    """Run every deck {key: (folder, frequency)} and return its level; the first failure stops the sweep."""
    workers = max(1, int(os.environ.get("COORD_WORKERS", os.cpu_count() or 1)))
    print(f"running {len(decks)} model runs on {workers} workers", flush=True)
    report = max(1, len(decks) // 10)
    levels = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(run_level, folder, frequency): key for key, (folder, frequency) in decks.items()}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            key = futures[future]
            try:
                levels[key] = future.result()
            except (BenchError, OSError, ValueError) as error:
                pool.shutdown(wait=True, cancel_futures=True)
                raise BenchError(f"{shown(decks[key][0])}: {error}") from error
            if done % report == 0 or done == len(futures):
                print(f"  {done}/{len(futures)} runs", flush=True)
    return levels


def in_span(range_name, amplitude):
    tests = RANGES[range_name]
    return tests[0] <= amplitude <= tests[-1]


def label(amplitude):
    return f"{amplitude * 1e3:.1f} mV"


def temperature_tag(temperature):
    return f"m{-temperature}" if temperature < 0 else f"{temperature}"


def panels():
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), dpi=100, sharey=True)
    for axis, range_name in zip(axes, RANGES):
        axis.set_title(f"{range_name} range", fontsize=9)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    return figure, dict(zip(RANGES, axes))


def amplitude_axes(axes, limit=False):
    for range_name, axis in axes.items():
        tests = RANGES[range_name]
        axis.set_xscale("log")
        axis.axvspan(tests[0] * 1e3, tests[-1] * 1e3, color="grey", alpha=0.15, lw=0)
        if limit:
            for bound in (-LIMIT_DB, LIMIT_DB):
                axis.axhline(bound, color="black", ls="--", lw=0.8)
        axis.set_xlabel("RFIN amplitude (mV peak)", fontsize=8)


def save(figure, path, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def amplitude_sweep(fits_folder):
    table = corner_table()
    fits = {corner: load_parameters(fits_folder, fit) for corner, fit in SPECIFICATION.items()}
    folder = fresh(WORK / "sweep_amplitude")
    print("compiling the model", flush=True)
    osdi = compile_model(folder)

    # decks at each corner, range, frequency and amplitude
    # The test amplitudes run at every frequency as well, so the band edges are compared at the mid amplitude itself.
    decks = {}
    for corner, fit in SPECIFICATION.items():
        parameters = fits[corner]
        vdd = table[fit]["vdd"]
        for range_name, tests in RANGES.items():
            points = [("sweep", index, amplitude) for index, amplitude in enumerate(SWEEP)]
            points += [("test", index, amplitude) for index, amplitude in enumerate(tests)]
            for frequency in BAND:
                for point, index, amplitude in points:
                    name = f"{corner}-{range_name}-{tag(frequency)}-{point}{index:02d}"
                    deck = model_deck(folder / name, parameters, osdi, vdd, range_name, amplitude, frequency)
                    decks[(corner, range_name, frequency, point, amplitude)] = (deck, frequency)
    levels = run_all(decks)

    # line of each corner and range at the test amplitudes, 2.4 GHz
    lines = {}
    for corner in SPECIFICATION:
        for range_name, tests in RANGES.items():
            measured = [levels[(corner, range_name, CARRIER, "test", amplitude)] for amplitude in tests]
            try:
                lines[(corner, range_name)] = conformance(tests, measured)
            except ValueError as error:
                raise BenchError(f"{corner} {range_name} range: {error}") from error

    # conformance at every point
    rows = []
    for (corner, range_name, frequency, point), group in grouped(levels).items():
        amplitudes = sorted(group)
        values = [group[amplitude] for amplitude in amplitudes]
        line = lines[(corner, range_name)]
        errors = conformance_from_line(amplitudes, values, line["slope"], line["intercept"])
        for amplitude, value, error in zip(amplitudes, values, errors):
            rows.append({
                "corner": corner, "range": range_name, "frequency_ghz": frequency / 1e9, "point": point,
                "amplitude_mv": amplitude * 1e3, "in_test_span": "yes" if in_span(range_name, amplitude) else "no",
                "level_v": value, EMPTY_NOTE: error,
            })
    order = {name: index for index, name in enumerate(SPECIFICATION)}
    rows.sort(key=lambda row: (order[row["corner"]], row["range"] != "low", row["frequency_ghz"], row["amplitude_mv"]))

    # write the table
    output = ROOT / "build" / "sweep_amplitude.csv"
    with open(output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({
                **row,
                "frequency_ghz": f"{row['frequency_ghz']:.1f}",
                "amplitude_mv": f"{row['amplitude_mv']:.4f}",
                "level_v": f"{row['level_v']:.6e}",
                EMPTY_NOTE: "" if np.isnan(row[EMPTY_NOTE]) else f"{row[EMPTY_NOTE]:.4f}",
            })

    # print the worst figures
    print("results")
    for corner in SPECIFICATION:
        for range_name, tests in RANGES.items():
            inside = [row for row in rows if row["corner"] == corner and row["range"] == range_name
                      and row["frequency_ghz"] == CARRIER / 1e9 and row["in_test_span"] == "yes"]
            below = [row for row in inside if np.isnan(row[EMPTY_NOTE])]
            if below:
                amplitudes = ", ".join(f"{row['amplitude_mv']:.1f}" for row in below)
                print(f"  {corner} {range_name}: level at or below the intercept at {amplitudes} mV")
            above = [row for row in inside if row not in below]
            if above:
                worst = max(above, key=lambda row: abs(row[EMPTY_NOTE]))
                print(f"  {corner} {range_name}: worst conformance in {label(tests[0])} to {label(tests[-1])} "
                      f"{worst[EMPTY_NOTE]:+.3f} dB at {worst['amplitude_mv']:.1f} mV")
    for corner in SPECIFICATION:
        for range_name, tests in RANGES.items():
            middle = tests[len(tests) // 2]
            centre = levels[(corner, range_name, CARRIER, "test", middle)]
            edges = {frequency: db_deviation(levels[(corner, range_name, frequency, "test", middle)], centre)
                     for frequency in (BAND[0], BAND[2])}
            worst = max(edges, key=lambda frequency: abs(edges[frequency]))
            print(f"  {corner} {range_name}: at {label(middle)} 2.0 GHz {edges[BAND[0]]:+.3f} dB, "
                  f"2.8 GHz {edges[BAND[2]]:+.3f} dB from 2.4 GHz, worst {edges[worst]:+.3f} dB at {worst / 1e9:.1f} GHz")
    for corner in SPECIFICATION:
        tops = ", ".join(
            f"{range_name} {label(tests[-1])} {levels[(corner, range_name, CARRIER, 'test', tests[-1])] * 1e3:.1f} mV"
            for range_name, tests in RANGES.items())
        print(f"  {corner}: level at the top of each range, {tops}")

    # plot
    written = [output] + plot_amplitude(levels, lines)
    print("wrote " + ", ".join(str(shown(path)) for path in written))


def grouped(levels):
    groups = {}
    for (corner, range_name, frequency, point, amplitude), value in levels.items():
        groups.setdefault((corner, range_name, frequency, point), {})[amplitude] = value
    return groups


def plot_amplitude(levels, lines):
    sweep = np.array(SWEEP)

    def curve(corner, range_name, frequency):
        return np.array([levels[(corner, range_name, frequency, "sweep", amplitude)] for amplitude in SWEEP])

    # level against amplitude
    figure, axes = panels()
    for range_name, axis in axes.items():
        tests = np.array(RANGES[range_name])
        for corner, colour in COLOURS.items():
            axis.plot(sweep * 1e3, curve(corner, range_name, CARRIER) * 1e3, color=colour, lw=1.2, label=corner)
            measured = [levels[(corner, range_name, CARRIER, "test", amplitude)] for amplitude in tests]
            axis.plot(tests * 1e3, np.array(measured) * 1e3, "o", color=colour, ms=3)
    amplitude_axes(axes)
    axes["low"].set_ylabel("V(DCOUT) - V(AGND) (mV)", fontsize=8)
    axes["low"].legend(fontsize=8)
    transfer = DOC / "model_transfer.png"
    save(figure, transfer, "Coord model at 2.4 GHz, test amplitudes marked, test span shaded")

    # conformance against amplitude, scaled to the worst inside the test spans
    figure, axes = panels()
    worst = 0.0
    for range_name, axis in axes.items():
        inside = np.array([in_span(range_name, amplitude) for amplitude in SWEEP])
        for corner, colour in COLOURS.items():
            line = lines[(corner, range_name)]
            errors = conformance_from_line(sweep, curve(corner, range_name, CARRIER), line["slope"], line["intercept"])
            axis.plot(sweep * 1e3, errors, color=colour, lw=1.2, label=corner)
            worst = max(worst, np.nanmax(np.abs(errors[inside]), initial=0.0))
    bound = max(2.0, np.ceil(worst + 0.5))
    axes["low"].set_ylim(-bound, bound)
    amplitude_axes(axes, limit=True)
    axes["low"].set_ylabel("input-referred error (dB)", fontsize=8)
    axes["low"].legend(fontsize=8)
    errors_path = DOC / "model_conformance.png"
    save(figure, errors_path, "Coord model conformance at 2.4 GHz, line through the test amplitudes")

    # band edges against the carrier
    figure, axes = panels()
    for range_name, axis in axes.items():
        for corner, colour in COLOURS.items():
            centre = curve(corner, range_name, CARRIER)
            for frequency, style in ((BAND[0], "--"), (BAND[2], ":")):
                ratio = 20 * np.log10(curve(corner, range_name, frequency) / centre)
                axis.plot(sweep * 1e3, ratio, style, color=colour, lw=1.2,
                          label=f"{corner} {frequency / 1e9:.1f} GHz")
    amplitude_axes(axes, limit=True)
    axes["low"].set_ylabel("level over level at 2.4 GHz (dB)", fontsize=8)
    axes["low"].legend(fontsize=7, ncol=2)
    frequency_path = DOC / "model_frequency.png"
    save(figure, frequency_path, "Coord model at 2.0 and 2.8 GHz against 2.4 GHz")
    return [transfer, errors_path, frequency_path]


def temperature_sweep(fits_folder):
    table = corner_table()

    # parameters at each corner and temperature
    interpolated = {}
    supplies = {}
    fitted = {}
    for corner in SPECIFICATION:
        names = sorted((name for name in table if name.startswith(f"{corner}_")), key=lambda name: table[name]["temp"])
        fits = {table[name]["temp"]: load_parameters(fits_folder, name) for name in names}
        voltages = {table[name]["vdd"] for name in names}
        if len(fits) != 3 or len(voltages) != 1:
            raise BenchError(f"{corner}: need fits at three temperatures and one supply, got {', '.join(names)}")
        fitted[corner] = sorted(fits)
        supplies[corner] = voltages.pop()
        print(f"{corner}: fits {', '.join(names)} at {supplies[corner]} V", flush=True)
        for temperature in TEMPERATURES:
            try:
                interpolated[(corner, temperature)] = interpolated_parameters(fits, temperature)
            except ValueError as error:
                raise BenchError(f"{corner}: {error}") from error

    folder = fresh(WORK / "sweep_temperature")
    print("compiling the model", flush=True)
    osdi = compile_model(folder)

    # decks at each corner, temperature, range and test amplitude
    decks = {}
    for (corner, temperature), parameters in interpolated.items():
        for range_name, tests in RANGES.items():
            for index, amplitude in enumerate(tests):
                name = f"{corner}-{temperature_tag(temperature)}-{range_name}-test{index}"
                deck = model_deck(folder / name, parameters, osdi, supplies[corner], range_name, amplitude, CARRIER)
                decks[(corner, temperature, range_name, amplitude)] = (deck, CARRIER)
    levels = run_all(decks)

    # conformance at each temperature from its own line
    rows = []
    for corner in SPECIFICATION:
        for temperature in TEMPERATURES:
            for range_name, tests in RANGES.items():
                measured = [levels[(corner, temperature, range_name, amplitude)] for amplitude in tests]
                try:
                    errors = conformance(tests, measured)["errors_db"]
                except ValueError as error:
                    raise BenchError(f"{corner} at {temperature} C, {range_name} range: {error}") from error
                for amplitude, value, error in zip(tests, measured, errors):
                    rows.append({"corner": corner, "temperature_c": temperature, "range": range_name,
                                 "amplitude_mv": amplitude * 1e3, "level_v": value, "conformance_db": error})

    # write the table
    output = ROOT / "build" / "sweep_temperature.csv"
    with open(output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "amplitude_mv": f"{row['amplitude_mv']:.1f}", "level_v": f"{row['level_v']:.6e}",
                             "conformance_db": f"{row['conformance_db']:.4f}"})

    # print the worst figures
    print("results")
    for corner in SPECIFICATION:
        own = [row for row in rows if row["corner"] == corner]
        worst = max(own, key=lambda row: abs(row["conformance_db"]))
        print(f"  {corner}: worst conformance over -40 to 85 C {worst['conformance_db']:+.3f} dB, "
              f"{worst['range']} range at {worst['amplitude_mv']:.1f} mV, {worst['temperature_c']} C")
    for corner in SPECIFICATION:
        spreads = []
        for range_name, tests in RANGES.items():
            tops = [levels[(corner, temperature, range_name, tests[-1])] for temperature in TEMPERATURES]
            spreads.append(f"{range_name} {label(tests[-1])} {db_deviation(max(tops), min(tops)):.3f} dB "
                           f"({min(tops) * 1e3:.1f} to {max(tops) * 1e3:.1f} mV)")
        print(f"  {corner}: spread of the top-of-range level over temperature, {', '.join(spreads)}")

    # plot
    picture = plot_temperature(levels, sorted({temperature for each in fitted.values() for temperature in each}))
    print(f"wrote {shown(output)}, {shown(picture)}")


def plot_temperature(levels, fitted):
    figure, axes = panels()
    for range_name, axis in axes.items():
        for temperature in fitted:
            axis.axvline(temperature, color="grey", ls=":", lw=0.8)
        for corner, colour in COLOURS.items():
            for amplitude in RANGES[range_name]:
                curve = [levels[(corner, temperature, range_name, amplitude)] * 1e3 for temperature in TEMPERATURES]
                axis.plot(TEMPERATURES, curve, color=colour, lw=1.1,
                          label=corner if amplitude == RANGES[range_name][0] else None)
        axis.set_xlim(TEMPERATURES[0] - 5, TEMPERATURES[-1] + 35)
        axis.set_xlabel("temperature (C)", fontsize=8)

    # leave room above the lines for the legend
    bottom, top = axes["low"].get_ylim()
    top += 0.12 * (top - bottom)
    axes["low"].set_ylim(bottom, top)

    # name the amplitudes at the hot end of the tt lines, pushed apart where they crowd
    gap = 0.035 * (top - bottom)
    for range_name, axis in axes.items():
        placed = bottom
        for amplitude in RANGES[range_name]:
            at_hot = levels[("tt", TEMPERATURES[-1], range_name, amplitude)] * 1e3
            placed = max(at_hot, placed + gap)
            axis.annotate(label(amplitude), (TEMPERATURES[-1], at_hot), xytext=(TEMPERATURES[-1] + 4, placed),
                          fontsize=6, va="center", color="tab:green")
    axes["low"].set_ylabel("V(DCOUT) - V(AGND) (mV)", fontsize=8)
    axes["low"].legend(fontsize=7, ncol=3, loc="upper left")
    picture = DOC / "model_temperature.png"
    save(figure, picture, "Coord model at the test amplitudes, 2.4 GHz, fitted temperatures dotted")
    return picture


def main():
    parser = argparse.ArgumentParser(prog="python3 -m scripts.model_sweep")
    parser.add_argument("sweep", choices=("amplitude", "temperature"))
    parser.add_argument("--parameters-dir", type=pathlib.Path, default=FITS,
                        help="output folder of the model fits, holding spec/model/CORNER/parameters.json")
    arguments = parser.parse_args()

    fits_folder = arguments.parameters_dir.resolve()
    if arguments.sweep == "amplitude":
        amplitude_sweep(fits_folder)
    else:
        temperature_sweep(fits_folder)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model_sweep: {error}")
