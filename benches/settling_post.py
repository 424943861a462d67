#!/usr/bin/env python3
"""Settling figures from the settling deck."""

import os
import pathlib

from coord_measure import cycle_average, read_columns, settling_time

CARRIER = 2.4e9
CYCLES = 20
STEP_UP = 220e-9
STEP_DOWN = 440e-9
CASES = ("low-full", "low-bottom", "high-full", "high-bottom")

run = pathlib.Path(os.environ["SIGNOFF_DIR"])
period = 1.0 / CARRIER
worst = 0.0

# settle each step against the level held before the next one
for case in CASES:
    data = read_columns(run / f"{case}.txt", 2)
    time, level = data[:, 0], data[:, 1]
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

print(f"time_ns = {worst * 1e9:.2f}")
