"""Input checks."""

import numpy as np


def finite_array(values, name, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or inf")
    return array


def finite_scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    return number


def same_length(first, second, first_name, second_name):
    if first.size != second.size:
        raise ValueError(
            f"{first_name} has {first.size} points but {second_name} has {second.size}"
        )


def strictly_increasing(array, name):
    if array.size < 2:
        raise ValueError(f"{name} needs at least two points")
    if not np.all(np.diff(array) > 0):
        raise ValueError(f"{name} is not strictly increasing")
