"""Settling time of the coord_bias reference after a VDD ramp."""

import os
import sys

import numpy as np

SETTLE_BAND = 0.05
FORCED_MATCH = 0.02
STARTUP_SHARE = 0.01

# load the waveforms
run_dir = os.environ.get("SIGNOFF_DIR", ".")
data = np.loadtxt(os.path.join(run_dir, "startup.dat"), skiprows=1)
time = data[:, 0]
iref_ramp, isu_ramp, iref_forced, isu_forced, vdd_ramp = data[:, 1:6].T
print(f"read {len(time)} points to {time[-1] * 1e6:.2f} us", file=sys.stderr)

# find the end of the ramp
ramp_end = time[np.argmax(vdd_ramp >= 0.999 * vdd_ramp.max())]

# compare the end state with the forced start
final = iref_ramp[-1]
forced = iref_forced[-1]
mismatch = abs(final - forced) / abs(forced)
share = abs(isu_ramp[-1]) / abs(final) if final > 0 else float("inf")
print(f"iref_final_ua = {final * 1e6:.4g}")
print(f"iref_forced_ua = {forced * 1e6:.4g}")
print(f"forced_mismatch_pct = {mismatch * 100:.4g}")
print(f"startup_share_pct = {share * 100:.4g}")
print(f"startup_share_forced_pct = {abs(isu_forced[-1]) / abs(forced) * 100:.4g}")

# last moment outside the band, counted from the end of the ramp
outside = np.abs(iref_ramp - final) > SETTLE_BAND * abs(final)
last = time[outside][-1] if outside.any() else time[0]
settle = max(last - ramp_end, 0.0)
print(f"settle_candidate_us = {settle * 1e6:.4g}")

# print the figure only for a live loop with the start-up device off
if mismatch < FORCED_MATCH and share < STARTUP_SHARE:
    print(f"settle_us = {settle * 1e6:.4g}")
else:
    print("start-up check failed, settle_us not printed", file=sys.stderr)
