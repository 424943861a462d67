#!/usr/bin/env python3
"""Transfer curve of the detector at typical."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from coord_measure import conformance, cycle_average, read_columns

CARRIER = 2.4e9
# run folders of `signoff sim`, or of a whole `signoff run` when given
SIM_LAYOUT = "build/signoff/coord.sim.{bench}/spec/{bench}/tt"
RUN_LAYOUT = "build/signoff/coord/spec/{bench}/tt"
RANGES = ("conformance_low", "conformance_high")


def levels(bench, layout):
    folder = pathlib.Path(layout.format(bench=bench))
    points = []
    for path in sorted(folder.glob("f2.4g-*.txt")):
        amplitude = float(re.fullmatch(r"f2\.4g-([\d.]+)\.txt", path.name).group(1))
        # the conformance decks write the level first, after the time scale
        with open(path) as handle:
            columns = len(handle.readline().split())
        data = read_columns(path, columns)
        points.append((amplitude, cycle_average(data[:, 0], data[:, 1], 1 / CARRIER)))
    if len(points) != 5:
        sys.exit(f"{folder}: expected five 2.4 GHz runs, found {len(points)}")
    return np.array(sorted(points)).T


def main():
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "doc/transfer.png")
    layout = RUN_LAYOUT if "--run" in sys.argv[2:] else SIM_LAYOUT
    source = "signoff run" if layout == RUN_LAYOUT else "make typical"
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)

    # print and plot each range
    for bench in RANGES:
        amplitude, level = levels(bench, layout)
        result = conformance(amplitude, level)
        print(f"{bench} at tt, 2.4 GHz")
        for a, v, e in zip(amplitude, level, result["errors_db"]):
            print(f"  {a * 1e3:7.1f} mV  {v * 1e3:7.1f} mV  {e:+.2f} dB")
        print(f"  conformance {result['error_db']:.2f} dB")
        label = bench.replace("conformance_", "") + " range"
        axis.plot(amplitude * 1e3, level * 1e3, "o-", label=label)
        line = result["slope"] * amplitude + result["intercept"]
        axis.plot(amplitude * 1e3, line * 1e3, ":", color="grey")

    axis.set_xlabel("RFIN amplitude (mV peak)")
    axis.set_ylabel("V(DCOUT) - V(AGND) (mV)")
    axis.set_title(f"Coord at tt, 2.4 GHz, extracted core ({source})", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
