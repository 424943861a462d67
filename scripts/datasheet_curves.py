#!/usr/bin/env python3
"""Datasheet curves of the extracted core."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from coord_measure import cycle_average, read_columns

CARRIER = 2.4e9
CORNERS = ("tt", "slow", "fast")
RANGES = ("low", "high")
CONFORMANCE_COLUMNS = 34
SETTLING_COLUMNS = 4


def supply_points(run, range_name, corner):
    """Amplitudes and VDD currents of one conformance bench's 2.4 GHz runs."""
    folder = run / "spec" / f"conformance_{range_name}" / corner
    points = []
    for path in sorted(folder.glob("f2.4g-*.txt")):
        amplitude = float(re.fullmatch(r"f2\.4g-([\d.]+)\.txt", path.name).group(1))
        data = read_columns(path, CONFORMANCE_COLUMNS)
        points.append((amplitude, -cycle_average(data[:, 0], data[:, 3], 1 / CARRIER)))
    if len(points) != 5:
        sys.exit(f"{folder}: expected five 2.4 GHz runs, found {len(points)}")
    return np.array(sorted(points)).T


def settling_wave(run, corner, case):
    path = run / "spec" / "settling" / corner / f"{case}.txt"
    data = read_columns(path, SETTLING_COLUMNS)
    return data[:, 0], data[:, 1]


def running_mean(time, value, period):
    """One-cycle running mean on a uniform grid, to show the level without carrier ripple."""
    grid = np.arange(time[0], time[-1], period / 40)
    uniform = np.interp(grid, time, value)
    return grid[39:], np.convolve(uniform, np.ones(40) / 40, mode="valid")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m scripts.datasheet_curves RUN_FOLDER")
    run = pathlib.Path(sys.argv[1])
    if not (run / "spec").is_dir():
        sys.exit(f"{run} holds no sign-off run")

    # plot supply current against amplitude
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        for range_name, marker in zip(RANGES, ("o-", "s--")):
            amplitude, supply = supply_points(run, range_name, corner)
            print(f"supply {corner} {range_name}: " + ", ".join(
                f"{a * 1e3:.1f} mV {i * 1e6:.1f} uA" for a, i in zip(amplitude, supply)))
            axis.plot(amplitude * 1e3, supply * 1e6, marker, label=f"{corner}, {range_name} range")
    axis.set_xscale("log")
    axis.set_xlabel("RFIN amplitude (mV peak)")
    axis.set_ylabel("VDD current (uA)")
    axis.set_title(f"Supply current at 2.4 GHz, extracted core ({run})", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig("doc/supply_current.png")
    plt.close(figure)

    # plot the 6 dB steps at the top of each range
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        for range_name, style in zip(RANGES, ("-", "--")):
            time, level = settling_wave(run, corner, f"{range_name}-full")
            time, level = running_mean(time, level, 1 / CARRIER)
            axis.plot(time * 1e9, level * 1e3, style, label=f"{corner}, {range_name} range")
    for edge in (220, 370):
        axis.axvline(edge, color="grey", linewidth=0.8)
    axis.set_xlabel("time (ns), 6 dB steps up at 220 ns and down at 370 ns")
    axis.set_ylabel("V(DCOUT) - V(AGND), one-cycle mean (mV)")
    axis.set_title(f"Settling between half and full scale, extracted core ({run})", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig("doc/settling_step.png")
    plt.close(figure)
    print("wrote doc/supply_current.png and doc/settling_step.png")


if __name__ == "__main__":
    main()
