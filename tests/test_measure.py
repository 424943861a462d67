"""Measurement known-answer tests."""

import math

import numpy as np
import pytest

from coord_measure import (
    conformance,
    crossing_margins,
    cycle_average,
    db_deviation,
    fundamental,
    line_fit,
    phase_margin,
    read_columns,
    saturation_margin,
    settling_time,
    worst_db_deviation,
)

CARRIER_PERIOD = 1 / 2.4e9
TAU = 25e-9


def write_text(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def garbled_loop(freq, loop, case):
    """A loop-gain record spoiled in one of the ways both loop measurements must refuse."""
    freq, loop = freq.copy(), loop.copy()
    if case == "nan":
        loop[10] = np.nan
    elif case == "decreasing":
        freq = freq[::-1]
    elif case == "length":
        freq = freq[1:]
    elif case == "negative-freq":
        freq = freq - 2e3
    else:
        raise AssertionError(f"unknown case {case}")
    return freq, loop


def two_pole_loop(freq, gain, first_pole, second_pole):
    return gain / ((1 + 1j * freq / first_pole) * (1 + 1j * freq / second_pole))


# read_columns

def test_read_columns_wrdata_layout(tmp_path):
    path = write_text(
        tmp_path,
        " 0.00000000e+00  6.00000000e-01  0.00000000e+00  1.20000000e+00 \n"
        " 1.00000000e-10  6.50000000e-01  1.00000000e-10 -2.50000000e-04 \n"
        " 2.00000000e-10  7.00000000e-01  2.00000000e-10  1.19000000e+00 \n"
        "\n",
    )
    data = read_columns(path, 4)
    assert data.shape == (3, 4)
    np.testing.assert_array_equal(data[:, 0], [0.0, 1e-10, 2e-10])
    np.testing.assert_array_equal(data[:, 1], [0.6, 0.65, 0.7])
    assert data[1, 3] == -2.5e-4


def test_read_columns_single_row_is_two_dimensional(tmp_path):
    path = write_text(tmp_path, "1e6 0.5 -0.25\n")
    data = read_columns(path, 3)
    assert data.shape == (1, 3)
    np.testing.assert_array_equal(data[0], [1e6, 0.5, -0.25])


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n  \n",
        "0.0 1.0 0.0 2.0\n1e-9 1.5 1e-9 garbage\n",
        "0.0 1.0 0.0 2.0\nno data here\n",
        "0.0 1.0 0.0 nan\n",
        "0.0 1.0 0.0 -nan\n",
        "0.0 inf 0.0 2.0\n",
        "0.0 1.0 0.0 2.0\n1e-9 1.5 1e-9\n",
        "0.0 1.0\n1e-9 1.5\n",
        "time v(out) time i(vdd)\n0.0 1.0 0.0 2.0\n",
    ],
    ids=[
        "empty",
        "blank",
        "garbled-field",
        "garbled-line",
        "nan",
        "negative-nan",
        "inf",
        "short-line",
        "two-columns",
        "header",
    ],
)
def test_read_columns_rejects_bad_file(tmp_path, text):
    path = write_text(tmp_path, text)
    with pytest.raises(ValueError):
        read_columns(path, 4)


def test_read_columns_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_columns(tmp_path / "absent.txt", 4)


# cycle_average

def test_cycle_average_sine_gives_offset():
    # Jitter the steps as a transient run would
    rng = np.random.default_rng(7)
    steps = CARRIER_PERIOD / 200 * rng.uniform(0.5, 1.5, 25 * 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    value = 0.3 + 0.1 * np.sin(2 * np.pi * (time - time[-1]) / CARRIER_PERIOD)

    # A half-cycle error would shift the mean by about 1.6 mV
    assert cycle_average(time, value, CARRIER_PERIOD) == pytest.approx(0.3, abs=1e-5)


def test_cycle_average_uses_last_cycles():
    time = np.linspace(0, 40 * CARRIER_PERIOD, 40 * 100 + 1)
    offset = np.where(time < 10 * CARRIER_PERIOD, 1.0, 0.3)
    value = offset + 0.05 * np.cos(2 * np.pi * time / CARRIER_PERIOD)
    assert cycle_average(time, value, CARRIER_PERIOD) == pytest.approx(0.3, abs=1e-6)


def test_cycle_average_interpolates_window_start():
    # Start the window between samples on a ramp, whose mean is exact
    time = np.linspace(0.0, 10.0, 34)
    assert cycle_average(time, time, 1.0, cycles=5) == pytest.approx(7.5, rel=1e-12)
    assert cycle_average(time, 2 * time, 0.5, cycles=3) == pytest.approx(18.5, rel=1e-12)


def test_cycle_average_accepts_record_of_exact_window():
    time = np.linspace(0, 20 * CARRIER_PERIOD, 2001)
    value = 0.2 + np.sin(2 * np.pi * time / CARRIER_PERIOD)
    assert cycle_average(time, value, CARRIER_PERIOD) == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize(
    "case",
    ["short", "decreasing", "repeated", "length", "nan", "inf-time", "period", "cycles", "fraction"],
)
def test_cycle_average_rejects_bad_input(case):
    time = np.linspace(0, 30 * CARRIER_PERIOD, 3001)
    value = np.sin(2 * np.pi * time / CARRIER_PERIOD)
    period = CARRIER_PERIOD
    cycles = 20
    if case == "short":
        cycles = 31
    elif case == "decreasing":
        time = time[::-1]
    elif case == "repeated":
        time[100] = time[99]
    elif case == "length":
        value = value[:-1]
    elif case == "nan":
        value[-5] = np.nan
    elif case == "inf-time":
        time[-1] = np.inf
    elif case == "period":
        period = -CARRIER_PERIOD
    elif case == "cycles":
        cycles = 0
    elif case == "fraction":
        cycles = 2.5
    with pytest.raises(ValueError):
        cycle_average(time, value, period, cycles)


# line_fit

def test_line_fit_exact_line():
    amplitude = np.array([0.02, 0.0356, 0.0632, 0.1125, 0.2])
    slope, intercept = line_fit(amplitude, 0.05 + 2.0 * amplitude)
    assert slope == pytest.approx(2.0, rel=1e-12)
    assert intercept == pytest.approx(0.05, abs=1e-12)


def test_line_fit_middle_deviation_moves_intercept():
    slope, intercept = line_fit([1.0, 2.0, 3.0], [1.0, 2.3, 3.0])
    assert slope == pytest.approx(1.0, rel=1e-12)
    assert intercept == pytest.approx(0.1, rel=1e-12)


@pytest.mark.parametrize(
    "amplitude, level",
    [
        ([1.0], [1.0]),
        ([1.0, 2.0, 3.0], [1.0, 2.0]),
        ([1.0, 2.0, 3.0], [1.0, np.nan, 3.0]),
        ([1.0, 2.0, np.inf], [1.0, 2.0, 3.0]),
        ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
        (["1.0", "x", "3.0"], [1.0, 2.0, 3.0]),
    ],
    ids=["one-point", "length", "nan", "inf", "one-amplitude", "garbled"],
)
def test_line_fit_rejects_bad_input(amplitude, level):
    with pytest.raises(ValueError):
        line_fit(amplitude, level)


# conformance

def test_conformance_exact_line_has_no_error():
    amplitude = np.array([0.04, 0.0711, 0.1265, 0.2249, 0.4])
    result = conformance(amplitude, 0.6 + 1.5 * amplitude)
    assert result["slope"] == pytest.approx(1.5, rel=1e-12)
    assert result["intercept"] == pytest.approx(0.6, rel=1e-12)
    np.testing.assert_allclose(result["errors_db"], 0.0, atol=1e-9)
    assert result["error_db"] == pytest.approx(0.0, abs=1e-9)


def test_conformance_one_point_deviation():
    # The fit of 1, 2.3, 3 is k = 1 and b = 0.1, so V - b = 0.9, 2.2, 2.9
    expected = 20 * np.log10([0.9, 1.1, 2.9 / 3])
    result = conformance([1.0, 2.0, 3.0], [1.0, 2.3, 3.0])
    np.testing.assert_allclose(result["errors_db"], expected, rtol=1e-10)
    assert result["error_db"] == pytest.approx(-20 * math.log10(0.9), rel=1e-10)


def test_conformance_is_input_referred():
    # Keep the fitted line exact with a deviation orthogonal to it
    amplitude = np.linspace(0.04, 0.4, 5)
    deviation = -0.004 * np.array([2.0, -1.0, -2.0, -1.0, 2.0])
    level = 0.6 + 1.0 * amplitude + deviation
    expected = 20 * np.log10(1 + deviation / amplitude)
    result = conformance(amplitude, level)
    assert result["slope"] == pytest.approx(1.0, rel=1e-10)
    assert result["intercept"] == pytest.approx(0.6, rel=1e-10)
    np.testing.assert_allclose(result["errors_db"], expected, rtol=1e-8)
    assert result["error_db"] == pytest.approx(-20 * math.log10(0.8), rel=1e-8)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["rising", "falling"])
def test_conformance_picks_worst_in_either_order(order):
    amplitude = np.array([1.0, 2.0, 3.0])[order]
    level = np.array([1.0, 2.3, 3.0])[order]
    result = conformance(amplitude, level)
    assert result["error_db"] == pytest.approx(0.9151498, abs=1e-6)
    np.testing.assert_allclose(
        result["errors_db"], (20 * np.log10([0.9, 1.1, 2.9 / 3]))[order], rtol=1e-10
    )


@pytest.mark.parametrize(
    "amplitude, level",
    [
        ([1.0, 2.0], [1.0, 2.0]),
        ([1.0, 2.0, 3.0], [3.0, 2.0, 1.0]),
        ([1.0, 2.0, 10.0], [0.1, 5.0, 5.0]),
        ([1.0, 2.0, 3.0], [1.0, np.nan, 3.0]),
        ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0]),
        ([1.0, "bad", 3.0], [1.0, 2.0, 3.0]),
    ],
    ids=["two-points", "falling-line", "below-intercept", "nan", "length", "garbled"],
)
def test_conformance_rejects_bad_input(amplitude, level):
    with pytest.raises(ValueError):
        conformance(amplitude, level)


# db_deviation and worst_db_deviation

def test_db_deviation_known_ratios():
    assert db_deviation(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert db_deviation(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    assert db_deviation(0.4 * 10 ** (1 / 20), 0.4) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize(
    "value, reference",
    [(0.0, 1.0), (-1.0, 1.0), (1.0, 0.0), (1.0, -2.0), (np.nan, 1.0), (1.0, np.inf), ("x", 1.0)],
    ids=["zero", "negative", "zero-reference", "negative-reference", "nan", "inf", "garbled"],
)
def test_db_deviation_rejects_bad_input(value, reference):
    with pytest.raises(ValueError):
        db_deviation(value, reference)


@pytest.mark.parametrize(
    "values, expected",
    [
        ([1.1, 0.8], -20 * math.log10(0.8)),
        ([0.8, 1.1], -20 * math.log10(0.8)),
        ([1.2, 0.95], 20 * math.log10(1.2)),
        ([0.95, 1.2], 20 * math.log10(1.2)),
        ([1.05, 0.7, 1.1], -20 * math.log10(0.7)),
    ],
    ids=["low-last", "low-first", "high-first", "high-last", "low-middle"],
)
def test_worst_db_deviation_picks_largest_magnitude(values, expected):
    assert worst_db_deviation(values, 1.0) == pytest.approx(expected, rel=1e-12)
    assert worst_db_deviation(0.4 * np.array(values), 0.4) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize(
    "values, reference",
    [([], 1.0), ([1.0, np.nan], 1.0), ([1.0, 0.0], 1.0), ([1.0, 1.1], -1.0), ([1.0, "x"], 1.0)],
    ids=["empty", "nan", "zero", "negative-reference", "garbled"],
)
def test_worst_db_deviation_rejects_bad_input(values, reference):
    with pytest.raises(ValueError):
        worst_db_deviation(values, reference)


# settling_time

def exponential_step(start, final, step_time=50e-9, length=400e-9, points=8001):
    time = np.linspace(0, length, points)
    elapsed = np.clip(time - step_time, 0, None)
    return time, final + (start - final) * np.exp(-elapsed / TAU)


def test_settling_step_down():
    time, value = exponential_step(2.0, 1.0)
    expected = TAU * math.log(10)
    assert settling_time(time, value, 50e-9, 1.0) == pytest.approx(expected, rel=1e-3)


def test_settling_step_up():
    # Band is 10% of the final 2, so the step settles at 0.2 away, after ln 5 tau
    time, value = exponential_step(1.0, 2.0)
    expected = TAU * math.log(5)
    assert settling_time(time, value, 50e-9, 2.0) == pytest.approx(expected, rel=1e-3)


def test_settling_negative_final_uses_magnitude():
    time, value = exponential_step(-2.0, -1.0)
    expected = TAU * math.log(10)
    assert settling_time(time, value, 50e-9, -1.0) == pytest.approx(expected, rel=1e-3)


def test_settling_takes_last_exit_above():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    value = np.array([2.0, 0.95, 1.3, 1.0, 1.0])
    assert settling_time(time, value, 0.0, 1.0) == pytest.approx(2 + 2 / 3, rel=1e-12)
    assert settling_time(time, value, 0.5, 1.0) == pytest.approx(2 + 2 / 3 - 0.5, rel=1e-12)


def test_settling_takes_last_exit_below():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    value = np.array([0.0, 1.05, 0.7, 1.0, 1.0])
    assert settling_time(time, value, 0.0, 1.0) == pytest.approx(2 + 2 / 3, rel=1e-12)


def test_settling_inside_band_from_step_is_zero():
    time = np.array([0.0, 1.0, 1.0 + 1e-12, 5.0])
    value = np.array([2.0, 2.0, 1.02, 1.0])
    assert settling_time(time, value, 1.0 + 1e-12, 1.0) == 0.0
    assert settling_time(time[2:], value[2:], time[2], 1.0) == 0.0


@pytest.mark.parametrize(
    "case",
    ["unsettled", "decreasing", "length", "nan", "step-late", "step-early", "final-zero", "band"],
)
def test_settling_rejects_bad_input(case):
    time, value = exponential_step(2.0, 1.0)
    step_time, final, band = 50e-9, 1.0, 0.1
    if case == "unsettled":
        time, value = exponential_step(2.0, 1.0, length=75e-9, points=501)
    elif case == "decreasing":
        time = time[::-1]
    elif case == "length":
        time = time[:-1]
    elif case == "nan":
        value[3000] = np.nan
    elif case == "step-late":
        step_time = 1e-6
    elif case == "step-early":
        step_time = -1e-9
    elif case == "final-zero":
        final = 0.0
    elif case == "band":
        band = -0.1
    with pytest.raises(ValueError):
        settling_time(time, value, step_time, final, band)


# phase_margin

def test_phase_margin_two_pole_loop():
    # Put the second pole at unity gain, so the margin is 135 - atan(f2 / f1)
    first_pole, second_pole = 1e6, 100e6
    gain = math.sqrt(2) * math.hypot(1, second_pole / first_pole)
    freq = np.logspace(3, 10, 701)
    loop = two_pole_loop(freq, gain, first_pole, second_pole)
    expected = 135 - math.degrees(math.atan(second_pole / first_pole))
    assert phase_margin(freq, loop) == pytest.approx(expected, abs=0.02)


def test_phase_margin_beyond_minus_180():
    # Cross unity with three poles at 70 degrees each, so the margin is -30
    pole = 10e6
    gain = math.cos(math.radians(70)) ** -3
    freq = np.logspace(4, 10, 601)
    loop = gain / (1 + 1j * freq / pole) ** 3
    assert phase_margin(freq, loop) == pytest.approx(-30.0, abs=0.05)


def test_phase_margin_takes_first_crossing():
    freq = np.array([1.0, 10.0, 100.0, 1000.0])
    magnitude = np.array([10.0, 0.1, 10.0, 0.1])
    phase = np.radians([-30.0, -110.0, -170.0, -175.0])
    loop = magnitude * np.exp(1j * phase)
    assert phase_margin(freq, loop) == pytest.approx(110.0, rel=1e-12)


@pytest.mark.parametrize(
    "case",
    ["never-falls", "starts-low", "inverted", "nan", "decreasing", "length", "negative-freq"],
)
def test_phase_margin_rejects_bad_input(case):
    freq = np.logspace(3, 10, 71)
    loop = two_pole_loop(freq, 1000.0, 1e6, 100e6)
    if case == "never-falls":
        loop = two_pole_loop(freq, 1e9, 1e6, 100e6)
    elif case == "starts-low":
        # Rise through unity before the fall, as a peaked loop would
        loop = loop * np.where(freq < 1e4, 1e-4, 1.0)
    elif case == "inverted":
        loop = -loop
    else:
        freq, loop = garbled_loop(freq, loop, case)
    with pytest.raises(ValueError):
        phase_margin(freq, loop)


# crossing_margins

def band_pass_loop(freq, gain, low, high):
    # AC-coupled loop: a zero at DC, a pole at low and two poles at high
    s = 1j * freq
    return gain * (s / low) / (1 + s / low) / (1 + s / high) ** 2


def test_crossing_margins_band_pass_loop():
    # With a mid-band gain g of sqrt(2), the low crossing is at low / sqrt(g^2 - 1) = low, where
    # the zero leads by 90 degrees and the pole lags by 45, so the margin is 180 - 45. The high
    # crossing is where (f / high)^2 = g - 1, with 2 atan(sqrt(g - 1)) of lag.
    freq = np.logspace(3, 12, 9001)
    loop = band_pass_loop(freq, math.sqrt(2), 1e4, 1e9)
    found = crossing_margins(freq, loop)
    assert len(found) == 2
    (low_margin, low_freq), (high_margin, high_freq) = found
    ratio = math.sqrt(math.sqrt(2) - 1)
    assert low_freq == pytest.approx(1e4, rel=2e-3)
    assert low_margin == pytest.approx(135.0, abs=0.1)
    assert high_freq == pytest.approx(1e9 * ratio, rel=2e-3)
    assert high_margin == pytest.approx(180.0 - 2 * math.degrees(math.atan(ratio)), abs=0.1)


def test_crossing_margins_keeps_frequency_order():
    freq = np.array([1.0, 10.0, 100.0, 1000.0])
    magnitude = np.array([0.1, 10.0, 10.0, 0.1])
    phase = np.radians([80.0, 20.0, -60.0, -150.0])
    found = crossing_margins(freq, magnitude * np.exp(1j * phase))
    assert [item[1] for item in found] == pytest.approx([math.sqrt(10.0), math.sqrt(1e5)], rel=1e-9)
    assert found[0][0] == pytest.approx(130.0, rel=1e-9)
    assert found[1][0] == pytest.approx(75.0, rel=1e-9)
    assert min(found)[0] == pytest.approx(75.0)

    # the same loop reflected in frequency puts the worse margin first
    reverse = crossing_margins(freq, (magnitude * np.exp(1j * phase))[::-1])
    assert reverse[0][0] == pytest.approx(75.0, rel=1e-9)
    assert min(reverse)[0] == pytest.approx(75.0)


def test_crossing_margins_none_when_below_unity():
    freq = np.logspace(3, 10, 71)
    assert crossing_margins(freq, two_pole_loop(freq, 0.5, 1e6, 100e6)) == []


@pytest.mark.parametrize("case", ["nan", "decreasing", "length", "negative-freq", "zero"])
def test_crossing_margins_rejects_bad_input(case):
    freq = np.logspace(3, 10, 71)
    loop = band_pass_loop(freq, 10.0, 1e4, 1e9)
    if case == "zero":
        loop[5] = 0
    else:
        freq, loop = garbled_loop(freq, loop, case)
    with pytest.raises(ValueError):
        crossing_margins(freq, loop)


# fundamental


def test_fundamental_amplitude_and_phase():
    time = np.linspace(0, 30 * CARRIER_PERIOD, 30 * 200 + 1)
    value = 0.3 + 2e-4 * np.cos(2 * np.pi * time / CARRIER_PERIOD - 0.5) + 5e-5 * np.cos(4 * np.pi * time / CARRIER_PERIOD)
    phasor = fundamental(time, value, CARRIER_PERIOD, 20)
    assert abs(phasor) == pytest.approx(2e-4, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.5, abs=1e-3)


def test_fundamental_uses_last_cycles():
    time = np.linspace(0, 30 * CARRIER_PERIOD, 30 * 200 + 1)
    amplitude = np.where(time < 10 * CARRIER_PERIOD, 1.0, 3.0)
    phasor = fundamental(time, amplitude * np.sin(2 * np.pi * time / CARRIER_PERIOD), CARRIER_PERIOD, 20)
    assert abs(phasor) == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("case", ["short", "nan", "length"])
def test_fundamental_rejects_bad_input(case):
    time = np.linspace(0, 30 * CARRIER_PERIOD, 3001)
    value = np.sin(2 * np.pi * time / CARRIER_PERIOD)
    cycles = 20
    if case == "short":
        cycles = 40
    elif case == "nan":
        value[5] = np.nan
    else:
        value = value[1:]
    with pytest.raises(ValueError):
        fundamental(time, value, CARRIER_PERIOD, cycles)


# saturation_margin


def test_saturation_margin_known_answer():
    phase = np.linspace(0, 2 * np.pi, 401)
    voltage = 0.25 - 0.15 * np.sin(phase)
    saturation = 0.12 + 0.02 * np.sin(phase)
    margin, at = saturation_margin(voltage, saturation)
    assert margin == pytest.approx(0.25 - 0.15 - 0.14, abs=1e-6)
    assert at == pytest.approx(0.14, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_saturation_margin_picks_least_in_either_order(order):
    voltage = np.array([0.30, 0.20, 0.25])[::order]
    saturation = np.array([0.10, 0.18, 0.05])[::order]
    margin, at = saturation_margin(voltage, saturation)
    assert margin == pytest.approx(0.02)
    assert at == pytest.approx(0.18)


def test_saturation_margin_reads_pmos_magnitudes():
    margin, at = saturation_margin(np.array([-0.3, -0.2]), np.array([-0.1, -0.15]))
    assert margin == pytest.approx(0.05)
    assert at == pytest.approx(0.15)


@pytest.mark.parametrize("voltage, saturation", [
    ([0.2, 0.3], [0.1]),
    ([0.2, np.nan], [0.1, 0.1]),
    ([], []),
    ([0.2, 0.3], [0.0, 0.0]),
])
def test_saturation_margin_rejects_bad_input(voltage, saturation):
    with pytest.raises(ValueError):
        saturation_margin(voltage, saturation)
