"""ngspice runs for the command benches."""

import os
import pathlib
import re
import subprocess

# One OpenMP thread that sleeps while idle: spinning threads slow runs side by side about ten times.
QUIET_THREADS = {"OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "passive"}

# log lines that void a run
FAULT = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file"
    r"|too (few|many) parameters for subcircuit|cannot open|could not find|no such vector",
    re.IGNORECASE | re.MULTILINE,
)
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def check_log(log, temperature=None):
    """Raise on any fault in an ngspice log, or when it ran at another temperature."""
    text = log.read_text(errors="replace")
    faults = [line.strip() for line in text.splitlines() if FAULT.search(line)]
    if faults:
        raise BenchError(f"{log.name}: {faults[0]}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", text)}
    if not temperatures:
        raise BenchError(f"{log.name}: no analysis ran")
    if temperature is not None and any(abs(value - temperature) > 0.01 for value in temperatures):
        raise BenchError(f"{log.name}: ran at {sorted(temperatures)} C, expected {temperature} C")
    return text


def start(folder, deck):
    """Start ngspice on a deck in folder. Returns the process and its log path."""
    log = folder / (pathlib.Path(deck).stem + ".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                   env={**os.environ, **QUIET_THREADS})
    return process, log


def run(folder, deck, temperature=None):
    """Run one deck to its end and return its checked log text."""
    process, log = start(folder, deck)
    code = process.wait()
    if code != 0:
        raise BenchError(f"{log.name}: ngspice exited with {code}")
    return check_log(log, temperature)


def run_side_by_side(folder, decks, temperature=None):
    """Start every deck at once, wait for all, and return each deck's checked log text."""
    jobs = {deck: start(folder, deck) for deck in decks}
    codes = {deck: process.wait() for deck, (process, log) in jobs.items()}
    texts = {}
    for deck, (process, log) in jobs.items():
        if codes[deck] != 0:
            raise BenchError(f"{log.name}: ngspice exited with {codes[deck]}")
        texts[deck] = check_log(log, temperature)
    return texts
