# Worst device

import numpy as np

from .errors import MeasurementError


def extreme(values, largest=True):
    """Largest (or smallest) value over named arrays, with the name that holds it."""
    if not values:
        raise MeasurementError("no devices to compare")
    best_name, best_value = None, None
    for name, value in values.items():
        value = np.asarray(value, dtype=float)
        if value.size == 0:
            raise MeasurementError(f"{name} has no values")
        if not np.isfinite(value).all():
            raise MeasurementError(f"{name} holds a value that is not finite")
        candidate = float(value.max() if largest else value.min())
        if best_value is None or (candidate > best_value if largest else candidate < best_value):
            best_name, best_value = name, candidate
    return best_value, best_name
