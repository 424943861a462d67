"""Waveform measurements."""

import numpy as np
from scipy.integrate import trapezoid

from coord_measure.checks import (
    finite_array,
    finite_scalar,
    same_length,
    strictly_increasing,
)


def read_columns(path, columns):
    """Read an ngspice wrdata file into an array of shape (rows, columns).

    wrdata writes the scale before every vector, so vectors a and b give the
    columns time, a, time, b. A complex vector takes two columns (real and
    imaginary) after its scale.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    # Parse every non-blank line
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number line: {line.strip()!r}") from error
        if len(row) != columns:
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        if not all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: NaN or inf in {line.strip()!r}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path} holds no data")
    return np.array(rows, dtype=float)


def _waveform(time, value):
    time = finite_array(time, "time")
    value = finite_array(value, "value")
    same_length(time, value, "time", "value")
    strictly_increasing(time, "time")
    return time, value


def last_cycles(time, value, period, cycles):
    """The record's last whole cycles of period, as (time, value) from an interpolated first sample."""
    time, value = _waveform(time, value)
    period = finite_scalar(period, "period")
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    count = finite_scalar(cycles, "cycles")
    if isinstance(cycles, bool) or not count.is_integer() or count < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")

    # Place the window on the record
    window = int(count) * period
    end = time[-1]
    start = end - window
    # Allow rounding when the record is exactly the window long
    if start < time[0] - 1e-9 * window:
        raise ValueError(
            f"record spans {end - time[0]:.6g} s, shorter than {cycles} cycles ({window:.6g} s)"
        )
    start = max(start, time[0])

    # Start from the interpolated first sample
    first = np.searchsorted(time, start, side="right")
    segment_time = np.concatenate(([start], time[first:]))
    segment_value = np.concatenate(([np.interp(start, time, value)], value[first:]))
    return segment_time, segment_value


def cycle_average(time, value, period, cycles=20):
    """Mean of value over the last whole cycles of period ending at the last sample."""
    segment_time, segment_value = last_cycles(time, value, period, cycles)
    return float(trapezoid(segment_value, segment_time) / (segment_time[-1] - segment_time[0]))


def fundamental(time, value, period, cycles=20, points=64):
    """Complex amplitude of the component at 1/period over the last whole cycles.

    The cycles are resampled onto a uniform grid of points a cycle, so that the
    Fourier sum holds on the simulator's uneven time steps. A cosine of
    amplitude A and phase p gives A exp(jp).
    """
    segment_time, segment_value = last_cycles(time, value, period, cycles)
    count = int(points)
    if count < 8:
        raise ValueError(f"points must be 8 or more, got {points!r}")

    # Resample and sum
    grid = segment_time[-1] - int(cycles) * period + (np.arange(int(cycles) * count) + 0.5) * period / count
    samples = np.interp(grid, segment_time, segment_value)
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * grid / period)))


def peak_to_peak(time, value, period, cycles=20):
    """Peak-to-peak swing of value over the last whole cycles of period."""
    segment_value = last_cycles(time, value, period, cycles)[1]
    return float(segment_value.max() - segment_value.min())


def settling_time(time, value, step_time, final, band=0.1):
    """Seconds after step_time until value stays within band * |final| of final."""
    time, value = _waveform(time, value)
    step_time = finite_scalar(step_time, "step_time")
    final = finite_scalar(final, "final")
    band = finite_scalar(band, "band")
    if not time[0] <= step_time < time[-1]:
        raise ValueError(f"step_time {step_time:.6g} s lies outside the record")
    if final == 0:
        raise ValueError("final is zero, so a relative band is undefined")
    if band <= 0:
        raise ValueError(f"band must be positive, got {band}")

    # Find the last sample outside the band
    limit = band * abs(final)
    error = value - final
    outside = np.flatnonzero(np.abs(error) > limit)
    if outside.size and outside[-1] == value.size - 1:
        raise ValueError(
            f"value ends {error[-1]:.6g} from final, outside the band of {limit:.6g}"
        )
    if not outside.size:
        return 0.0
    last = outside[-1]

    # Interpolate the crossing of the violated edge
    edge = final + limit if error[last] > 0 else final - limit
    slope = (value[last + 1] - value[last]) / (time[last + 1] - time[last])
    crossing = time[last] + (edge - value[last]) / slope
    return max(0.0, float(crossing - step_time))


def saturation_margin(voltage, saturation):
    """Least of |voltage| - |saturation| over a record, and |saturation| at that sample.

    voltage is a device's drain-source voltage and saturation the model's vdss, sample by sample.
    """
    voltage = finite_array(voltage, "voltage")
    saturation = finite_array(saturation, "saturation")
    same_length(voltage, saturation, "voltage", "saturation")

    # A vdss of zero everywhere means the vector was not the model's
    if not np.any(saturation):
        raise ValueError("saturation voltage is zero throughout")
    margin = np.abs(voltage) - np.abs(saturation)
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(abs(saturation[worst]))
