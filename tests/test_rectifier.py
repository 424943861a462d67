"""Known-answer tests of the fundamental, the swing and the pair law."""

import numpy as np
import pytest
from scipy.special import ellipe

from coord_measure import fundamental, pair_law_rectified, peak_to_peak

PERIOD = 1 / 2.4e9


def uneven_time(cycles=30, seed=3):
    # simulator-like uneven steps over whole cycles
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, cycles * 90)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time / time[-1] * cycles * PERIOD


def test_fundamental_of_cosine_with_offset_and_harmonic():
    time = uneven_time()
    omega = 2 * np.pi / PERIOD
    value = 0.4 + 0.3 * np.cos(omega * time + 0.7) + 0.05 * np.cos(2 * omega * time)
    result = fundamental(time, value, PERIOD)
    assert abs(result) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(result) == pytest.approx(0.7, abs=3e-3)


@pytest.mark.parametrize("sign, phase", [(1, -np.pi / 2), (-1, np.pi / 2)])
def test_fundamental_phase_of_sine_follows_its_sign(sign, phase):
    time = uneven_time()
    value = sign * 0.02 * np.sin(2 * np.pi * time / PERIOD)
    result = fundamental(time, value, PERIOD)
    assert abs(result) == pytest.approx(0.02, rel=2e-3)
    assert np.angle(result) == pytest.approx(phase, abs=3e-3)


def test_fundamental_reads_only_the_last_cycles():
    time = uneven_time(cycles=40)
    amplitude = np.where(time < 20 * PERIOD, 1.0, 0.25)
    value = amplitude * np.cos(2 * np.pi * time / PERIOD)
    assert abs(fundamental(time, value, PERIOD, cycles=20)) == pytest.approx(0.25, rel=2e-3)


@pytest.mark.parametrize("case", [
    dict(time=[], value=[]),
    dict(time=[0, 1e-9, 2e-9], value=[0, np.nan, 0]),
    dict(time=[0, 2e-9, 1e-9], value=[0, 1, 0]),
    dict(time=np.linspace(0, 5 * PERIOD, 200), value=np.zeros(200)),
])
def test_fundamental_rejects_bad_input(case):
    with pytest.raises(ValueError):
        fundamental(case["time"], case["value"], PERIOD)


def test_peak_to_peak_of_last_cycles():
    time = uneven_time(cycles=40)
    amplitude = np.where(time < 20 * PERIOD, 0.5, 0.1)
    value = 0.6 + amplitude * np.sin(2 * np.pi * time / PERIOD)
    assert peak_to_peak(time, value, PERIOD) == pytest.approx(0.2, rel=5e-3)


def test_peak_to_peak_rejects_short_record():
    time = np.linspace(0, 3 * PERIOD, 100)
    with pytest.raises(ValueError):
        peak_to_peak(time, np.sin(2 * np.pi * time / PERIOD), PERIOD)


def law(amplitude, quiescent):
    # mean of sqrt(I^2 sin^2 + Q^2) is (2 / pi) sqrt(I^2 + Q^2) E(m), m = I^2 / (I^2 + Q^2)
    total = amplitude ** 2 + quiescent ** 2
    return 2 / np.pi * np.sqrt(total) * ellipe(amplitude ** 2 / total) - quiescent


@pytest.mark.parametrize("amplitude, quiescent", [(12.5e-6, 7.5e-6), (150e-6, 7.5e-6), (2e-6, 9.6e-6)])
def test_pair_law_matches_elliptic_integral(amplitude, quiescent):
    time = uneven_time()
    current = amplitude * np.sin(2 * np.pi * time / PERIOD)
    result = pair_law_rectified(time, current, quiescent, PERIOD)
    assert result == pytest.approx(law(amplitude, quiescent), rel=2e-3)


def test_pair_law_limits():
    time = uneven_time()
    sine = np.sin(2 * np.pi * time / PERIOD)
    # no quiescent current gives the full-wave mean, a large one the square law
    assert pair_law_rectified(time, 1e-4 * sine, 0.0, PERIOD) == pytest.approx(2e-4 / np.pi, rel=2e-3)
    assert pair_law_rectified(time, 1e-7 * sine, 1e-5, PERIOD) == pytest.approx(1e-14 / 4e-5, rel=5e-3)


def test_pair_law_is_even_in_the_current():
    time = uneven_time()
    current = 3e-5 * np.sin(2 * np.pi * time / PERIOD) + 1e-5 * np.sin(4 * np.pi * time / PERIOD)
    assert pair_law_rectified(time, current, 5e-6, PERIOD) == pytest.approx(
        pair_law_rectified(time, -current, 5e-6, PERIOD), rel=1e-9)


@pytest.mark.parametrize("quiescent", [-1e-6, np.nan, "garbled"])
def test_pair_law_rejects_bad_quiescent(quiescent):
    time = uneven_time()
    with pytest.raises(ValueError):
        pair_law_rectified(time, np.sin(2 * np.pi * time / PERIOD), quiescent, PERIOD)
