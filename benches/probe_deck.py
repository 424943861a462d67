#!/usr/bin/env python3
"""Decks that read device currents inside coord_core, in either view."""

# The drawn core is extracted flat and its devices are renumbered, so a deck cannot name them.
# A deck run through here names each device by its nets instead, in lines such as
#     * probe m6 sg13_lv_pmos g=xrectifier_d6 s=vdd
# and uses %m6% for the summed current of every matching device, or %m6:save% for the
# vectors to save, and %m6:vdss% for the PSP saturation voltage of the first matching device
# (the fingers of one extracted device share their nets and their current density, so any one
# of them gives the device's vdss). Nets are the core's, with inner nets as the extraction names them
# (xrectifier_d6 for d6 inside xrectifier). Drain and source match either way round, and so
# do a capacitor's plates, whose current then counts with its sign turned.
# A line such as
#     * node mid_n xgm_xstage_mid_n
# makes %mid_n% the node's path in the view being run, for v(%mid_n%).

import importlib
import os
import pathlib
import re
import sys

from benches.simulate import FIGURE, BenchError, run

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = "coord_core"
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PROBE = re.compile(r"^\*\s*probe\s+(\w+)\s+(\w+)\s+(.*)$", re.MULTILINE)
PREFIX = re.compile(r"^\*\s*probes in\s+(\S+)\s*$", re.MULTILINE)
NODE = re.compile(r"^\*\s*node\s+(\w+)\s+(\S+)\s*$", re.MULTILINE)


def subcircuits(text):
    cells, name = {}, None
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name]["lines"].append([word.lower() for word in words])
    return cells


def devices(cells, name, path, mapping, nodes, prefix=""):
    """Kit devices under cell name as (path, model, nets), nets named as in the extraction.
    Fills nodes with the path of each net, by the same names."""
    found = []
    for words in cells[name]["lines"]:
        if not words[0].startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop()
        local = [mapping.get(net, prefix + net) for net in nets]
        for net, flat in zip(nets, local):
            nodes.setdefault(flat, f"{path}.{net}")
        if model in cells:
            inner = dict(zip(cells[model]["ports"], local))
            found += devices(cells, model, f"{path}.{words[0]}", inner, nodes, f"{prefix}{words[0]}_")
        elif model in TERMINALS:
            found.append((f"{path}.{words[0]}", model, dict(zip(TERMINALS[model], local))))
    return found


def matching(found, model, wanted):
    """Paths of the matching devices, each with the sign its current counts with."""
    names = []
    for path, kind, nets in found:
        if kind != model:
            continue
        ends = {nets.get("d"), nets.get("s")}
        if all(nets.get(terminal) == net or (terminal in "ds" and net in ends) for terminal, net in wanted.items()):
            names.append((path, 1))
        elif model == "cap_cmim" and set(wanted) == {"plus", "minus"} and \
                (nets["plus"], nets["minus"]) == (wanted["minus"], wanted["plus"]):
            names.append((path, -1))
    return names


def vector(path, model):
    if model == "cap_cmim":
        return f"@r.{path}.r1[i]"
    return f"@n.{path}.n{model}[ids]"


def saturation(path, model):
    if model not in MOS:
        raise BenchError(f"{model} has no saturation voltage")
    return f"@n.{path}.n{model}[vdss]"


def summed(paths, model):
    terms = [("- " if sign < 0 else "+ ") + vector(path, model) for path, sign in paths]
    return "(" + " ".join(terms).lstrip("+ ") + ")"


def read_netlist(path, depth=0):
    """A netlist's text with its .include lines written out, as ngspice reads them."""
    if depth > 8:
        raise BenchError(f"{path}: includes nested too deep")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            included = pathlib.Path(words[1].strip("\"'"))
            lines.append(read_netlist(included if included.is_absolute() else path.parent / included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def expand(template, netlist_text):
    cells = subcircuits(netlist_text)
    if CORE not in cells:
        raise BenchError(f"the netlist has no {CORE}")
    prefix = PREFIX.search(template)
    if not prefix:
        raise BenchError("the deck has no '* probes in PATH' line")
    nodes = {}
    found = devices(cells, CORE, prefix[1], {port: port for port in cells[CORE]["ports"]}, nodes)
    for name, net in NODE.findall(template):
        if net not in nodes:
            raise BenchError(f"node {name}: no net {net} in {CORE}")
        template = template.replace(f"%{name}%", nodes[net])
    for name, model, spec in PROBE.findall(template):
        if model not in TERMINALS:
            raise BenchError(f"probe {name}: no terminals known for {model}")
        wanted = dict(item.split("=", 1) for item in spec.split())
        if set(wanted) - set(TERMINALS[model]):
            raise BenchError(f"probe {name}: {model} has no terminal {sorted(set(wanted) - set(TERMINALS[model]))}")
        paths = matching(found, model, wanted)
        if not paths:
            raise BenchError(f"probe {name}: no {model} with {spec} in {CORE}")
        vectors = [vector(path, model) for path, _ in paths]
        print(f"probe {name}: {len(paths)} devices", flush=True)
        if f"%{name}:vdss%" in template:
            template = template.replace(f"%{name}:vdss%", saturation(paths[0][0], model))
        template = template.replace(f"%{name}:save%", " ".join(vectors))
        template = template.replace(f"%{name}%", summed(paths, model))
    leftover = re.findall(r"%\w+(?::\w+)?%", template)
    if leftover:
        raise BenchError(f"no probe for {sorted(set(leftover))}")
    return template


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 -m benches.probe_deck DECK [POST_MODULE]")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    template = (ROOT / sys.argv[1]).read_text()

    # write the run deck with the corner's header and netlist
    title, body = template.split("\n", 1)
    body = expand(body, read_netlist(netlist)).replace("$ROOT", str(ROOT))
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}")

    # run it and pass its printed figures on
    print(f"simulating {sys.argv[1]} at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    text = run(folder, deck, float(os.environ["SIGNOFF_TEMP"]))
    for name, number in FIGURE.findall(text):
        print(f"{name} = {number}")
    if len(sys.argv) == 3:
        importlib.import_module(sys.argv[2])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        sys.exit(f"probe_deck: {error}")
