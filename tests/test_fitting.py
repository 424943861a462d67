"""Model fit known-answer tests."""

import math

import numpy as np
import pytest
from scipy.linalg import null_space

from coord_measure.fitting import (
    REFERENCE_CURRENT,
    compressed,
    efficiency,
    fit_efficiency,
    fit_output,
    fit_scale,
    fit_transconductance,
    fundamental,
    output_network,
    worst_db_difference,
)

CARRIER = 2.4e9
GM = 0.6e-3
KNEE = 0.25
EXPAND = 0.3
GATES = np.array([0.01, 0.03, 0.1, 0.2, 0.3, 0.45])
LAW = (-5.2, 0.98, 0.03)
AT_X = np.array([5e-6, 10e-6, 20e-6, 30e-6, 50e-6, 80e-6])
LAW_SPAN = (5e-6, 80e-6)
EDGE_X = np.array([8e-6, 15e-6, 35e-6, 60e-6])
SWEEP = np.logspace(3, 7, 81)
NETWORK = {"r3": 58.5e3, "r4": 5e3, "ca": 300e-15, "c3": 120e-15}
LOAD_OHM = 1e6
LOAD_FARAD = 0.5e-12
NEPER_DB = 20 / math.log(10)
ORDERS = pytest.mark.parametrize(
    "order", [slice(None), slice(None, None, -1)], ids=["rising", "falling"]
)


def log_jacobian(function, parameters):
    """Derivatives of log |function| by the log of each parameter."""
    base = np.log(np.abs(function(*parameters)))
    columns = []
    for index in range(len(parameters)):
        nudged = list(parameters)
        nudged[index] *= 1 + 1e-6
        columns.append((np.log(np.abs(function(*nudged))) - base) / math.log1p(1e-6))
    return np.column_stack(columns)


def unseen_offsets(jacobian, size):
    """Log offsets orthogonal to a fit's Jacobian, the largest at size.

    They leave the fit where it was, so they come back as its residuals.
    """
    offsets = null_space(jacobian.T)[:, 0]
    return size * offsets / np.abs(offsets).max()


def network(frequency):
    return output_network(frequency, **NETWORK, rload=LOAD_OHM, cload=LOAD_FARAD)


def rectified(current, scale=1.0):
    return 2 / np.pi * current * efficiency(scale * current, LAW, LAW_SPAN)


# fundamental

def test_fundamental_recovers_amplitude_on_uneven_grid():
    # Jitter the steps as a transient run would
    rng = np.random.default_rng(3)
    steps = 1 / CARRIER / 200 * rng.uniform(0.5, 1.5, 30 * 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    phase = 2 * np.pi * CARRIER * time
    value = 0.6 + 0.08 * np.cos(phase + 0.7) + 0.02 * np.cos(3 * phase - 0.3)
    assert fundamental(time, value, CARRIER) == pytest.approx(0.08, rel=1e-3)


def test_fundamental_uses_last_cycles():
    time = np.linspace(0, 30 / CARRIER, 30 * 100 + 1)
    amplitude = np.where(time < 20 / CARRIER, 0.3, 0.08)
    value = amplitude * np.sin(2 * np.pi * CARRIER * time)
    assert fundamental(time, value, CARRIER, cycles=10) == pytest.approx(0.08, rel=1e-3)


def test_fundamental_accepts_record_of_exact_window():
    time = np.linspace(0, 10 / CARRIER, 1001)
    value = 0.2 + 0.05 * np.sin(2 * np.pi * CARRIER * time)
    assert fundamental(time, value, CARRIER) == pytest.approx(0.05, rel=1e-4)


@pytest.mark.parametrize(
    "case",
    [
        "short",
        "empty",
        "decreasing",
        "length",
        "nan",
        "frequency-zero",
        "frequency-nan",
        "cycles-zero",
        "cycles-fraction",
        "cycles-bool",
        "cycles-inf",
        "cycles-none",
    ],
)
def test_fundamental_rejects_bad_input(case):
    time = np.linspace(0, 12 / CARRIER, 1201)
    value = np.sin(2 * np.pi * CARRIER * time)
    frequency, cycles = CARRIER, 10
    if case == "short":
        cycles = 13
    elif case == "empty":
        time, value = time[:0], value[:0]
    elif case == "decreasing":
        time = time[::-1]
    elif case == "length":
        value = value[:-1]
    elif case == "nan":
        value[600] = np.nan
    elif case == "frequency-zero":
        frequency = 0.0
    elif case == "frequency-nan":
        frequency = np.nan
    elif case == "cycles-zero":
        cycles = 0
    elif case == "cycles-fraction":
        cycles = 2.5
    elif case == "cycles-bool":
        cycles = True
    elif case == "cycles-inf":
        cycles = math.inf
    elif case == "cycles-none":
        cycles = None
    with pytest.raises(ValueError):
        fundamental(time, value, frequency, cycles)


# compressed and fit_transconductance

def test_compressed_known_points():
    assert compressed(1e-3, GM, KNEE) == pytest.approx(GM * 1e-3, rel=1e-5)
    assert compressed(KNEE, GM, KNEE) == pytest.approx(GM * KNEE / math.sqrt(2), rel=1e-12)


def test_fit_transconductance_recovers_gm_and_knee():
    result = fit_transconductance(GATES, compressed(GATES, GM, KNEE))
    assert result["gm"] == pytest.approx(GM, rel=0.01)
    assert result["knee"] == pytest.approx(KNEE, rel=0.01)
    assert result["worst_db"] == pytest.approx(0.0, abs=1e-4)


def test_fit_transconductance_holds_knee_at_ceiling():
    result = fit_transconductance(GATES, GM * GATES)
    assert result["knee"] == pytest.approx(100 * GATES.max(), rel=1e-4)

    # Allow 1e-4 on gm, since the ceiling knee still bends the top point by 5e-5
    assert result["gm"] == pytest.approx(GM, rel=1e-4)


@ORDERS
def test_fit_transconductance_worst_db_in_either_order(order):
    gate = np.array([0.05, 0.2, 0.45])
    jacobian = log_jacobian(lambda gm, knee: compressed(gate, gm, knee), [GM, KNEE])
    offsets = unseen_offsets(jacobian, 0.05)
    current = compressed(gate, GM, KNEE) * np.exp(offsets)
    result = fit_transconductance(gate[order], current[order])
    assert result["gm"] == pytest.approx(GM, rel=1e-4)
    assert result["knee"] == pytest.approx(KNEE, rel=1e-4)
    assert result["worst_db"] == pytest.approx(0.05 * NEPER_DB, rel=1e-4)


def test_compressed_expands_by_gate_over_expand():
    assert compressed(EXPAND, GM, math.inf, EXPAND) == pytest.approx(2 * GM * EXPAND, rel=1e-12)
    assert compressed(1e-4, GM, KNEE, EXPAND) == pytest.approx(GM * 1e-4, rel=1e-3)


def test_fit_transconductance_recovers_an_expansion():
    result = fit_transconductance(GATES, compressed(GATES, GM, KNEE, EXPAND))
    assert result["gm"] == pytest.approx(GM, rel=0.01)
    assert result["knee"] == pytest.approx(KNEE, rel=0.01)
    assert result["expand"] == pytest.approx(EXPAND, rel=0.01)
    assert result["worst_db"] == pytest.approx(0.0, abs=1e-4)


def test_fit_transconductance_without_expansion_gives_infinite_expand():
    result = fit_transconductance(GATES, compressed(GATES, GM, KNEE))
    assert result["expand"] > 1e3 * GATES.max()


@ORDERS
def test_fit_transconductance_with_expansion_worst_db_in_either_order(order):
    gate = np.array([0.01, 0.05, 0.2, 0.45])
    jacobian = log_jacobian(lambda gm, knee, expand: compressed(gate, gm, knee, expand), [GM, KNEE, EXPAND])
    offsets = unseen_offsets(jacobian, 0.05)
    current = compressed(gate, GM, KNEE, EXPAND) * np.exp(offsets)
    result = fit_transconductance(gate[order], current[order])
    assert result["expand"] == pytest.approx(EXPAND, rel=1e-3)
    assert result["worst_db"] == pytest.approx(0.05 * NEPER_DB, rel=1e-3)


@pytest.mark.parametrize(
    "gate, current",
    [
        ([0.1, np.nan, 0.3], [1e-5, 2e-5, 3e-5]),
        ([0.1, 0.2, 0.3], [1e-5, 2e-5]),
        ([], []),
        ([0.1], [1e-5]),
        ([0.0, 0.2, 0.3], [1e-5, 2e-5, 3e-5]),
        ([0.1, 0.2, 0.3], [1e-5, -2e-5, 3e-5]),
        ([0.1, "x", 0.3], [1e-5, 2e-5, 3e-5]),
        ([[0.1, 0.2], [0.3, 0.4]], [[1e-5, 2e-5], [3e-5, 4e-5]]),
    ],
    ids=[
        "nan", "length", "empty", "one-point", "zero-gate", "negative-current", "garbled",
        "two-dimensional",
    ],
)
def test_fit_transconductance_rejects_bad_input(gate, current):
    with pytest.raises(ValueError):
        fit_transconductance(gate, current)


# efficiency, fit_efficiency and fit_scale

@pytest.mark.parametrize(
    "factor, slope, current",
    [(3.0, 0.0, 20e-6), (1.0, 1.0, 1e-6), (0.5, 1.0, 4e-6), (0.02, 1.5, 10e-6)],
    ids=["flat", "reference", "doubled", "steep"],
)
def test_efficiency_known_points(factor, slope, current):
    q = factor * (current / REFERENCE_CURRENT) ** slope
    value = efficiency(current, (math.log(factor), slope, 0.0), (1e-6, 100e-6))
    assert value == pytest.approx(q / math.sqrt(1 + q**2), rel=1e-12)


def test_efficiency_at_unity_q():
    value = efficiency(10e-6, (math.log(0.1), 1.0, 0.0), LAW_SPAN)
    assert value == pytest.approx(1 / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize(
    "current, end", [(1e-6, LAW_SPAN[0]), (400e-6, LAW_SPAN[1])], ids=["below", "above"]
)
def test_efficiency_continues_on_end_slope(current, end):
    c0, c1, c2 = LAW
    edge = math.log(end / REFERENCE_CURRENT)
    u = math.log(current / REFERENCE_CURRENT)
    log_q = c0 + c1 * edge + c2 * edge**2 + (c1 + 2 * c2 * edge) * (u - edge)
    q = math.exp(log_q)
    assert efficiency(current, LAW, LAW_SPAN) == pytest.approx(q / math.sqrt(1 + q**2), rel=1e-12)

    # Make sure the quadratic itself would have missed
    quadratic = math.exp(c0 + c1 * u + c2 * u**2)
    assert abs(math.log(quadratic / q)) > 0.05


def test_efficiency_never_passes_one():
    value = np.array([
        efficiency(REFERENCE_CURRENT, (log_q, 0.0, 0.0), LAW_SPAN) for log_q in range(-5, 351)
    ])
    assert np.all(value <= 1)
    assert np.all(np.diff(value) >= 0)
    assert value[-1] == 1.0


@pytest.mark.parametrize("log_q", [400.0, 800.0])
def test_efficiency_saturates_for_huge_q(log_q):
    value = efficiency(REFERENCE_CURRENT, (log_q, 0.0, 0.0), LAW_SPAN)
    assert value == pytest.approx(1.0, rel=1e-12)


def test_fit_efficiency_recovers_law():
    result = fit_efficiency(AT_X, rectified(AT_X))
    assert result["coefficients"] == pytest.approx(LAW, abs=1e-3)
    assert result["span"] == (AT_X.min(), AT_X.max())
    assert result["worst_db"] == pytest.approx(0.0, abs=1e-4)


@ORDERS
def test_fit_efficiency_worst_db_in_either_order(order):
    jacobian = log_jacobian(lambda c0, c1, c2: efficiency(AT_X, (c0, c1, c2), LAW_SPAN), list(LAW))
    offsets = unseen_offsets(jacobian, 0.05)
    mean = rectified(AT_X) * np.exp(offsets)
    result = fit_efficiency(AT_X[order], mean[order])
    assert result["coefficients"] == pytest.approx(LAW, abs=1e-4)
    assert result["span"] == (AT_X.min(), AT_X.max())
    assert result["worst_db"] == pytest.approx(0.05 * NEPER_DB, rel=1e-4)


@pytest.mark.parametrize(
    "current",
    [[10e-6, 40e-6], [10e-6, 10e-6, 40e-6, 40e-6]],
    ids=["two-points", "two-distinct"],
)
def test_fit_efficiency_needs_three_currents(current):
    current = np.array(current)
    with pytest.raises(ValueError):
        fit_efficiency(current, rectified(current))


@pytest.mark.parametrize("ratio", [1.0, 1.01], ids=["at", "above"])
def test_fit_efficiency_rejects_mean_at_ideal(ratio):
    mean = rectified(AT_X)
    mean[2] = ratio * 2 / np.pi * AT_X[2]
    with pytest.raises(ValueError):
        fit_efficiency(AT_X, mean)


@pytest.mark.parametrize("scale", [0.6, 1.7])
def test_fit_scale_recovers_scale(scale):
    result = fit_scale(EDGE_X, rectified(EDGE_X, scale=scale), LAW, LAW_SPAN)
    assert result["scale"] == pytest.approx(scale, abs=1e-4)
    assert result["worst_db"] == pytest.approx(0.0, abs=1e-4)


@ORDERS
def test_fit_scale_worst_db_in_either_order(order):
    jacobian = log_jacobian(lambda scale: efficiency(scale * EDGE_X, LAW, LAW_SPAN), [0.6])
    offsets = unseen_offsets(jacobian, 0.05)
    mean = rectified(EDGE_X, scale=0.6) * np.exp(offsets)
    result = fit_scale(EDGE_X[order], mean[order], LAW, LAW_SPAN)
    assert result["scale"] == pytest.approx(0.6, rel=1e-4)
    assert result["worst_db"] == pytest.approx(0.05 * NEPER_DB, rel=1e-4)


@pytest.mark.parametrize("ratio", [1.0, 1.01], ids=["at", "above"])
def test_fit_scale_rejects_mean_at_ideal(ratio):
    mean = rectified(EDGE_X, scale=0.6)
    mean[1] = ratio * 2 / np.pi * EDGE_X[1]
    with pytest.raises(ValueError):
        fit_scale(EDGE_X, mean, LAW, LAW_SPAN)


BAD_POINTS = pytest.mark.parametrize(
    "current, mean",
    [
        ([1e-5, np.nan, 4e-5], [2e-6, 4e-6, 8e-6]),
        ([1e-5, 2e-5, 4e-5], [2e-6, 4e-6]),
        ([], []),
        ([0.0, 2e-5, 4e-5], [2e-6, 4e-6, 8e-6]),
        ([-1e-5, 2e-5, 4e-5], [2e-6, 4e-6, 8e-6]),
        ([1e-5, 2e-5, 4e-5], [-2e-6, 4e-6, 8e-6]),
        ([1e-5, 2e-5, 4e-5], [2e-6, 0.0, 8e-6]),
        ([1e-5, "x", 4e-5], [2e-6, 4e-6, 8e-6]),
        ([[1e-5, 2e-5], [4e-5, 8e-5]], [[2e-6, 4e-6], [8e-6, 1.6e-5]]),
    ],
    ids=[
        "nan", "length", "empty", "zero-current", "negative-current", "negative-mean", "zero-mean",
        "garbled", "two-dimensional",
    ],
)


@BAD_POINTS
def test_fit_efficiency_rejects_bad_input(current, mean):
    with pytest.raises(ValueError):
        fit_efficiency(current, mean)


@BAD_POINTS
def test_fit_scale_rejects_bad_input(current, mean):
    with pytest.raises(ValueError):
        fit_scale(current, mean, LAW, LAW_SPAN)


# output_network and fit_output

def test_output_network_dc_divider():
    za, zout = network(np.array([1e-3]))
    a = 1 / (1 / NETWORK["r3"] + 1 / (NETWORK["r4"] + LOAD_OHM))
    assert za[0].real == pytest.approx(a, rel=1e-9)
    assert zout[0].real == pytest.approx(a * LOAD_OHM / (NETWORK["r4"] + LOAD_OHM), rel=1e-9)


def test_fit_output_recovers_network():
    result = fit_output(SWEEP, *network(SWEEP), LOAD_OHM, LOAD_FARAD)
    assert result["r3"] == pytest.approx(NETWORK["r3"], rel=1e-3)
    assert result["r4"] == pytest.approx(NETWORK["r4"], rel=1e-3)

    # Check only the sum, since ca and C3 shape one pole and their split is loosely held
    total = NETWORK["ca"] + NETWORK["c3"]
    assert result["ca"] + result["c3"] == pytest.approx(total, rel=0.02)
    assert result["worst_db"] == pytest.approx(0.0, abs=1e-3)


@ORDERS
def test_fit_output_worst_db_in_either_order(order):
    # Offset three magnitudes above the lowest frequency, which sets R3 and R4
    rows = [50, 81 + 60, 81 + 80]

    def magnitudes(ca, c3):
        za, zout = output_network(SWEEP, NETWORK["r3"], NETWORK["r4"], ca, c3, LOAD_OHM, LOAD_FARAD)
        return np.concatenate([za, zout])[rows]

    jacobian = log_jacobian(magnitudes, [NETWORK["ca"], NETWORK["c3"]])
    offsets = np.zeros(2 * SWEEP.size)
    offsets[rows] = unseen_offsets(jacobian, 0.05)
    za, zout = network(SWEEP)
    za = za * np.exp(offsets[:SWEEP.size])
    zout = zout * np.exp(offsets[SWEEP.size:])
    result = fit_output(SWEEP[order], za[order], zout[order], LOAD_OHM, LOAD_FARAD)
    assert result["r3"] == pytest.approx(NETWORK["r3"], rel=1e-3)
    assert result["r4"] == pytest.approx(NETWORK["r4"], rel=1e-3)
    assert result["worst_db"] == pytest.approx(0.05 * NEPER_DB, rel=1e-3)


@pytest.mark.parametrize(
    "case",
    [
        "nan",
        "za-length",
        "zout-length",
        "empty",
        "two-frequencies",
        "frequency-zero",
        "frequency-negative",
        "dc-out-of-order",
        "rload-nan",
        "rload-zero",
        "rload-negative",
        "cload-negative",
    ],
)
def test_fit_output_rejects_bad_input(case):
    frequency = SWEEP.copy()
    za, zout = network(frequency)
    rload, cload = LOAD_OHM, LOAD_FARAD
    if case == "nan":
        zout[40] = np.nan
    elif case == "za-length":
        za = za[1:]
    elif case == "zout-length":
        zout = zout[1:]
    elif case == "empty":
        frequency, za, zout = frequency[:0], za[:0], zout[:0]
    elif case == "two-frequencies":
        frequency, za, zout = frequency[:2], za[:2], zout[:2]
    elif case == "frequency-zero":
        frequency[0] = 0.0
    elif case == "frequency-negative":
        frequency[0] = -frequency[0]
    elif case == "dc-out-of-order":
        za, zout = zout, za
    elif case == "rload-nan":
        rload = np.nan
    elif case == "rload-zero":
        rload = 0.0
    elif case == "rload-negative":
        rload = -LOAD_OHM
    elif case == "cload-negative":
        cload = -LOAD_FARAD
    with pytest.raises(ValueError):
        fit_output(frequency, za, zout, rload, cload)


# worst_db_difference

@pytest.mark.parametrize(
    "values, expected, index",
    [
        ([1.1, 0.8], -20 * math.log10(0.8), 1),
        ([0.8, 1.1], -20 * math.log10(0.8), 0),
        ([1.2, 0.95], 20 * math.log10(1.2), 0),
        ([0.95, 1.2], 20 * math.log10(1.2), 1),
        ([1.05, 0.7, 1.1], -20 * math.log10(0.7), 1),
    ],
    ids=["low-last", "low-first", "high-first", "high-last", "low-middle"],
)
def test_worst_db_difference_picks_largest_magnitude(values, expected, index):
    references = np.array([0.4, 2.0, 30e-6])[: len(values)]
    worst, where = worst_db_difference(references * np.array(values), references)
    assert worst == pytest.approx(expected, rel=1e-12)
    assert where == index


@pytest.mark.parametrize(
    "values, references",
    [
        ([], []),
        ([1.0, np.nan], [1.0, 1.0]),
        ([1.0, 1.1], [1.0]),
        ([1.0, 0.0], [1.0, 1.0]),
        ([1.0, 1.1], [1.0, -1.0]),
        ([1.0, "x"], [1.0, 1.0]),
    ],
    ids=["empty", "nan", "length", "zero", "negative-reference", "garbled"],
)
def test_worst_db_difference_rejects_bad_input(values, references):
    with pytest.raises(ValueError):
        worst_db_difference(values, references)
