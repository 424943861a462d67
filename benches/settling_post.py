#!/usr/bin/env python3
"""Settling figures from the settling deck."""

import os
import pathlib
import sys

import numpy as np

from coord_measure import cycle_average, read_columns, settling_time

CARRIER = 2.4e9
CYCLES = 20
STEP_UP = 220e-9
STEP_DOWN = 370e-9
run = pathlib.Path(os.environ["SIGNOFF_DIR"])
cases = sys.argv[1:]
if not cases:
    sys.exit("settling_post: no step cases given")
period = 1.0 / CARRIER
worst = 0.0
y_low, y_high = [], []
y_dc_low, y_dc_high = [], []


def running_mean(time, value):
    """One-carrier-cycle running mean of value on a uniform grid."""
    step = period / 40
    grid = np.arange(time[0], time[-1], step)
    uniform = np.interp(grid, time, value)
    return np.convolve(uniform, np.ones(40) / 40, mode="valid")


# settle each step against the level held before the next one
for case in cases:
    data = read_columns(run / f"{case}.txt", 4)
    time, level, y = data[:, 0], data[:, 1], data[:, 3]
    up = time <= STEP_DOWN
    down = time >= STEP_UP
    final_up = cycle_average(time[up], level[up], period, CYCLES)
    final_down = cycle_average(time[down], level[down], period, CYCLES)
    rise = settling_time(time[up], level[up], STEP_UP, final_up)
    fall = settling_time(time[down], level[down], STEP_DOWN, final_down)
    name = case.replace("-", "_")
    print(f"{name}_up_ns = {rise * 1e9:.2f}")
    print(f"{name}_down_ns = {fall * 1e9:.2f}")
    worst = max(worst, rise, fall)

    # track Y from the level held before the first step
    steps = time >= STEP_UP - CYCLES * period
    y_low.append(y[steps].min())
    y_high.append(y[steps].max())
    y_dc = running_mean(time[steps], y[steps])
    y_dc_low.append(y_dc.min())
    y_dc_high.append(y_dc.max())
    print(f"{name}_y_dc_min_mv = {y_dc_low[-1] * 1e3:.1f}")
    print(f"{name}_y_dc_max_mv = {y_dc_high[-1] * 1e3:.1f}")

print(f"time_ns = {worst * 1e9:.2f}")
print(f"y_min_mv = {min(y_low) * 1e3:.1f}")
print(f"y_max_mv = {max(y_high) * 1e3:.1f}")
print(f"y_dc_min_mv = {min(y_dc_low) * 1e3:.1f}")
print(f"y_dc_max_mv = {max(y_dc_high) * 1e3:.1f}")
