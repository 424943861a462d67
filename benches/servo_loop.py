#!/usr/bin/env python3
"""Y servo loop gain with the drawn core's wire loads."""

import os
import pathlib
import sys

from benches.loop_post import report
from benches.simulate import BenchError, run
from benches.wire_loads import load_lines

ROOT = pathlib.Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "servo_loop.sp"
MARKER = "* wire loads\n"

# extracted core nets and the deck's nodes that stand for them
NODES = {
    "gate": "gate",
    "y": "y",
    "x": "x",
    "a": "a",
    "xgm_servo": "servo",
    "xgm_xstage_pgate": "xstage.pgate",
    "xgm_xstage_src_n": "xstage.src_n",
    "xgm_xstage_mid_n": "xstage.mid_n",
    "xgm_xstage_src_p": "xstage.src_p",
    "xgm_xstage_mid_p": "xstage.mid_p",
}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    title, body = BODY.read_text().split("\n", 1)
    if MARKER not in body:
        raise BenchError(f"{BODY.name} has no '{MARKER.strip()}' line")

    # write the run deck with the corner's header, the netlist and the wire loads
    body = body.replace(MARKER, load_lines(netlist.read_text(), NODES)).replace("$ROOT", str(ROOT))
    deck = folder / "servo_loop.sp"
    deck.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}")
    print(f"simulating servo_loop at {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr, flush=True)
    run(folder, deck.name, float(os.environ["SIGNOFF_TEMP"]))
    report(folder, ("zero", "peak"))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        sys.exit(f"servo_loop: {error}")
