# Settling time

import numpy as np

from .errors import MeasurementError
from .waveform import segment


def settling_time(time, value, start, tolerance, final=None, later=None, stop=None):
    """Time from start to the last instant at which |value - final| exceeds tolerance.

    The final value is given, or else taken as the value at start + later.
    The search runs to stop, or to the end of the waveform.
    """
    if final is None:
        if later is None:
            raise MeasurementError("settling needs a final value or a time to take it")
        if start + later > time[-1]:
            raise MeasurementError(
                f"final value at {(start + later) * 1e9:.4g} ns lies past the waveform"
            )
        final = float(np.interp(start + later, time, value))
    stop = time[-1] if stop is None else stop
    times, values = segment(time, value, start, stop)

    # Find the last point outside the band
    error = np.abs(values - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(times) - 1:
        raise MeasurementError(
            f"still {error[-1] * 1e3:.4g} mV from final at {stop * 1e9:.4g} ns, "
            f"tolerance {tolerance * 1e3:.4g} mV"
        )

    # Interpolate the entry into the band
    edge = final + np.sign(values[last] - final) * tolerance
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - start)
