"""Model sweep known-answer tests."""

import math

import numpy as np
import pytest

from scripts.model_sweep import conformance_from_line, interpolated_parameters, quadratic_through

FITTED = (-40.0, 27.0, 85.0)


def parabola(temperature):
    return 2.0 - 0.03 * temperature + 4e-4 * temperature ** 2


def test_quadratic_through_exact_at_the_fits():
    values = [parabola(t) for t in FITTED]
    for temperature, value in zip(FITTED, values):
        assert quadratic_through(FITTED, values, temperature) == value


@pytest.mark.parametrize("temperature", [-35.0, 0.0, 50.0, 80.0])
def test_quadratic_through_reproduces_a_parabola(temperature):
    values = [parabola(t) for t in FITTED]
    assert quadratic_through(FITTED, values, temperature) == pytest.approx(parabola(temperature), rel=1e-12)


def test_quadratic_through_known_value():
    # through (0, 0), (1, 1), (2, 4) the quadratic is t squared
    assert quadratic_through([0, 1, 2], [0, 1, 4], 1.5) == pytest.approx(2.25, rel=1e-12)
    assert quadratic_through([2, 0, 1], [4, 0, 1], 0.5) == pytest.approx(0.25, rel=1e-12)


def test_quadratic_through_negative_values_keep_their_sign():
    assert quadratic_through([0, 1, 2], [0, -1, -4], 1.5) == pytest.approx(-2.25, rel=1e-12)


@pytest.mark.parametrize("temperatures, values, temperature", [
    ([-40, 85], [1, 2], 0),
    ([-40, 27, 85, 125], [1, 2, 3, 4], 0),
    ([-40, 27, 85], [1, 2], 0),
    ([-40, 27, math.nan], [1, 2, 3], 0),
    ([-40, 27, 85], [1, math.nan, 3], 0),
    ([-40, 27, 85], [1, 2, 3], math.nan),
    ([-40, 27, 27], [1, 2, 3], 0),
    ([-40, 27, 85], [1, 2, 3], 90),
    ([-40, 27, 85], [1, 2, 3], "warm"),
])
def test_quadratic_through_rejects_bad_input(temperatures, values, temperature):
    with pytest.raises(ValueError):
        quadratic_through(temperatures, values, temperature)


def fits_of(r3, agnd_offset):
    return {t: {"r3": r, "agnd_offset": a} for t, r, a in zip(FITTED, r3, agnd_offset)}


def test_interpolated_parameters_each_by_its_own_quadratic():
    fits = fits_of([parabola(t) for t in FITTED], [-1e-3, 2e-3, 5e-3])
    result = interpolated_parameters(fits, 27)
    assert result == {"r3": parabola(27), "agnd_offset": 2e-3}
    result = interpolated_parameters(fits, 0)
    assert result["r3"] == pytest.approx(parabola(0), rel=1e-12)
    assert result["agnd_offset"] == pytest.approx(
        quadratic_through(FITTED, [-1e-3, 2e-3, 5e-3], 0), rel=1e-12)


def test_interpolated_parameters_signed_may_go_negative():
    fits = fits_of([50e3, 58e3, 62e3], [-4e-3, -1e-3, 1e-3])
    assert interpolated_parameters(fits, -40)["agnd_offset"] == -4e-3


def test_interpolated_parameters_refuses_non_positive():
    # (t - 60)^2 - 100 is positive at the fits and -100 at 60 C
    fits = fits_of([9900.0, 989.0, 525.0], [0, 0, 0])
    assert interpolated_parameters(fits, 45)["r3"] == pytest.approx(125.0, rel=1e-12)
    with pytest.raises(ValueError, match="r3"):
        interpolated_parameters(fits, 60)


@pytest.mark.parametrize("fits", [
    {-40.0: {"r3": 1.0}, 85.0: {"r3": 2.0}},
    {-40.0: {"r3": 1.0}, 27.0: {"r3": 1.5}, 85.0: {"r4": 2.0}},
    {-40.0: {"r3": 1.0}, 27.0: {"r3": math.nan}, 85.0: {"r3": 2.0}},
])
def test_interpolated_parameters_rejects_bad_fits(fits):
    with pytest.raises(ValueError):
        interpolated_parameters(fits, 0)


def test_conformance_from_line_known_errors():
    slope, intercept = 2.0, 0.1
    amplitudes = np.array([0.01, 0.02, 0.05, 0.1])
    # levels at twice, exactly, and half the line's rise above the intercept
    levels = intercept + slope * amplitudes * np.array([2.0, 1.0, 0.5, 10 ** (-3 / 20)])
    errors = conformance_from_line(amplitudes, levels, slope, intercept)
    assert errors == pytest.approx([20 * math.log10(2), 0.0, -20 * math.log10(2), -3.0], abs=1e-9)


def test_conformance_from_line_empty_at_or_below_intercept():
    errors = conformance_from_line([0.005, 0.01, 0.1], [0.09, 0.1, 0.3], 2.0, 0.1)
    assert math.isnan(errors[0]) and math.isnan(errors[1])
    assert errors[2] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("amplitudes, levels, slope, intercept", [
    ([0.01, 0.02], [0.2], 2.0, 0.1),
    ([0.01, math.nan], [0.2, 0.3], 2.0, 0.1),
    ([0.01, 0.02], [0.2, math.nan], 2.0, 0.1),
    ([0.01, 0.02], [0.2, 0.3], math.nan, 0.1),
    ([0.01, 0.02], [0.2, 0.3], 2.0, math.nan),
    ([0.01, 0.02], [0.2, 0.3], -2.0, 0.1),
    ([0.01, 0.02], [0.2, 0.3], 0.0, 0.1),
    ([0.0, 0.02], [0.2, 0.3], 2.0, 0.1),
    ([], [], 2.0, 0.1),
])
def test_conformance_from_line_rejects_bad_input(amplitudes, levels, slope, intercept):
    with pytest.raises(ValueError):
        conformance_from_line(amplitudes, levels, slope, intercept)
