"""Linearity and level measurements."""

import numpy as np

from coord_measure.checks import finite_array, finite_scalar, same_length


def _pairs(amplitude, level, least):
    amplitude = finite_array(amplitude, "amplitude")
    level = finite_array(level, "level")
    same_length(amplitude, level, "amplitude", "level")
    if amplitude.size < least:
        raise ValueError(f"need at least {least} points, got {amplitude.size}")
    if np.ptp(amplitude) == 0:
        raise ValueError("every amplitude is the same, so no line can be fitted")
    return amplitude, level


def line_fit(amplitude, level):
    """Least-squares slope and intercept of level against amplitude."""
    amplitude, level = _pairs(amplitude, level, 2)
    slope, intercept = np.polyfit(amplitude, level, 1)
    return float(slope), float(intercept)


def conformance(amplitude, level):
    """Input-referred error of each level from its least-squares line, in dB.

    The error at amplitude A is 20 log10((V - b) / (k A)) with slope k and
    intercept b from line_fit. error_db is the largest magnitude of these.
    """
    amplitude, level = _pairs(amplitude, level, 3)
    slope, intercept = line_fit(amplitude, level)

    # Reject levels at or below the intercept
    above = level - intercept
    ideal = slope * amplitude
    if np.any(above <= 0):
        raise ValueError(f"level at or below the intercept {intercept:.6g}: {level.tolist()}")
    if np.any(ideal <= 0):
        raise ValueError(f"slope {slope:.6g} times an amplitude is not positive")

    errors_db = 20 * np.log10(above / ideal)
    return {
        "slope": slope,
        "intercept": intercept,
        "errors_db": errors_db,
        "error_db": float(np.max(np.abs(errors_db))),
    }


def db_deviation(value, reference):
    """20 log10(value / reference) for positive value and reference."""
    value = finite_scalar(value, "value")
    reference = finite_scalar(reference, "reference")
    if value <= 0 or reference <= 0:
        raise ValueError(f"value {value:.6g} and reference {reference:.6g} must be positive")
    return float(20 * np.log10(value / reference))


def worst_db_deviation(values, reference):
    """Largest |db_deviation| of values from reference, in dB (never negative)."""
    values = finite_array(values, "values")
    return max(abs(db_deviation(value, reference)) for value in values)
