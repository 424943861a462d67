"""Phase margin of a loop-gain bench, worst over its cases."""

import os
import sys

import numpy as np

from coord_measure import phase_margin


def report(run_dir, cases):
    """Print each case's margin, DC gain and crossover, then the worst margin."""
    margins = {}

    # read each case and take its margin
    for case in cases:
        data = np.loadtxt(os.path.join(run_dir, f"loop_{case}.dat"))
        freq = data[:, 0]
        loop_gain = data[:, 1] + 1j * data[:, 2]
        print(f"read loop_{case}.dat: {len(freq)} points, dc gain {abs(loop_gain[0]):.4g}", file=sys.stderr)
        margins[case] = phase_margin(freq, loop_gain)
        crossing = freq[np.flatnonzero(np.abs(loop_gain) < 1)[0]]
        print(f"phase_margin_{case}_deg = {margins[case]:.4g}")
        print(f"dc_gain_{case} = {abs(loop_gain[0]):.4g}")
        print(f"crossover_{case}_mhz = {crossing / 1e6:.4g}")

    # worst case judges the row
    print(f"phase_margin_deg = {min(margins.values()):.4g}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m benches.loop_post CASE [CASE ...]")
    report(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1:])
