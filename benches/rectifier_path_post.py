"""Rectifier path figures from the rectifier_path deck."""

import os
import pathlib
import re
import sys

import numpy as np

from coord_measure import read_columns

CARRIER = 2.4e9
CYCLES = 40
COLUMNS = 16

run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def last_cycles(time, value, cycles=CYCLES):
    """Resample the last whole carrier cycles onto a uniform grid."""
    period = 1.0 / CARRIER
    if time[-1] - time[0] < cycles * period:
        sys.exit(f"record of {(time[-1] - time[0]) * 1e9:.1f} ns is shorter than {cycles} cycles")
    points = cycles * 64
    grid = time[-1] - cycles * period + np.arange(points) * period / 64
    return grid, np.interp(grid, time, value)


def fundamental(time, value):
    """Complex amplitude of the carrier component, by a Fourier sum over whole cycles."""
    grid, samples = last_cycles(time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * CARRIER * grid))


def mean(time, value):
    return float(np.mean(last_cycles(time, value)[1]))


def swing(time, value):
    samples = last_cycles(time, value)[1]
    return float(samples.max() - samples.min())


# pair current at zero input
zero = read_columns(run / "zero.txt", 6)
quiescent = mean(zero[:, 0], np.abs(zero[:, 1]) + np.abs(zero[:, 3]))
print(f"read zero.txt: pair current {quiescent * 1e6:.3f} uA", file=sys.stderr)
print(f"pair_quiescent_ua = {quiescent * 1e6:.4g}")

# collect the carrier runs
runs = {}
for path in run.glob("path-*.txt"):
    match = re.fullmatch(r"path-([\d.]+)\.txt", path.name)
    if not match:
        sys.exit(f"unexpected file {path.name}")
    runs[float(match.group(1))] = path
amplitudes = sorted(runs)
if len(amplitudes) != 5:
    sys.exit(f"expected five amplitudes, found {len(amplitudes)}")

# currents and X impedance at each amplitude
delivered = []
efficiency = []
for amplitude in amplitudes:
    data = read_columns(runs[amplitude], COLUMNS)
    time = data[:, 0]
    into_x = fundamental(time, data[:, 1])
    transconductor = fundamental(time, data[:, 3])
    pair = np.abs(data[:, 5]) + np.abs(data[:, 7])
    rectified = mean(time, pair) - quiescent
    impedance = fundamental(time, data[:, 9]) / into_x
    delivered.append(abs(into_x) / abs(transconductor))
    efficiency.append(rectified / (2.0 / np.pi * abs(into_x)))
    label = f"{amplitude * 1e3:.0f}mv"
    print(f"read {runs[amplitude].name}: {len(time)} points", file=sys.stderr)
    print(f"igm_ua_{label} = {abs(transconductor) * 1e6:.4g}")
    print(f"ix_ua_{label} = {abs(into_x) * 1e6:.4g}")
    print(f"irect_ua_{label} = {rectified * 1e6:.4g}")
    print(f"zx_ohm_{label} = {abs(impedance):.4g}")
    print(f"zx_deg_{label} = {np.degrees(np.angle(impedance)):.4g}")
    print(f"delivered_{label} = {delivered[-1]:.4g}")
    print(f"efficiency_{label} = {efficiency[-1]:.4g}")

# range figures
print(f"delivered_spread_db = {20 * np.log10(max(delivered) / min(delivered)):.4f}")
print(f"efficiency_ratio = {efficiency[0] / efficiency[-1]:.4f}")

# top amplitude: peak current, swings, supply and rectifier currents
data = read_columns(runs[amplitudes[-1]], COLUMNS)
time = data[:, 0]
peak = last_cycles(time, np.abs(data[:, 1]))[1].max()
print(f"ix_peak_ua = {peak * 1e6:.4g}")
print(f"x_swing_mv = {swing(time, data[:, 9]) * 1e3:.4g}")
print(f"y_swing_mv = {swing(time, data[:, 11]) * 1e3:.4g}")
print(f"x_dc_top_mv = {mean(time, data[:, 9]) * 1e3:.4g}")
print(f"level_top_mv = {mean(time, data[:, 13]) * 1e3:.4g}")
print(f"supply_ua = {-mean(time, data[:, 15]) * 1e6:.4g}")
straight = mean(time, np.abs(data[:, 5]))
inverted = mean(time, np.abs(data[:, 7]))
print(f"rectifier_path_ua = {(1.25 * straight + 1.5 * inverted) * 1e6:.4g}")
