"""Class-AB pair law."""

import numpy as np

from coord_measure.checks import finite_array, finite_scalar
from coord_measure.waveform import cycle_average


def pair_law_rectified(time, current, quiescent, period, cycles=20):
    """Rectified current of a class-AB pair that follows its static law, i7 i8 = (quiescent / 2)^2.

    current is the pair's differential current i7 - i8 and quiescent the sum
    i7 + i8 at zero input. In weak inversion with equal drive on both gates the
    sum is sqrt(current^2 + quiescent^2), so the rectified current is the mean
    of that over the last whole cycles, less quiescent.
    """
    quiescent = finite_scalar(quiescent, "quiescent")
    if quiescent < 0:
        raise ValueError(f"quiescent must not be negative, got {quiescent}")
    total = np.sqrt(finite_array(current, "current") ** 2 + quiescent ** 2)
    return cycle_average(time, total, period, cycles) - quiescent
