#!/usr/bin/env python3
"""Coord settling after 6 dB steps, the steps side by side."""

import argparse
import os
import pathlib
import string
import subprocess
import sys
import time

from benches.simulate import BenchError, run_side_by_side

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "settling_deck.sp"
FIXTURE = ROOT / "benches" / "coord_fixture.spi"

# step amplitudes and driver input of each case, peak volts at RFIN
# The four transients are independent, so they run as separate ngspice jobs rather than one deck.
CASES = {
    "low-full": (0.1, 0.2, "{vdd}"),
    "low-bottom": (0.02, 0.04, "{vdd}"),
    "high-full": (0.2, 0.4, "0"),
    "high-bottom": (0.04, 0.08, "0"),
}

# steps in the middle of each range, run apart from the sign-off's steps
MIDDLE = {
    "low-middle": (0.05, 0.1, "{vdd}"),
    "high-middle": (0.1, 0.2, "0"),
}


def main():
    parser = argparse.ArgumentParser(description="settling after 6 dB steps")
    parser.add_argument("--middle", action="store_true", help="step in the middle of each range instead")
    cases = MIDDLE if parser.parse_args().middle else CASES
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    (folder / "coord.spice").write_text((ROOT / "netlist" / "coord.spice").read_text())

    # write every case
    started = time.monotonic()
    decks = []
    for case, (low, high, range_input) in cases.items():
        deck = folder / f"{case}.sp"
        deck.write_text(string.Template(TEMPLATE.read_text()).substitute(
            case=case, header=header, netlist=netlist, fixture=FIXTURE,
            low=low, high=high, range_input=range_input, wave=f"{case}.txt"))
        decks.append(deck.name)

    # run them side by side
    print(f"running {len(decks)} steps side by side", flush=True)
    run_side_by_side(folder, decks, temperature)
    print(f"steps took {time.monotonic() - started:.0f} s", flush=True)

    # read the figures
    result = subprocess.run([sys.executable, "-m", "benches.settling_post", *cases], cwd=ROOT, env=os.environ)
    if result.returncode != 0:
        raise BenchError(f"settling_post exited with {result.returncode}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as error:
        sys.exit(f"settling: {error}")
