"""Settling time of the coord_bias loops after a VDD ramp."""

import os
import sys

import numpy as np

SETTLE_BAND = 0.05
FORCED_MATCH = 0.02
STARTUP_SHARE = 0.01

# load the waveforms
run_dir = os.environ.get("SIGNOFF_DIR", ".")
data = np.loadtxt(os.path.join(run_dir, "startup.dat"), skiprows=1)
if data.ndim != 2 or data.shape[1] < 16:
    sys.exit("startup.dat lacks the reference, replica or held columns")
time = data[:, 0]
iref_ramp, isu_ramp, iref_forced, isu_forced, vdd_ramp = data[:, 1:6].T
irep_ramp, isurep_ramp, irep_forced, isurep_forced = data[:, 8:12].T
iref_held, isu_held, irep_held, isurep_held = data[:, 12:16].T
print(f"read {len(time)} points to {time[-1] * 1e6:.2f} us", file=sys.stderr)

# find the end of the ramp
ramp_end = time[np.argmax(vdd_ramp >= 0.999 * vdd_ramp.max())]


def check(name, ramp, startup, forced, startup_forced):
    """Print one loop's end state against its forced start and return its settling time, or None."""
    final = ramp[-1]
    mismatch = abs(final - forced[-1]) / abs(forced[-1])
    share = abs(startup[-1]) / abs(final) if final > 0 else float("inf")
    print(f"{name}_final_ua = {final * 1e6:.4g}")
    print(f"{name}_forced_ua = {forced[-1] * 1e6:.4g}")
    print(f"{name}_forced_mismatch_pct = {mismatch * 100:.4g}")
    print(f"{name}_startup_share_pct = {share * 100:.4g}")
    print(f"{name}_startup_share_forced_pct = {abs(startup_forced[-1]) / abs(forced[-1]) * 100:.4g}")

    # last moment outside the band, counted from the end of the ramp
    outside = np.abs(ramp - final) > SETTLE_BAND * abs(final)
    last = time[outside][-1] if outside.any() else time[0]
    settle = max(last - ramp_end, 0.0)
    print(f"{name}_settle_candidate_us = {settle * 1e6:.4g}")
    if mismatch < FORCED_MATCH and share < STARTUP_SHARE:
        return settle
    print(f"{name}: start-up check failed", file=sys.stderr)
    return None


# judge the reference and the M1n replica loop, ramped and held
settles = [
    check("iref", iref_ramp, isu_ramp, iref_forced, isu_forced),
    check("irep", irep_ramp, isurep_ramp, irep_forced, isurep_forced),
    check("held_iref", iref_held, isu_held, iref_forced, isu_forced),
    check("held_irep", irep_held, isurep_held, irep_forced, isurep_forced),
]

# print the worst case only for live loops with their start-up devices off
if None not in settles:
    print(f"settle_us = {max(settles) * 1e6:.4g}")
else:
    print("start-up check failed, settle_us not printed", file=sys.stderr)
