#!/usr/bin/env python3
"""Loop gain of the Iq converter in coord_bias."""

import os
import pathlib
import re
import subprocess
import sys

FEEDBACK_LINE = "xmin_fb dfb vr tail"
OPEN_LINE = "xmin_fb dfb vr_fb tail"

DECK = """Iq converter loop gain, opened at the feedback gate
.include {header}
.include {cells}
vdd vdd 0 {{vdd}}
vref vref 0 0.45
xbias vdd 0 vgn icn icp isrv iq iamp iag vref vr_fb coord_bias_open
xcn icn icn cn_src 0 sg13_lv_nmos w=0.5u l=0.13u
xrcn cn_src 0 0 rppd w=0.5u l=192u
xcp icp icp vdd vdd sg13_lv_pmos w=0.5u l=2u
xsrv isrv isrv 0 0 sg13_lv_nmos w=1u l=2u
xqn iq iq q_mid 0 sg13_lv_nmos w=2u l=0.13u
xqp q_mid 0 0 vdd sg13_lv_pmos w=2u l=0.13u
xamp iamp iamp 0 0 sg13_lv_nmos w=0.5u l=0.13u
xag iag iag 0 0 sg13_lv_nmos w=2u l=2u

* close the loop for DC only, drive it for AC
lbreak xbias.vr vr_fb 1e6
cdrive drive vr_fb 1
vdrive drive 0 dc 0 ac 1

.control
ac dec 40 10 1g
let loop_gain = -v(xbias.vr) / v(vr_fb)
let loop_db = db(loop_gain)
let margin = 180 + 180 / pi * cph(loop_gain)
meas ac crossover when loop_db=0 fall=1
meas ac phase_margin find margin at=crossover
let dc_gain = mag(loop_gain)[0]
print dc_gain
.endc
.end
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # open the loop in a renamed copy of coord_bias
    match = re.search(r"^\.subckt coord_bias .*?^\.ends coord_bias\b", netlist, re.MULTILINE | re.DOTALL)
    if not match or FEEDBACK_LINE not in match.group(0):
        sys.exit("coord_bias or its feedback device not found in the netlist")
    opened = match.group(0).replace(FEEDBACK_LINE, OPEN_LINE)
    opened = re.sub(r"^\.subckt coord_bias (.*)$", r".subckt coord_bias_open \1 vr_fb", opened, count=1, flags=re.MULTILINE)
    opened = re.sub(r"^\.ends coord_bias\b", ".ends coord_bias_open", opened, flags=re.MULTILINE)
    cells = folder / "coord_bias_open.spice"
    cells.write_text(opened + "\n")

    # run the AC analysis
    deck = folder / "iq_loop.sp"
    deck.write_text(DECK.format(header=header, cells=cells))
    print(f"running {deck.name} at {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "iq_loop.log").write_text(log)

    # read the figures, every one must be there
    figures = {}
    for name in ("crossover", "phase_margin", "dc_gain"):
        found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if result.returncode != 0 or not found or re.search(r"error", log, re.IGNORECASE):
            sys.exit(f"iq loop run failed, see {folder / 'iq_loop.log'}")
        figures[name] = float(found.group(1))
    print(f"iq_loop_crossover_mhz = {figures['crossover'] / 1e6:.4g}")
    print(f"iq_loop_phase_margin_deg = {figures['phase_margin']:.4g}")
    print(f"iq_loop_dc_gain = {figures['dc_gain']:.4g}")


if __name__ == "__main__":
    main()
