#!/usr/bin/env python3
"""Conformance figures from the conformance decks."""

import os
import pathlib
import re
import sys

import numpy as np

from coord_measure import (
    conformance,
    cycle_average,
    db_deviation,
    read_columns,
    saturation_margin,
    worst_db_deviation,
)

FULL_SCALE = 0.4
CARRIER = 2.4e9
CYCLES = 20
COLUMNS = 34
STACK = ("m1n", "m2n", "m2p", "m1p")
STACK_VOLTAGE = {"m1n": "vds_m1n", "m2n": "vds_m2n", "m2p": "vsd_m2p", "m1p": "vsd_m1p"}

run = pathlib.Path(os.environ["SIGNOFF_DIR"])


def window(time, period):
    return time >= time[-1] - CYCLES * period


def load(path, frequency):
    data = read_columns(path, COLUMNS)
    time = data[:, 0]
    period = 1.0 / frequency
    columns = {
        "level": data[:, 1],
        "supply": -data[:, 3],
        "x": data[:, 5],
        "vds_m1n": data[:, 7],
        "vds_m2n": data[:, 9],
        "vsd_m2p": data[:, 11],
        "vsd_m1p": data[:, 13],
        "agnd_error": data[:, 15],
        "vsd_output": data[:, 17],
        "y": data[:, 19],
        "current_x": data[:, 21],
        "m1n": data[:, 23],
        "m1p": data[:, 25],
        "vdss_m1n": data[:, 27],
        "vdss_m2n": data[:, 29],
        "vdss_m2p": data[:, 31],
        "vdss_m1p": data[:, 33],
    }
    return time, period, columns


def frequency_of(text):
    return float(text.rstrip("g")) * 1e9


# collect the carrier runs
runs = {}
for path in sorted(run.glob("f*-*.txt")):
    match = re.fullmatch(r"f([\d.]+g)-([\d.]+)\.txt", path.name)
    if not match:
        sys.exit(f"unexpected file {path.name}")
    runs[(frequency_of(match.group(1)), float(match.group(2)))] = path
if not runs:
    sys.exit("no carrier runs found")

# levels at 2.4 GHz
amplitudes = sorted(a for f, a in runs if f == CARRIER)
if len(amplitudes) != 5:
    sys.exit(f"expected five amplitudes at 2.4 GHz, found {len(amplitudes)}")
levels = []
for amplitude in amplitudes:
    time, period, columns = load(runs[(CARRIER, amplitude)], CARRIER)
    levels.append(cycle_average(time, columns["level"], period, CYCLES))
    print(f"level_{amplitude * 1e3:.1f}mv = {levels[-1]:.6g}")
    current = np.abs(columns["current_x"][window(time, period)]).max()
    print(f"current_x_{amplitude * 1e3:.1f}mv_ua = {current * 1e6:.2f}")
result = conformance(np.array(amplitudes), np.array(levels))
print(f"error_db = {result['error_db']:.4f}")
print(f"slope = {result['slope']:.6g}")
print(f"intercept_mv = {result['intercept'] * 1e3:.4f}")

# flatness at the mid amplitude, where band-edge runs exist
edges = sorted((f, a) for f, a in runs if f != CARRIER)
if edges:
    middle = {a for f, a in edges}
    if len(middle) != 1 or middle.pop() not in amplitudes:
        sys.exit("band-edge runs must share one test amplitude")
    reference = levels[amplitudes.index(edges[0][1])]
    edge_levels = []
    for frequency, amplitude in edges:
        time, period, columns = load(runs[(frequency, amplitude)], frequency)
        edge_levels.append(cycle_average(time, columns["level"], period, CYCLES))
        print(f"level_{frequency / 1e9:.1f}ghz = {edge_levels[-1]:.6g}")
    print(f"flatness_db = {worst_db_deviation(edge_levels, reference):.4f}")

# full scale, supply and headroom at the top amplitude
top = amplitudes[-1]
time, period, columns = load(runs[(CARRIER, top)], CARRIER)
last = window(time, period)
print(f"fullscale_db = {abs(db_deviation(levels[-1], FULL_SCALE)):.4f}")
print(f"supply_ua = {cycle_average(time, columns['supply'], period, CYCLES) * 1e6:.3f}")
print(f"x_dc_mv = {cycle_average(time, columns['x'], period, CYCLES) * 1e3:.2f}")
print(f"y_dc_mv = {cycle_average(time, columns['y'], period, CYCLES) * 1e3:.2f}")
print(f"y_swing_mv = {np.ptp(columns['y'][last]) * 1e3:.1f}")
print(f"x_swing_mv = {np.ptp(columns['x'][last]) * 1e3:.1f}")
print(f"current_x_peak_ua = {np.abs(columns['current_x'][last]).max() * 1e6:.1f}")
for name in ("m1n", "m1p"):
    branch = cycle_average(time, columns[name], period, CYCLES)
    signal = np.abs(columns[name][last] - branch).max()
    print(f"{name}_branch_ua = {branch * 1e6:.1f}")
    print(f"{name}_signal_ratio = {signal / branch:.3f}")
for name in ("vds_m1n", "vds_m2n", "vsd_m2p", "vsd_m1p", "vsd_output"):
    print(f"{name}_min_mv = {columns[name][last].min() * 1e3:.1f}")

# stack margins above the model's saturation voltage over the top cycles
margins = {}
for name in STACK:
    margin, saturation = saturation_margin(columns[STACK_VOLTAGE[name]][last], columns[f"vdss_{name}"][last])
    margins[name] = margin
    print(f"{name}_sat_margin_mv = {margin * 1e3:.1f}")
    print(f"{name}_vdss_mv = {saturation * 1e3:.1f}")
print(f"stack_sat_margin_mv = {min(margins.values()) * 1e3:.1f}")

# ground error at zero and full-scale input
zero = read_columns(run / "zero.txt", 4)
errors = [zero[-1, 1], cycle_average(time, columns["agnd_error"], period, CYCLES)]
print(f"agnd_error_mv = {max(abs(e) for e in errors) * 1e3:.2f}")
print(f"zero_level_mv = {zero[-1, 3] * 1e3:.3f}")
