"""Rectifier path figures from the rectifier_path deck."""

import os
import pathlib
import re
import sys

import numpy as np

from coord_measure import cycle_average, fundamental, pair_law_rectified, peak_to_peak, read_columns

CARRIER = 2.4e9
QUASI_STATIC = 240e6
CYCLES = 40
QUASI_CYCLES = 20
COLUMNS = 20

run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def collect(prefix):
    runs = {}
    for path in run.glob(f"{prefix}-*.txt"):
        match = re.fullmatch(rf"{prefix}-([\d.]+)\.txt", path.name)
        if not match:
            sys.exit(f"unexpected file {path.name}")
        runs[float(match.group(1))] = path
    return runs


def figures(path, frequency, cycles, quiescent):
    """Currents, gate drive and swings of one carrier run."""
    data = read_columns(path, COLUMNS)
    time = data[:, 0]
    period = 1.0 / frequency
    into_x = data[:, 1]
    straight, inverted = data[:, 5], data[:, 7]
    differential = straight - inverted
    x, y, g7, g8 = data[:, 9], data[:, 11], data[:, 17], data[:, 19]
    print(f"read {path.name}: {len(time)} points", file=sys.stderr)

    # currents at the carrier
    current_x = fundamental(time, into_x, period, cycles)
    current_pair = fundamental(time, differential, period, cycles)
    transconductor = fundamental(time, data[:, 3], period, cycles)
    mean_straight = cycle_average(time, np.abs(straight), period, cycles)
    mean_inverted = cycle_average(time, np.abs(inverted), period, cycles)
    rectified = mean_straight + mean_inverted - quiescent

    # static law from the current into X and from the pair's own current
    law_x = pair_law_rectified(time, into_x, quiescent, period, cycles)
    law_pair = pair_law_rectified(time, differential, quiescent, period, cycles)
    product = cycle_average(time, np.abs(straight * inverted), period, cycles) / (quiescent / 2) ** 2

    # gate drive against X
    swing_x = fundamental(time, x, period, cycles)
    gate7 = fundamental(time, g7, period, cycles) / swing_x
    gate8 = fundamental(time, g8, period, cycles) / swing_x
    return data, {
        "igm_ua": abs(transconductor) * 1e6,
        "ix_ua": abs(current_x) * 1e6,
        "irect_ua": rectified * 1e6,
        "law_x_ua": law_x * 1e6,
        "law_pair_ua": law_pair * 1e6,
        "pair_share": abs(current_pair) / abs(current_x),
        "product_ratio": product,
        "i7_ua": mean_straight * 1e6,
        "i8_ua": mean_inverted * 1e6,
        "zx_ohm": abs(swing_x / current_x),
        "zx_deg": np.degrees(np.angle(swing_x / current_x)),
        "g7_gain": abs(gate7),
        "g7_deg": np.degrees(np.angle(gate7)),
        "g8_gain": abs(gate8),
        "g8_deg": np.degrees(np.angle(gate8)),
        "gate_ripple_mv": peak_to_peak(time, g7 - g8, period, cycles) * 1e3,
        "x_swing_mv": peak_to_peak(time, x, period, cycles) * 1e3,
        "y_swing_mv": peak_to_peak(time, y, period, cycles) * 1e3,
        "delivered": abs(current_x) / abs(transconductor),
        "efficiency": rectified / (2.0 / np.pi * abs(current_x)),
    }


# pair current at zero input
zero = read_columns(run / "zero.txt", 6)
quiescent = cycle_average(zero[:, 0], np.abs(zero[:, 1]) + np.abs(zero[:, 3]), 1 / CARRIER, CYCLES)
print(f"read zero.txt: pair current {quiescent * 1e6:.3f} uA", file=sys.stderr)
print(f"pair_quiescent_ua = {quiescent * 1e6:.4g}")

# carrier runs
runs = collect("path")
amplitudes = sorted(runs)
if len(amplitudes) != 5:
    sys.exit(f"expected five amplitudes at 2.4 GHz, found {len(amplitudes)}")
quasi = collect("quasi")
if sorted(quasi) != [amplitudes[0], amplitudes[-1]]:
    sys.exit(f"expected 240 MHz runs at {amplitudes[0]} and {amplitudes[-1]}, found {sorted(quasi)}")

# figures at each amplitude, 2.4 GHz
results = {}
records = {}
for amplitude in amplitudes:
    records[amplitude], results[amplitude] = figures(runs[amplitude], CARRIER, CYCLES, quiescent)
    label = f"{amplitude * 1e3:.0f}mv"
    for name, value in results[amplitude].items():
        print(f"{name}_{label} = {value:.4g}")

# figures at the bottom and the top, 240 MHz
for amplitude in sorted(quasi):
    result = figures(quasi[amplitude], QUASI_STATIC, QUASI_CYCLES, quiescent)[1]
    label = f"{amplitude * 1e3:.0f}mv_240m"
    for name in ("ix_ua", "irect_ua", "law_x_ua", "law_pair_ua", "pair_share", "product_ratio",
                 "zx_ohm", "g7_gain", "g8_gain", "gate_ripple_mv", "x_swing_mv", "efficiency"):
        print(f"{name}_{label} = {result[name]:.4g}")

# range figures
bottom, top = results[amplitudes[0]], results[amplitudes[-1]]
delivered = [result["delivered"] for result in results.values()]
print(f"delivered_spread_db = {20 * np.log10(max(delivered) / min(delivered)):.4f}")
print(f"efficiency_ratio = {bottom['efficiency'] / top['efficiency']:.4f}")
compression = 20 * np.log10(top["igm_ua"] / bottom["igm_ua"] * amplitudes[0] / amplitudes[-1])
print(f"gm_compression_db = {compression:.4f}")

# top amplitude: peak current, swings, supply and rectifier currents
data = records[amplitudes[-1]]
time = data[:, 0]
period = 1.0 / CARRIER
window = time >= time[-1] - CYCLES * period
print(f"ix_peak_ua = {np.abs(data[window, 1]).max() * 1e6:.4g}")
print(f"x_swing_mv = {top['x_swing_mv']:.4g}")
print(f"y_swing_mv = {top['y_swing_mv']:.4g}")
print(f"x_dc_top_mv = {cycle_average(time, data[:, 9], period, CYCLES) * 1e3:.4g}")
print(f"level_top_mv = {cycle_average(time, data[:, 13], period, CYCLES) * 1e3:.4g}")
print(f"supply_ua = {-cycle_average(time, data[:, 15], period, CYCLES) * 1e6:.4g}")
print(f"rectifier_path_ua = {(1.25 * top['i7_ua'] + 1.5 * top['i8_ua']):.4g}")
