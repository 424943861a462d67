#!/usr/bin/env python3
"""Coord model bench: block runs, fitted parameters, and the model against the extracted core."""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from benches.probe_deck import expand
from benches.simulate import BenchError, run
from coord_measure import cycle_average, read_columns
from coord_measure.fitting import (
    compressed,
    fit_efficiency,
    fit_output,
    fit_scale,
    fit_transconductance,
    fundamental,
    worst_db_difference,
)

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "coord.va"
CARRIER = 2.4e9
BAND = (2.0e9, 2.4e9, 2.8e9)
MIRROR = 4
LOAD_OHM = 1e6
LOAD_FARAD = 0.5e-12
CYCLES = 20
BLOCK_CYCLES = 10
GM_STOP = "40n"
# AGND slews for about 100 ns when the R3 current steps from zero to full scale at slow, and holds
# node A at the rail meanwhile, so the injection runs last long enough for it to settle.
INJECT_STOP = "200n"

# expand voltage that stands for no expansion in the model card
EXPAND_NONE = 1e6

# test amplitudes of each range, peak volts at RFIN
RANGES = {
    "low": (0.02, 0.0356, 0.0632, 0.1125, 0.2),
    "high": (0.04, 0.0711, 0.1265, 0.2249, 0.4),
}

# transconductor runs, low range, from below the bottom of a range to a little past its top
# Points far past the top (the gate beyond 0.15 V) bend the compression fit inside the ranges.
GM_AMPLITUDES = (0.01, 0.03, 0.06, 0.1, 0.15, 0.2, 0.25)
GM_BAND_AMPLITUDE = 0.1

# currents injected into Y in place of the transconductor's, which gives up to about 180 uA
INJECTED = {
    2.4e9: (10e-6, 20e-6, 40e-6, 80e-6, 120e-6, 160e-6),
    2.0e9: (20e-6, 90e-6),
    2.8e9: (20e-6, 90e-6),
}


def tag(frequency):
    return f"{frequency / 1e9:.1f}".replace(".", "g")


class Runner:
    """Writes one deck a run folder and runs them in parallel workers."""

    def __init__(self, folder, header, netlist, temperature, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.netlist_text = netlist.read_text()
        self.temperature = temperature
        self.vdd = vdd
        self.workers = max(1, int(os.environ.get("COORD_WORKERS", os.cpu_count() or 1)))

    def deck(self, name, template, parameters, tokens=None, kit=True):
        title, body = (ROOT / "benches" / template).read_text().split("\n", 1)
        if "* probes in" in body:
            body = expand(body, self.netlist_text)
        body = body.replace("$ROOT", str(ROOT))
        for token, value in (tokens or {}).items():
            body = body.replace(f"@{token}@", str(value))
        if re.search(r"@\w+@", body):
            raise BenchError(f"{template}: a token is left in {name}")
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        lines = [title]
        if kit:
            lines += [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [".param " + " ".join(f"{key}={value}" for key, value in parameters.items())] if parameters else []
        (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)
        return folder

    def run_all(self, folders, kit=True):
        """Run every deck; a failure in any stops the bench."""
        temperature = self.temperature if kit else None

        def one(folder):
            return run(folder, folder / "run.sp", temperature)

        with concurrent.futures.ThreadPoolExecutor(self.workers) as pool:
            list(pool.map(one, folders))


def block_decks(runner, compare=True):
    """Decks of the block runs and of the core comparison, longest first."""
    decks = {}
    for range_name, amplitudes in (RANGES.items() if compare else ()):
        level = runner.vdd if range_name == "low" else 0
        for amplitude in amplitudes:
            decks[("core", range_name, amplitude)] = runner.deck(
                f"core-{range_name}-{amplitude}", "model_core.sp", {"amp": amplitude, "rangelevel": level})
    for amplitude in GM_AMPLITUDES:
        decks[("gm", CARRIER, amplitude)] = runner.deck(
            f"gm-{tag(CARRIER)}-{amplitude}", "model_gm.sp", {"amp": amplitude, "freq": CARRIER}, {"stop": GM_STOP})
    for frequency in (BAND[0], BAND[2]):
        decks[("gm", frequency, GM_BAND_AMPLITUDE)] = runner.deck(
            f"gm-{tag(frequency)}-{GM_BAND_AMPLITUDE}", "model_gm.sp",
            {"amp": GM_BAND_AMPLITUDE, "freq": frequency}, {"stop": GM_STOP})
    decks[("inject", CARRIER, 0.0)] = runner.deck(
        "inject-zero", "model_inject.sp", {"ipk": 0, "freq": CARRIER}, {"stop": INJECT_STOP})
    for frequency, currents in INJECTED.items():
        for current in currents:
            decks[("inject", frequency, current)] = runner.deck(
                f"inject-{tag(frequency)}-{current * 1e6:g}u", "model_inject.sp",
                {"ipk": current, "freq": frequency}, {"stop": INJECT_STOP})
    decks[("ac",)] = runner.deck("ac", "model_ac.sp", {}, {"vdd": runner.vdd})
    return decks


def read_ac(folder):
    """Divider ratio and input capacitance of each range, output impedances, AGND offset."""
    result = {}
    for range_name in RANGES:
        data = read_columns(folder / f"divider-{range_name}.txt", 9)
        frequency = data[:, 0]
        gate = data[:, 1] + 1j * data[:, 2]
        rfin = data[:, 4] + 1j * data[:, 5]
        current = -(data[:, 7] + 1j * data[:, 8])
        if not np.allclose(frequency, BAND, rtol=1e-6):
            raise BenchError(f"ac: divider frequencies {frequency.tolist()}")
        result[f"ratio_{range_name}"] = np.abs(gate / rfin)
        admittance = current / rfin
        result[f"cin_{range_name}"] = float((admittance.imag / (2 * np.pi * frequency))[1])
    output = read_columns(folder / "output.txt", 6)
    result["output"] = (output[:, 0], output[:, 1] + 1j * output[:, 2], output[:, 4] + 1j * output[:, 5])
    result["agnd_offset"] = float(read_columns(folder / "agnd.txt", 2)[0, 1])
    return result


def read_block(folder, columns):
    data = read_columns(folder / "run.txt", columns)
    return data[:, 0], data[:, 1::2].T


def fit(decks, vdd):
    """Model parameters from the block runs."""
    parameters = {}
    notes = {}

    # divider and input
    ac = read_ac(decks[("ac",)])
    for range_name in RANGES:
        for frequency, ratio in zip(BAND, ac[f"ratio_{range_name}"]):
            parameters[f"ratio_{range_name}_{tag(frequency)}"] = float(ratio)
        parameters[f"cin_{range_name}"] = ac[f"cin_{range_name}"]
    parameters["agnd_offset"] = ac["agnd_offset"]

    # transconductor at 2.4 GHz and the share of its current that reaches X
    # The share rises as the transconductor compresses, so compression is fitted to the current at X.
    gate, current, at_x, supply = [], [], [], {}
    for amplitude in GM_AMPLITUDES:
        time, (signal, into_x, gate_wave, vdd_current) = read_block(decks[("gm", CARRIER, amplitude)], 8)
        gate.append(fundamental(time, gate_wave, CARRIER, BLOCK_CYCLES))
        current.append(fundamental(time, signal, CARRIER, BLOCK_CYCLES))
        at_x.append(fundamental(time, into_x, CARRIER, BLOCK_CYCLES))
        supply[amplitude] = cycle_average(time, vdd_current, 1 / CARRIER, BLOCK_CYCLES)
    share = np.array(at_x) / np.array(current)
    small = np.argsort(gate)[:3]
    transconductor = fit_transconductance(gate, at_x)
    parameters["delivered_2g4"] = float(np.mean(share[small]))
    parameters["gm_2g4"] = transconductor["gm"] / parameters["delivered_2g4"]
    parameters["vknee"] = transconductor["knee"]
    parameters["vexpand"] = min(transconductor["expand"], EXPAND_NONE)
    notes["gm_fit_worst_db"] = transconductor["worst_db"]
    notes["delivered_spread_db"] = float(20 * np.log10(share.max() / share.min()))

    # gain and share at the band edges
    for frequency in (BAND[0], BAND[2]):
        time, (signal, into_x, gate_wave, _) = read_block(decks[("gm", frequency, GM_BAND_AMPLITUDE)], 8)
        swing = fundamental(time, gate_wave, frequency, BLOCK_CYCLES)
        amplitude = fundamental(time, signal, frequency, BLOCK_CYCLES)
        parameters[f"gm_{tag(frequency)}"] = amplitude / float(
            compressed(swing, 1.0, transconductor["knee"], parameters["vexpand"]))
        parameters[f"delivered_{tag(frequency)}"] = fundamental(time, into_x, frequency, BLOCK_CYCLES) / amplitude

    # rectifier against the current that reaches X from Y
    time, (zero_a, _, zero_supply) = read_block(decks[("inject", CARRIER, 0.0)], 6)
    izero = cycle_average(time, zero_a, 1 / CARRIER, BLOCK_CYCLES)
    parameters["izero"] = izero
    parameters["idd_zero"] = cycle_average(time, zero_supply, 1 / CARRIER, BLOCK_CYCLES)
    points = {}
    for frequency, currents in INJECTED.items():
        at_x, mean = [], []
        for injected in currents:
            time, (into_a, into_x, _) = read_block(decks[("inject", frequency, injected)], 6)
            at_x.append(fundamental(time, into_x, frequency, BLOCK_CYCLES))
            mean.append(MIRROR * (cycle_average(time, into_a, 1 / frequency, BLOCK_CYCLES) - izero))
        points[frequency] = (at_x, mean)
    law = fit_efficiency(*points[CARRIER])
    for name, value in zip(("efficiency_c0", "efficiency_c1", "efficiency_c2"), law["coefficients"]):
        parameters[name] = value
    parameters["efficiency_low"], parameters["efficiency_high"] = law["span"]
    notes["rectifier_fit_worst_2g4_db"] = law["worst_db"]
    for frequency in (BAND[0], BAND[2]):
        scale = fit_scale(*points[frequency], law["coefficients"], law["span"])
        parameters[f"scale_{tag(frequency)}"] = scale["scale"]
        notes[f"rectifier_fit_worst_{tag(frequency)}_db"] = scale["worst_db"]

    # I-to-V resistor and output pole with the next stage
    frequency, za, zout = ac["output"]
    output = fit_output(frequency, za, zout, LOAD_OHM, LOAD_FARAD)
    for name in ("r3", "r4", "ca", "c3"):
        parameters[name] = output[name]
    notes["output_fit_worst_db"] = output["worst_db"]

    # supply at full scale, low range
    parameters["mirror"] = MIRROR
    parameters["full_scale"] = RANGES["low"][-1]
    parameters["idd_full"] = supply[RANGES["low"][-1]] if RANGES["low"][-1] in supply else None
    if parameters["idd_full"] is None:
        raise BenchError("no transconductor run at the top of the low range for the full-scale supply")
    return parameters, notes


def model_card(parameters):
    return ".model coord_fitted coord " + " ".join(f"{name}={value:.8g}" for name, value in sorted(parameters.items()))


def model_deck(folder, parameters, osdi, vdd, range_name, amplitude, frequency, stop="220n"):
    """Write the model's deck at one point into folder and return the folder."""
    title, body = (ROOT / "benches" / "model_run.sp").read_text().split("\n", 1)
    body = body.replace("@osdi@", str(osdi)).replace("@stop@", stop)
    level = 0 if range_name == "low" else vdd
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(
        f"{title}\n.param vdd={vdd} amp={amplitude} freq={frequency} rangelevel={level}\n{body}{model_card(parameters)}\n")
    return folder


def model_decks(runner, parameters, osdi, points, stop="220n"):
    """Decks of the model at (range, amplitude, frequency) points."""
    return {
        (range_name, amplitude, frequency): model_deck(
            runner.folder / f"model-{range_name}-{amplitude}-{tag(frequency)}", parameters, osdi, runner.vdd,
            range_name, amplitude, frequency, stop)
        for range_name, amplitude, frequency in points
    }


def level(folder, frequency, columns):
    """V(DCOUT) - V(AGND) over the last carrier cycles of a run."""
    data = read_columns(folder / "run.txt", columns)
    return cycle_average(data[:, 0], data[:, 1], 1 / frequency, CYCLES)


def compile_model(folder):
    osdi = folder / "coord.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed on {SOURCE.name}: {result.stdout.strip()} {result.stderr.strip()}")
    return osdi


def divider_only(runner):
    """The model's divider ratios from the AC run alone, and the range step."""
    folder = runner.deck("ac", "model_ac.sp", {}, {"vdd": runner.vdd})
    runner.run_all([folder])
    ac = read_ac(folder)
    for range_name in RANGES:
        for frequency, ratio in zip(BAND, ac[f"ratio_{range_name}"]):
            print(f"parameter_ratio_{range_name}_{tag(frequency)} = {ratio:.6g}")
    step = 20 * math.log10(ac["ratio_low"][1] / ac["ratio_high"][1])
    print(f"range_step_db = {step:.4f}")


def main():
    mode = sys.argv[1:]
    if mode not in ([], ["--fit-only"], ["--divider-only"]):
        sys.exit("usage: python3 -m benches.model [--fit-only | --divider-only]")
    compare = not mode
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    runner = Runner(folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                    float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    if mode == ["--divider-only"]:
        divider_only(runner)
        return
    osdi = compile_model(folder)

    # block runs, and the core at the test amplitudes
    decks = block_decks(runner, compare)
    print(f"running {len(decks)} decks at {os.environ.get('SIGNOFF_CORNER', '?')} on {runner.workers} workers", flush=True)
    runner.run_all(list(decks.values()))

    # fit and print the parameters
    parameters, notes = fit(decks, runner.vdd)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=2, sort_keys=True) + "\n")
    for name, value in sorted(parameters.items()):
        print(f"parameter_{name} = {value:.6g}")
    for name, value in sorted(notes.items()):
        print(f"{name} = {value:.4f}")
    step = 20 * math.log10(parameters["ratio_low_2g4"] / parameters["ratio_high_2g4"])
    print(f"range_step_db = {step:.4f}")
    if not compare:
        return

    # model at the test amplitudes
    points = [(range_name, amplitude, CARRIER) for range_name, amplitudes in RANGES.items() for amplitude in amplitudes]
    models = model_decks(runner, parameters, osdi, points)
    runner.run_all(list(models.values()), kit=False)

    # compare
    model_levels, core_levels = [], []
    for range_name, amplitude, frequency in points:
        core = level(decks[("core", range_name, amplitude)], frequency, 2)
        model = level(models[(range_name, amplitude, frequency)], frequency, 4)
        core_levels.append(core)
        model_levels.append(model)
        label = f"{range_name}_{amplitude * 1e3:.1f}mv".replace(".", "p")
        print(f"core_{label} = {core:.6g}")
        print(f"model_{label} = {model:.6g}")
    worst, index = worst_db_difference(model_levels, core_levels)
    print(f"worst at {points[index][0]} range, {points[index][1] * 1e3:.1f} mV")
    print(f"agreement_db = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
