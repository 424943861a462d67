#!/usr/bin/env python3
# Device sizing from the gm/ID tables

import argparse
import csv
import math
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "sweep"
TARGETS = ROOT / "scripts" / "targets.csv"

TYPES = ("nmos", "pmos")
MINIMUM_WIDTH_UM = 0.15
FINGER_LIMIT_UM = 5.0


class TargetError(Exception):
    pass


def load_table(folder, kind, corner, length):
    path = folder / f"{kind}_{corner}_l{length:g}.csv"
    if not path.is_file():
        swept = sorted({float(item.stem.split("_l")[1]) for item in folder.glob(f"{kind}_{corner}_l*.csv")})
        if swept:
            raise TargetError(f"no table for {kind} {corner} at L {length:g} um (swept L: "
                              + ", ".join(f"{value:g}" for value in swept) + ")")
        raise TargetError(f"no {kind} {corner} tables in {folder}, run make sweep first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise TargetError(f"{path} is empty")
    return {name: numpy.array([float(row[name]) for row in rows]) for name in rows[0]}


def density_from_gm_id(table, target, label):
    # Use only the branch above the weak-inversion peak, where gm/ID falls with VGS
    peak = int(numpy.argmax(table["gm_id"]))
    gm_id = table["gm_id"][peak:]
    density = table["id_w"][peak:]
    if target > gm_id[0]:
        raise TargetError(f"{label}: gm/ID {target:g} is above the weak-inversion limit {gm_id[0]:.2f} 1/V")
    if target < gm_id[-1]:
        raise TargetError(f"{label}: gm/ID {target:g} is below {gm_id[-1]:.2f} 1/V at the top of the sweep")
    if numpy.any(numpy.diff(gm_id) >= 0):
        raise TargetError(f"{label}: gm/ID is not monotonic above its peak, table is suspect")
    return float(numpy.interp(target, gm_id[::-1], density[::-1]))


def density_from_overdrive(table, target, label):
    overdrive = table["vgs"] - table["vth"]
    if not overdrive[0] <= target <= overdrive[-1]:
        raise TargetError(f"{label}: overdrive {target:g} V is outside the table "
                          f"({overdrive[0]:.3f} to {overdrive[-1]:.3f} V)")
    return float(numpy.interp(target, overdrive, table["id_w"]))


def operating_point(table, density, label):
    if not table["id_w"][0] <= density <= table["id_w"][-1]:
        raise TargetError(f"{label}: ID/W {density * 1e6:.4g} uA/um is outside the table")
    if numpy.any(numpy.diff(table["id_w"]) <= 0):
        raise TargetError(f"{label}: ID/W is not monotonic in VGS, table is suspect")

    # Interpolate in log density, since ID/W spans many decades
    position = numpy.log(density)
    scale = numpy.log(table["id_w"])
    return {name: float(numpy.interp(position, scale, table[name])) for name in ("vgs", "gm_id", "cgg_w")}


def size(target, folder):
    kind = target["type"].strip().lower()
    corner = target["corner"].strip() or "tt"
    label = target["device"].strip()
    if kind not in TYPES:
        raise TargetError(f"{label}: type '{kind}' is neither nmos nor pmos")
    try:
        length = float(target["l_um"])
        current = float(target["id_ua"]) * 1e-6
        gm_id = target["gm_id"].strip()
        overdrive = target["vov"].strip()
    except (KeyError, ValueError, AttributeError) as error:
        raise TargetError(f"{label}: unreadable target row ({error})") from None
    if current <= 0:
        raise TargetError(f"{label}: drain current must be positive")
    if bool(gm_id) == bool(overdrive):
        raise TargetError(f"{label}: give exactly one of gm_id and vov")

    table = load_table(folder, kind, corner, length)
    if gm_id:
        density = density_from_gm_id(table, float(gm_id), label)
    else:
        density = density_from_overdrive(table, float(overdrive), label)

    # Round the width, then find the point the rounded device really sits at
    width = max(MINIMUM_WIDTH_UM, round(current / density, 2))
    point = operating_point(table, current / width, label)
    if width == MINIMUM_WIDTH_UM:
        print(f"size: warning: {label} held at the minimum width, so its gm/ID moved to {point['gm_id']:.2f}",
              file=sys.stderr)
    polarity = 1 if kind == "nmos" else -1
    return {
        "device": label,
        "type": kind,
        "corner": corner,
        "l_um": length,
        "w_um": width,
        "ng": max(1, math.ceil(width / FINGER_LIMIT_UM - 1e-9)),
        "vgs": polarity * point["vgs"],
        "gm_id": point["gm_id"],
        "gm": point["gm_id"] * current,
        "cgg": point["cgg_w"] * width,
        "id": current,
    }


def main():
    parser = argparse.ArgumentParser(description="Print W and operating point for each device target.")
    parser.add_argument("targets", nargs="?", type=pathlib.Path, default=TARGETS)
    parser.add_argument("--tables", type=pathlib.Path, default=TABLES)
    arguments = parser.parse_args()

    # Read the targets
    if not arguments.targets.is_file():
        sys.exit(f"size: no targets file {arguments.targets}")
    with open(arguments.targets, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"device", "type", "l_um", "gm_id", "vov", "id_ua", "corner"} - set(reader.fieldnames or [])
        if missing:
            sys.exit(f"size: {arguments.targets} lacks columns " + ", ".join(sorted(missing)))
        targets = list(reader)
    if not targets:
        sys.exit(f"size: {arguments.targets} holds no targets")
    if not any(arguments.tables.glob("*_l*.csv")):
        sys.exit(f"size: no tables in {arguments.tables}, run make sweep first")
    print(f"size: {len(targets)} targets from {arguments.targets}, tables in {arguments.tables}")

    # Size each device
    results = []
    errors = []
    for target in targets:
        try:
            results.append(size(target, arguments.tables))
        except TargetError as error:
            errors.append(str(error))

    # Print the table
    print(f"{'device':8} {'type':4} {'corner':6} {'L um':>5} {'W um':>7} {'ng':>3} {'ID uA':>7} "
          f"{'VGS V':>7} {'gm/ID':>6} {'gm uS':>8} {'cgg fF':>7}")
    for row in results:
        print(f"{row['device']:8} {row['type']:4} {row['corner']:6} {row['l_um']:5g} {row['w_um']:7.2f} "
              f"{row['ng']:3d} {row['id'] * 1e6:7.3g} {row['vgs']:7.3f} {row['gm_id']:6.2f} "
              f"{row['gm'] * 1e6:8.1f} {row['cgg'] * 1e15:7.2f}")

    for error in errors:
        print(f"size: error: {error}", file=sys.stderr)
    if errors:
        sys.exit(f"size: {len(errors)} of {len(targets)} targets could not be met")


if __name__ == "__main__":
    main()
