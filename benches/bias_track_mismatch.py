#!/usr/bin/env python3
"""Mismatch spread of M1n's bias and of Iq, from seeded runs of the bias_track deck."""

import os
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias_track.sp"
SEEDS = range(1, 31)
FIGURES = ("id_m1_ua", "gm_rs", "gm_stage_rs", "reference_ua", "iq_ua", "iq_low_chain_ua")
MOS_SECTION = re.compile(r"^(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_\w\w)\s*$", re.MULTILINE)


def mismatch_header(text, seed):
    """The corner header with the MOS mismatch sections and the given seed."""
    text, count = MOS_SECTION.subn(r"\1_mismatch", text)
    if count == 0:
        sys.exit("no MOS corner section found in the header")
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        sys.exit("the header does not set the seed exactly once")
    return text


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    title, body = DECK.read_text().split("\n", 1)

    # run the deck once per seed
    samples = {name: [] for name in FIGURES}
    for seed in SEEDS:
        (folder / f"header_{seed}.spice").write_text(mismatch_header(header, seed))
        deck = folder / f"bias_track_{seed}.sp"
        deck.write_text(f"{title}\n.include header_{seed}.spice\n.include {netlist}\n{body}")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"bias_track_{seed}.log").write_text(log)
        if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
            sys.exit(f"seed {seed} failed, see bias_track_{seed}.log")
        for name in FIGURES:
            found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
            if not found:
                sys.exit(f"seed {seed} printed no {name}")
            samples[name].append(float(found.group(1)))
        print(f"seed {seed}: M1n {samples['id_m1_ua'][-1]:.1f} uA, Iq {samples['iq_ua'][-1]:.3f} uA", file=sys.stderr)

    # relative sigma of each figure
    for name, values in samples.items():
        mean = statistics.mean(values)
        print(f"{name}_mean = {mean:.4g}")
        print(f"{name}_sigma_pct = {statistics.stdev(values) / abs(mean) * 100:.4g}")


if __name__ == "__main__":
    main()
