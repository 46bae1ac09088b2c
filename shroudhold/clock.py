# Clock edges and held samples

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

# The slowest corner swings the clock by 1.08 V.
MIN_SWING = 0.5

# held samples are read this long after the falling crossing, late in the 5 ns hold
SAMPLE_AT = 4.5e-9


def crossings(time, clock, min_swing=MIN_SWING):
    """Rising and falling crossings of the clock midpoint, linearly interpolated."""
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low < min_swing:
        raise MeasurementError(
            f"clk swings {high - low:.3g} V, less than {min_swing:.3g} V: no clock"
        )
    middle = (low + high) / 2

    # Locate the sign changes
    above = clock >= middle
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size == 0:
        raise MeasurementError("clk never crosses its midpoint")

    # Interpolate each crossing
    before, after = clock[change], clock[change + 1]
    start, stop = time[change], time[change + 1]
    at = start + (middle - before) * (stop - start) / (after - before)
    rising = above[change + 1]
    return at[rising], at[~rising]


def hold_phases(rising, falling):
    """Complete hold phases as rows (falling crossing, next rising crossing)."""
    following = np.searchsorted(rising, falling, side="right")
    complete = following < rising.size
    return np.column_stack((falling[complete], rising[following[complete]]))


def track_phases(rising, falling):
    """Complete track phases as rows (rising crossing, next falling crossing)."""
    return hold_phases(falling, rising)


@dataclass
class HeldRecord:
    instants: np.ndarray
    values: np.ndarray
    phases: np.ndarray


def held_samples(data, count, offset=SAMPLE_AT, clock="clk"):
    """Differential output at offset after the falling crossing of the last count holds."""
    time = data["time"]
    rising, falling = crossings(time, data[clock])
    phases = hold_phases(rising, falling)
    if len(phases) < count:
        raise MeasurementError(
            f"{len(phases)} complete hold phases, {count} needed"
        )
    phases = phases[-count:]

    # Keep every sample inside its hold
    length = phases[:, 1] - phases[:, 0]
    if (offset >= length).any():
        shortest = float(length.min())
        raise MeasurementError(
            f"sample offset {offset * 1e9:.4g} ns does not fit a hold of "
            f"{shortest * 1e9:.4g} ns"
        )

    differential = data["outp"] - data["outn"]
    values = np.interp(phases[:, 0] + offset, time, differential)
    return HeldRecord(instants=phases[:, 0], values=values, phases=phases)
