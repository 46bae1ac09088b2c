# Feedthrough tone fit

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .waveform import uniform


@dataclass
class ToneFit:
    amplitude: float
    phase: float
    offset: float
    slope: float
    residual_rms: float


def tone_fit(time, value, frequency, start, stop, points=None):
    """Least-squares fit of offset + ramp + A cos(wt + phase) over [start, stop]."""
    # Resample evenly so that dense time steps near edges do not weigh more
    if points is None:
        inside = int(np.count_nonzero((time >= start) & (time <= stop)))
        points = max(2000, 2 * inside)
    grid, values = uniform(time, value, start, stop, points)

    omega = 2 * np.pi * frequency
    centre = (start + stop) / 2
    basis = np.column_stack(
        (
            np.ones_like(grid),
            grid - centre,
            np.cos(omega * grid),
            np.sin(omega * grid),
        )
    )
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    offset, slope, cosine, sine = coefficients
    residual = values - basis @ coefficients
    return ToneFit(
        amplitude=float(np.hypot(cosine, sine)),
        phase=float(np.arctan2(-sine, cosine)),
        offset=float(offset),
        slope=float(slope),
        residual_rms=float(np.sqrt(np.mean(residual**2))),
    )


def attenuation_db(reference, output):
    """20 log10 of the reference tone amplitude over the output tone amplitude."""
    if not output.amplitude > 0:
        raise MeasurementError("output tone amplitude is zero")
    if not reference.amplitude > 0:
        raise MeasurementError("input tone amplitude is zero")
    return float(20 * np.log10(reference.amplitude / output.amplitude))


def residual_parts(reference, output):
    """In-phase and quadrature parts of the output tone, as fractions of the reference tone.

    The quadrature part is positive when the output leads the reference.
    """
    if not reference.amplitude > 0:
        raise MeasurementError("input tone amplitude is zero")
    ratio = output.amplitude / reference.amplitude
    angle = output.phase - reference.phase
    return float(ratio * np.cos(angle)), float(ratio * np.sin(angle))
