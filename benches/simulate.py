"""ngspice runs for the command benches."""

import os
import pathlib
import re
import subprocess
import time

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


def busy_cores():
    """Runnable tasks on the machine now, this process left out, from /proc/loadavg."""
    try:
        fields = pathlib.Path("/proc/loadavg").read_text().split()
        return max(0, int(fields[3].split("/")[0]) - 1)
    except (OSError, IndexError, ValueError) as error:
        raise BenchError(f"cannot read the run queue from /proc/loadavg: {error}") from error


def run_when_free(folder, decks, temperature=None, poll=2.0):
    """Run decks side by side on the cores that the rest of the machine leaves free.

    One deck always runs, so the bench moves on however busy the machine is. Returns
    each deck's checked log text.
    """
    cores = len(os.sched_getaffinity(0))
    waiting = list(decks)
    running = {}
    texts = {}
    while waiting or running:

        # start what the free cores allow
        while waiting and (not running or busy_cores() < cores):
            deck = waiting.pop(0)
            running[deck] = start(folder, deck)
            time.sleep(0.2)

        # collect finished runs
        time.sleep(poll)
        for deck, (process, log) in list(running.items()):
            code = process.poll()
            if code is None:
                continue
            del running[deck]
            if code != 0:
                for other, _ in running.values():
                    other.kill()
                    other.wait()
                raise BenchError(f"{log.name}: ngspice exited with {code}")
            texts[deck] = check_log(log, temperature)
    return texts
