"""Model parameter fits from block runs."""

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import least_squares

from coord_measure.checks import finite_array, finite_scalar, same_length
from coord_measure.waveform import last_cycles


def _positive(array, name):
    if np.any(array <= 0):
        raise ValueError(f"{name} must be positive: {array.tolist()}")
    return array


def fundamental(time, value, frequency, cycles=10):
    """Peak amplitude of the component of value at frequency, over the last whole cycles."""
    frequency = finite_scalar(frequency, "frequency")
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    segment_time, segment_value = last_cycles(time, value, 1 / frequency, cycles)

    # Project on the carrier
    phasor = np.exp(-2j * np.pi * frequency * segment_time)
    span = segment_time[-1] - segment_time[0]
    component = 2 * trapezoid(segment_value * phasor, segment_time) / span
    return float(abs(component))


def compressed(gate, gm, knee, expand=np.inf):
    """Fundamental current of a transconductor with gm that compresses about the knee voltage and
    rises by gate / expand above it, so that an infinite expand voltage means no expansion."""
    gate = np.asarray(gate, dtype=float)
    return gm * gate * (1 + gate / expand) / np.sqrt(1 + (gate / knee) ** 2)


def fit_transconductance(gate, current):
    """gm, knee and expand voltages of compressed() from gate amplitudes and fundamental currents.

    A knee far above the gate amplitudes means no compression that the points can show; it is held
    at 100 times the largest gate amplitude. The expansion is fitted as 1 / expand from zero up, so
    that points without it give an infinite expand voltage. Three points or fewer fit gm and the
    knee alone.
    """
    gate = _positive(finite_array(gate, "gate"), "gate")
    current = _positive(finite_array(current, "current"), "current")
    same_length(gate, current, "gate", "current")
    if gate.size < 2:
        raise ValueError(f"need at least two points, got {gate.size}")
    ceiling = 100 * gate.max()
    free = 3 if gate.size >= 4 else 2

    # Fit in log so every point weighs its relative error
    def residual(parameters):
        gm, knee = np.exp(parameters[:2])
        expand = 1 / parameters[2] if free == 3 and parameters[2] > 0 else np.inf
        return np.log(compressed(gate, gm, knee, expand)) - np.log(current)

    start = [np.log(np.median(current / gate)), np.log(10 * gate.max()), 0.0][:free]
    bounds = ([-np.inf, np.log(gate.min() / 10), 0.0][:free], [np.inf, np.log(ceiling), 10 / gate.min()][:free])
    result = least_squares(residual, start, bounds=bounds)
    gm, knee = np.exp(result.x[:2])
    expand = 1 / result.x[2] if free == 3 and result.x[2] > 0 else np.inf
    return {"gm": float(gm), "knee": float(knee), "expand": float(expand),
            "worst_db": float(20 / np.log(10) * np.abs(result.fun).max())}


REFERENCE_CURRENT = 1e-6


def efficiency(current, coefficients, span):
    """Rectifier efficiency at peak currents into X, from the log-quadratic law.

    q = exp(c0 + c1 u + c2 u^2) with u = ln(current / 1 uA), continued on its end slopes outside
    span (the lowest and highest fitted currents), and the efficiency is q / sqrt(1 + q^2), so that
    it never passes 1.
    """
    c0, c1, c2 = coefficients
    low, high = np.log(np.asarray(span, dtype=float) / REFERENCE_CURRENT)
    u = np.log(np.asarray(current, dtype=float) / REFERENCE_CURRENT)
    edge = np.clip(u, low, high)
    log_q = c0 + c1 * edge + c2 * edge**2 + (c1 + 2 * c2 * edge) * (u - edge)

    # Take q / sqrt(1 + q^2) in logs, so that no q overflows
    return np.exp(-0.5 * np.logaddexp(0.0, -2 * log_q))


def _rectifier_points(current, mean):
    current = _positive(finite_array(current, "current"), "current")
    mean = _positive(finite_array(mean, "mean"), "mean")
    same_length(current, mean, "current", "mean")
    if np.any(mean >= 2 / np.pi * current):
        raise ValueError("a mean rectified current is at or above 2/pi of its peak current")
    return current, mean


def fit_efficiency(current, mean):
    """Coefficients and span of efficiency() from peak currents into X and mean rectified currents."""
    current, mean = _rectifier_points(current, mean)
    if current.size < 3 or np.unique(current).size < 3:
        raise ValueError(f"need at least three distinct currents, got {current.size}")
    span = (float(current.min()), float(current.max()))

    def residual(coefficients):
        return np.log(efficiency(current, coefficients, span)) - np.log(mean / (2 / np.pi * current))

    # Start from the square-law line through the points
    measured = mean / (2 / np.pi * current)
    u = np.log(current / REFERENCE_CURRENT)
    c1, c0 = np.polyfit(u, np.log(measured / np.sqrt(1 - measured**2)), 1)
    result = least_squares(residual, [c0, c1, 0.0])
    return {"coefficients": tuple(float(value) for value in result.x), "span": span,
            "worst_db": float(20 / np.log(10) * np.abs(result.fun).max())}


def fit_scale(current, mean, coefficients, span):
    """Current scale s that fits efficiency(s * current) to a band edge's points.

    The dead zone grows with frequency, so a band edge is read as the law at 2.4 GHz with the
    current into X scaled.
    """
    current, mean = _rectifier_points(current, mean)

    def residual(parameters):
        return np.log(efficiency(np.exp(parameters[0]) * current, coefficients, span)) \
            - np.log(mean / (2 / np.pi * current))

    result = least_squares(residual, [0.0])
    return {"scale": float(np.exp(result.x[0])), "worst_db": float(20 / np.log(10) * np.abs(result.fun).max())}


def output_network(frequency, r3, r4, ca, c3, rload, cload):
    """Impedances at A and at DCOUT for a current into A, over frequency.

    R3 returns A to AGND, R4 leads to DCOUT, and C3 with the next stage's cload and rload loads
    DCOUT. ca is the capacitance at A. Returns (za, zout), complex.
    """
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    load = 1 / (1 / rload + omega * (c3 + cload))
    za = 1 / (1 / r3 + omega * ca + 1 / (r4 + load))
    return za, za * load / (r4 + load)


def fit_output(frequency, za, zout, rload, cload):
    """R3, R4, ca and C3 of output_network() from impedances swept from near DC.

    R3 and R4 come from the lowest frequency, where the capacitances do not count. ca and C3 are then
    fitted to both impedances in relative terms, each at 1 fF or more. Both shape one pole, so their
    split is loosely held and their sum is the figure to trust.
    """
    frequency = _positive(finite_array(frequency, "frequency"), "frequency")
    za = finite_array(za, "za", dtype=complex)
    zout = finite_array(zout, "zout", dtype=complex)
    same_length(frequency, za, "frequency", "za")
    same_length(frequency, zout, "frequency", "zout")
    rload = finite_scalar(rload, "rload")
    cload = finite_scalar(cload, "cload")
    if rload <= 0 or cload < 0:
        raise ValueError(f"the load must have positive resistance and no negative capacitance, got {rload}, {cload}")
    if frequency.size < 3:
        raise ValueError(f"need at least three frequencies, got {frequency.size}")

    # Resistors from the lowest frequency
    lowest = np.argmin(frequency)
    a0, out0 = za[lowest].real, zout[lowest].real
    if not 0 < out0 < a0:
        raise ValueError(f"DC impedances at A ({a0:.6g}) and DCOUT ({out0:.6g}) are not in order")
    r4 = rload * (a0 - out0) / out0
    r3 = 1 / (1 / a0 - 1 / (r4 + rload))
    if r3 <= 0:
        raise ValueError(f"R3 from the DC impedances is not positive ({r3:.6g})")

    # Capacitances from the whole sweep
    def model(parameters):
        ca, c3 = np.exp(parameters)
        return output_network(frequency, r3, r4, ca, c3, rload, cload)

    def residual(parameters):
        model_a, model_out = model(parameters)
        return np.concatenate([np.log(np.abs(model_a / za)), np.angle(model_a / za),
                               np.log(np.abs(model_out / zout)), np.angle(model_out / zout)])

    result = least_squares(residual, np.log([1e-13, 1e-13]), bounds=(np.log(1e-15), np.log(1e-9)))
    ca, c3 = np.exp(result.x)
    model_a, model_out = model(result.x)
    worst = np.abs(20 * np.log10(np.abs(np.concatenate([model_a / za, model_out / zout])))).max()
    return {"r3": float(r3), "r4": float(r4), "ca": float(ca), "c3": float(c3), "worst_db": float(worst)}


def worst_db_difference(values, references):
    """Largest |20 log10(value / reference)| over pairs of positive levels, and where it falls."""
    values = _positive(finite_array(values, "values"), "values")
    references = _positive(finite_array(references, "references"), "references")
    same_length(values, references, "values", "references")
    differences = np.abs(20 * np.log10(values / references))
    index = int(np.argmax(differences))
    return float(differences[index]), index
