#!/usr/bin/env python3
# gm/ID sweep of the sg13_lv devices

import concurrent.futures
import csv
import datetime
import os
import pathlib
import shutil
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "sweep"
FIGURE = ROOT / "doc" / "gmid.png"

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1, 2, 5]
CORNERS = {"tt": ("mos_tt", 27), "slow": ("mos_ss", -40), "fast": ("mos_ff", 85)}

# Four fingers of 2.5 um keep the finger width inside 2 to 5 um.
WIDTH_UM = 10.0
FINGERS = 4
VDS = 0.6
VGS_STEP = 0.01
VGS_STOP = 1.2

COLUMNS = ["vgs", "id", "gm", "gds", "gm_id", "id_w", "vth", "cgg_w", "cgd_w", "cdb_w"]

# Capacitances come from the PSP operating-point values of each instance.
# Its cgg, cgd and cdb are intrinsic only, so the bias-dependent overlaps
# (cgsol, cgdol) and the drain junction (cjd) are added here.
# check_capacitance() confirms the sum against a 1 MHz AC run.
QUANTITIES = ["ids", "gm", "gds", "vth", "cgg", "cgd", "cdb", "cgsol", "cgdol", "cjd"]


def kit_paths():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "ihp-sg13g2").is_dir() and (root / "libs.tech").is_dir():
        root = root.parent
    kit = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models" / "cornerMOSlv.lib").is_file():
        sys.exit(f"sweep: no IHP SG13G2 models under {root}, set PDK_ROOT")
    return root, kit


def instance(kind, index):
    return f"@n.xm{index}.n{DEVICES[kind]}"


def sign(kind):
    return 1.0 if kind == "nmos" else -1.0


def deck_text(kind, corner, kit):
    section, temperature = CORNERS[corner]
    polarity = sign(kind)
    lines = [
        f"gm/ID sweep {DEVICES[kind]} {corner}",
        f".lib {kit / 'models' / 'cornerMOSlv.lib'} {section}",
        f".temp {temperature}",
        "vg g 0 dc 0",
        f"vd d 0 dc {polarity * VDS}",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g 0 0 {DEVICES[kind]} w={WIDTH_UM}u l={length}u ng={FINGERS}")

    saves = [f"{instance(kind, index)}[{name}]"
             for index in range(len(LENGTHS_UM)) for name in QUANTITIES]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saves),
        f"dc vg 0 {polarity * VGS_STOP} {polarity * VGS_STEP}",
        f"wrdata {kind}_{corner}.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(path, environment):
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)

    # Refuse a run where the PSP OSDI library did not load
    for marker in ("Unknown model type", "couldn't be loaded", "Unable to find definition"):
        if marker in log:
            raise RuntimeError(f"{path.name}: '{marker}' in ngspice log, see {path.with_suffix('.log')}")
    if result.returncode != 0:
        raise RuntimeError(f"{path.name}: ngspice exit {result.returncode}, see {path.with_suffix('.log')}")
    return path


def read_wrdata(path):
    with open(path) as handle:
        header = handle.readline().split()
        values = numpy.loadtxt(handle, ndmin=2)
    if values.shape[1] != len(header):
        raise RuntimeError(f"{path}: {len(header)} names but {values.shape[1]} columns")
    return {name: values[:, column] for column, name in enumerate(header)}


def device_table(data, kind, index):
    # Store PMOS voltages and currents as magnitudes, so both types read alike
    def pick(name):
        return data[f"{instance(kind, index)}[{name}]"]

    vgs = numpy.abs(data[next(iter(data))])
    current = numpy.abs(pick("ids"))
    gm = numpy.abs(pick("gm"))
    width = WIDTH_UM
    return {
        "vgs": vgs,
        "id": current,
        "gm": gm,
        "gds": numpy.abs(pick("gds")),
        "gm_id": gm / numpy.maximum(current, 1e-30),
        "id_w": current / width,
        "vth": numpy.abs(pick("vth")),
        "cgg_w": (pick("cgg") + pick("cgsol") + pick("cgdol")) / width,
        "cgd_w": (pick("cgd") + pick("cgdol")) / width,
        "cdb_w": (pick("cdb") + pick("cjd")) / width,
        "cgdo_w": pick("cgdol") / width,
        "cjd_w": pick("cjd") / width,
    }


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(*(table[name] for name in COLUMNS)):
            writer.writerow([f"{row[0]:.3f}"] + [f"{value:.6e}" for value in row[1:]])


def threshold(table):
    # Take Vth where VGS crosses it, since PSP's vth moves a little with VGS
    difference = table["vgs"] - table["vth"]
    return float(numpy.interp(0.0, difference, table["vth"]))


def at_vgs(table, name, vgs):
    return float(numpy.interp(vgs, table["vgs"], table[name]))


def check_capacitance(kit, environment):
    """Compare the summed operating-point gate capacitance with a 1 MHz AC run."""
    worst = 0.0
    for kind in DEVICES:
        polarity = sign(kind)
        name = instance(kind, 0)
        deck = OUTPUT / f"check_{kind}.sp"
        deck.write_text("\n".join([
            f"capacitance check {DEVICES[kind]}",
            f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt",
            f"vg g 0 dc {polarity * 0.6} ac 1",
            f"vd d 0 dc {polarity * VDS}",
            f"xm0 d g 0 0 {DEVICES[kind]} w={WIDTH_UM}u l=0.13u ng={FINGERS}",
            ".control",
            "set num_threads=1",
            "op",
            f"let operating = {name}[cgg] + {name}[cgsol] + {name}[cgdol]",
            "echo check operating = $&operating",
            "ac lin 1 1meg 1meg",
            "let measured = imag(-i(vg)) / (2 * pi * 1e6)",
            "echo check measured = $&measured",
            ".endc",
            ".end",
        ]) + "\n")
        run_deck(deck, environment)
        values = {}
        for line in deck.with_suffix(".log").read_text().splitlines():
            if line.startswith("check "):
                key, value = line[6:].split("=")
                values[key.strip()] = float(value)
        if len(values) != 2:
            raise RuntimeError(f"{deck.name}: no capacitance figures in the log")
        error = abs(values["operating"] / values["measured"] - 1)
        print(f"sweep: {kind} cgg check at VGS 0.6 V, operating point "
              f"{values['operating'] * 1e15:.2f} fF, AC {values['measured'] * 1e15:.2f} fF")
        worst = max(worst, error)
    if worst > 0.03:
        raise RuntimeError(f"operating-point cgg differs from AC by {worst:.1%}")


def plot(tables, summary, stamp):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 3, figsize=(10.5, 3.6), dpi=90)
    for axis, kind in zip(axes[:2], DEVICES):
        for length in LENGTHS_UM:
            table = tables[(kind, "tt", length)]
            usable = table["id_w"] > 1e-12
            axis.semilogx(table["id_w"][usable] * 1e6, table["gm_id"][usable], label=f"L {length:g} um")
        axis.set_xlim(1e-4, 1e3)
        axis.set_ylim(0, 35)
        axis.set_xlabel("ID/W (uA/um)")
        axis.set_ylabel("gm/ID (1/V)")
        axis.set_title(f"{DEVICES[kind]}, tt 27 C", fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7)

    styles = {"tt": "-", "slow": "--", "fast": ":"}
    for kind, marker in (("nmos", "o"), ("pmos", "s")):
        for corner in CORNERS:
            values = [summary[(kind, corner, length)]["vth"] for length in LENGTHS_UM]
            axes[2].semilogx(LENGTHS_UM, values, styles[corner], marker=marker, markersize=3,
                             label=f"{kind} {corner}")
    axes[2].set_xticks(LENGTHS_UM, [f"{length:g}" for length in LENGTHS_UM], fontsize=7)
    axes[2].minorticks_off()
    axes[2].set_xlabel("L (um)")
    axes[2].set_ylabel("|Vth| at |VDS| 0.6 V (V)")
    axes[2].set_title("threshold by corner", fontsize=9)
    axes[2].grid(True, which="both", alpha=0.3)
    axes[2].legend(fontsize=6, ncol=2)

    figure.suptitle(f"SG13G2 lv MOS, W 10 um, |VDS| 0.6 V, from scripts/sweep.py run {stamp}", fontsize=9)
    figure.tight_layout()
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE, dpi=90)
    print(f"sweep: wrote {FIGURE.relative_to(ROOT)} ({FIGURE.stat().st_size // 1024} kB)")


def report(tables, summary):
    print("\nsweep: gm/ID (1/V) and cgg (fF/um) at tt")
    print(f"{'device':6} {'L um':>5} {'gm/ID 1 uA/um':>14} {'gm/ID 10 uA/um':>15} {'cgg 1 uA/um':>12} {'cgg 10 uA/um':>13}")
    for kind in DEVICES:
        for length in (0.13, 2):
            table = tables[(kind, "tt", length)]
            scale = numpy.log(table["id_w"])
            gm_id = [numpy.interp(numpy.log(density), scale, table["gm_id"]) for density in (1e-6, 10e-6)]
            cgg = [numpy.interp(numpy.log(density), scale, table["cgg_w"]) * 1e15 for density in (1e-6, 10e-6)]
            print(f"{kind:6} {length:5g} {gm_id[0]:14.2f} {gm_id[1]:15.2f} {cgg[0]:12.3f} {cgg[1]:13.3f}")

    print("\nsweep: |Vth| (V) at |VDS| 0.6 V")
    print(f"{'device':6} {'L um':>5} " + " ".join(f"{corner:>6}" for corner in CORNERS))
    for kind in DEVICES:
        for length in (0.13, 2):
            print(f"{kind:6} {length:5g} " + " ".join(
                f"{summary[(kind, corner, length)]['vth']:6.3f}" for corner in CORNERS))

    print("\nsweep: drain capacitance per um at |VDS| 0.6 V, tt, L 0.13 um")
    for kind in DEVICES:
        row = summary[(kind, "tt", 0.13)]
        print(f"{kind:6} overlap {row['cgdo_off_w'] * 1e15:.3f} fF/um off, {row['cgdo_on_w'] * 1e15:.3f} fF/um "
              f"at |VGS| 0.6 V, junction {row['cjd_w'] * 1e15:.3f} fF/um")


def main():
    root, kit = kit_paths()
    OUTPUT.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / ".spiceinit", OUTPUT / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(root), PDK="ihp-sg13g2")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    # Write one deck a device and corner
    decks = {}
    for kind in DEVICES:
        for corner in CORNERS:
            path = OUTPUT / f"{kind}_{corner}.sp"
            path.write_text(deck_text(kind, corner, kit))
            decks[(kind, corner)] = path

    # Run the decks two at a time
    print(f"sweep: running {len(decks)} decks in {OUTPUT.relative_to(ROOT)}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {pool.submit(run_deck, path, environment): key for key, path in decks.items()}
        for future in concurrent.futures.as_completed(futures):
            print(f"sweep: {future.result().name} done")

    # Check the capacitance sum once
    check_capacitance(kit, environment)

    # Write the tables
    tables = {}
    summary = {}
    points = int(round(VGS_STOP / VGS_STEP)) + 1
    for (kind, corner), path in decks.items():
        data = read_wrdata(path.with_name(f"{kind}_{corner}.dat"))
        for index, length in enumerate(LENGTHS_UM):
            table = device_table(data, kind, index)
            if len(table["vgs"]) != points:
                raise RuntimeError(f"{path.name}: {len(table['vgs'])} points, expected {points}")
            tables[(kind, corner, length)] = table
            write_table(OUTPUT / f"{kind}_{corner}_l{length:g}.csv", table)
            summary[(kind, corner, length)] = {
                "vth": threshold(table),
                "cgdo_off_w": at_vgs(table, "cgdo_w", 0.0),
                "cgdo_on_w": at_vgs(table, "cgdo_w", 0.6),
                "cjd_w": at_vgs(table, "cjd_w", 0.0),
            }
    print(f"sweep: wrote {len(tables)} tables")

    plot(tables, summary, stamp)

    # Write the summary last, since make takes it as the sign of a whole sweep
    with open(OUTPUT / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["type", "corner", "l_um", "vth", "cgdo_off_w", "cgdo_on_w", "cjd_w"])
        for (kind, corner, length), row in summary.items():
            writer.writerow([kind, corner, f"{length:g}", f"{row['vth']:.4f}"]
                            + [f"{row[name]:.4e}" for name in ("cgdo_off_w", "cgdo_on_w", "cjd_w")])

    report(tables, summary)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        sys.exit(f"sweep: {error}")
