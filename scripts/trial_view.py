#!/usr/bin/env python3
"""Trial view of Coord: the extracted core and the schematic blocks with one trial's edits."""

import argparse
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIALS = ROOT / "crossings" / "trials.toml"
EXTRACTED = ROOT / "build" / "extracted" / "coord_core.spice"
SCHEMATIC = ("coord_bias", "coord_agnd")
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("p", "m", "b"),
    "rhigh": ("p", "m", "b"),
    "cap_cmim": ("p", "m"),
}
SWAPPED = {"d": "s", "s": "d", "p": "m", "m": "p"}


class TrialError(Exception):
    pass


def device(line):
    """Model and terminal nets of an instance line, or None for any other line."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    nets = [word for word in words[1:] if "=" not in word]
    model = nets.pop() if nets else None
    if model not in TERMINALS:
        return None
    return model, dict(zip(TERMINALS[model], nets))


def matches(nets, wanted):
    """True when nets hold wanted, with drain and source (or a resistor's ends) either way round."""
    straight = all(nets.get(terminal) == net for terminal, net in wanted.items())
    turned = all(nets.get(SWAPPED.get(terminal, terminal)) == net for terminal, net in wanted.items())
    return straight or turned


def edit_devices(lines, model, wanted, change):
    """Apply change(words, nets) to every matching device. At least one must match."""
    count = 0
    for index, line in enumerate(lines):
        found = device(line)
        if found and found[0] == model and matches(found[1], wanted):
            lines[index] = change(line.split(), found[1])
            count += 1
    if not count:
        raise TrialError(f"no {model} with {wanted}")
    return lines


def retarget(lines, item):
    """Move one terminal of the matching devices to another net."""
    model, wanted, terminal = item["model"], item["nets"], item["terminal"]

    def change(words, nets):
        straight = all(nets.get(name) == net for name, net in wanted.items())
        side = terminal if straight else SWAPPED.get(terminal, terminal)
        words[1 + TERMINALS[model].index(side)] = item["net"]
        return " ".join(words)

    return edit_devices(lines, model, wanted, change)


def resize(lines, item):
    """Set parameters of the matching devices."""
    params = {key: value for key, value in item.items() if key not in ("model", "nets")}

    def change(words, nets):
        line = " ".join(words)
        for name, value in params.items():
            line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
            if count != 1:
                raise TrialError(f"{words[0]} has no parameter {name}")
        return line

    return edit_devices(lines, item["model"], item["nets"], change)


def supply(lines, item):
    """Move the VDD terminals of every device on one of the listed nets to another supply net."""
    count = 0
    for index, line in enumerate(lines):
        found = device(line)
        if found and set(found[1].values()) & set(item["nets"]) and "vdd" in found[1].values():
            words = line.split()
            for position, terminal in enumerate(TERMINALS[found[0]]):
                if found[1][terminal] == "vdd":
                    words[1 + position] = item["net"]
            lines[index] = " ".join(words)
            count += 1
    if not count:
        raise TrialError(f"no device on {item['nets']} with a VDD terminal")
    return lines


def collect(trials, name, seen=()):
    """The trial's edits after those of the trials it includes."""
    if name not in trials:
        raise TrialError(f"no trial {name} in {TRIALS.name}")
    if name in seen:
        raise TrialError(f"trial {name} includes itself")
    trial = trials[name]
    edits = []
    for included in trial.get("include", []):
        edits += collect(trials, included, (*seen, name))
    for kind in ("retarget", "resize", "supply", "add", "replace"):
        edits += [(kind, item) for item in trial.get(kind, [])]
    return edits


def build(name, out):
    trials = {trial["name"]: trial for trial in tomllib.loads(TRIALS.read_text())["trial"]}
    if not EXTRACTED.exists():
        raise TrialError(f"{EXTRACTED.relative_to(ROOT)} is missing: run signoff extract signoff/coord_core.toml coord_core")
    texts = {"coord_core": EXTRACTED.read_text()}
    texts.update({cell: (ROOT / "netlist" / f"{cell}.spice").read_text() for cell in SCHEMATIC})
    core = texts["coord_core"].splitlines()

    # edit the extracted core, then the schematic blocks
    for kind, item in collect(trials, name):
        if kind == "retarget":
            core = retarget(core, item)
        elif kind == "resize":
            core = resize(core, item)
        elif kind == "supply":
            core = supply(core, item)
        elif kind == "add":
            ends = max(index for index, line in enumerate(core) if line.strip().lower().startswith(".ends"))
            core.insert(ends, item["line"])
        else:
            if item["old"] not in texts[item["file"]]:
                raise TrialError(f"{item['file']} has no line {item['old']!r}")
            texts[item["file"]] = texts[item["file"]].replace(item["old"], item["new"])
        print(f"trial {name}: {kind} {item.get('nets', item.get('file', item.get('line', '')))}", flush=True)
    texts["coord_core"] = "\n".join(core) + "\n"

    # write the view
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (out / f"{cell}.spice").write_text(f"* {cell}, trial {name}, written by scripts/trial_view.py\n" + text)
    print(f"trial {name}: wrote {out.relative_to(ROOT)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trial")
    arguments = parser.parse_args()
    try:
        build(arguments.trial, ROOT / "build" / "trials" / arguments.trial)
    except (TrialError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"trial_view: {error}")


if __name__ == "__main__":
    main()
