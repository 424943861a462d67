"""Loop stability measurements."""

import numpy as np

from coord_measure.checks import finite_array, same_length, strictly_increasing


def _loop_input(freq_hz, loop_gain):
    freq_hz = finite_array(freq_hz, "freq_hz")
    loop_gain = finite_array(loop_gain, "loop_gain", dtype=complex)
    same_length(freq_hz, loop_gain, "freq_hz", "loop_gain")
    strictly_increasing(freq_hz, "freq_hz")
    if freq_hz[0] <= 0:
        raise ValueError(f"freq_hz must be positive, starts at {freq_hz[0]:.6g}")
    return freq_hz, loop_gain


def phase_margin(freq_hz, loop_gain):
    """Phase margin in degrees at the first frequency where |T| falls through 1.

    loop_gain is the complex return ratio T with the closed loop A / (1 + T),
    so its real part is positive at the lowest frequency. The crossing is
    interpolated in log |T| against log f and the unwrapped phase follows it.
    """
    freq_hz, loop_gain = _loop_input(freq_hz, loop_gain)
    if loop_gain[0].real <= 0:
        raise ValueError(
            f"loop gain {loop_gain[0]:.6g} at the lowest frequency has no positive real part"
        )

    # Find the first fall through unity
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")
    if magnitude[0] < 1:
        raise ValueError(f"|T| starts below 1 ({magnitude[0]:.6g})")
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not falls.size:
        raise ValueError("|T| never falls through 1")
    index = falls[0]

    # Interpolate at the crossing in log f
    log_magnitude = np.log(magnitude[index : index + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    phase = np.degrees(np.unwrap(np.angle(loop_gain[: index + 2])))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180.0 + crossing_phase)


def crossing_margins(freq_hz, loop_gain):
    """Phase margin in degrees at every frequency where |T| crosses 1, rising or falling.

    Returns (margin, frequency) pairs in frequency order. A loop that is AC-coupled has |T|
    below 1 at both ends of the band, and so two crossings. The margin is 180 degrees less
    the magnitude of T's wrapped phase, with the crossing and the phase both interpolated
    in log |T| against log f.
    """
    freq_hz, loop_gain = _loop_input(freq_hz, loop_gain)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")

    # Interpolate each crossing in log f
    found = []
    for index in np.flatnonzero((magnitude[:-1] >= 1) != (magnitude[1:] >= 1)):
        log_magnitude = np.log(magnitude[index : index + 2])
        fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
        log_frequency = np.log(freq_hz[index : index + 2])
        crossing = float(np.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0])))
        pair = np.degrees(np.unwrap(np.angle(loop_gain[index : index + 2])))
        phase = (pair[0] + fraction * (pair[1] - pair[0]) + 180.0) % 360.0 - 180.0
        found.append((180.0 - abs(float(phase)), crossing))
    return found
