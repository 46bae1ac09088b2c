# Coherent spectra and sine fits

import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError


def coherent_cycles(frequency, rate, count):
    """Whole input cycles in count samples at rate, checked for coherence."""
    cycles = frequency * count / rate
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-6 * cycles:
        raise MeasurementError(
            f"{frequency:.9g} Hz at {rate:.9g} S/s gives {cycles:.6g} cycles in "
            f"{count} samples, not a whole number"
        )
    if math.gcd(whole, count) != 1:
        raise MeasurementError(
            f"{whole} cycles share a factor with {count} samples, so the record "
            "repeats codes"
        )
    if 2 * whole >= count:
        raise MeasurementError(f"{whole} cycles in {count} samples lies past Nyquist")
    return whole


def power_spectrum(samples):
    """One-sided power of each bin from DC to Nyquist."""
    count = len(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2 / count**2
    power[1 : (count + 1) // 2] *= 2
    return power


def sfdr_db(samples, cycles):
    """Fundamental bin power over the largest other bin, DC left out."""
    power = power_spectrum(np.asarray(samples, dtype=float))
    if not 0 < cycles < len(power):
        raise MeasurementError(f"bin {cycles} lies outside the spectrum")
    spurs = np.delete(power, [0, cycles])
    if spurs.size == 0:
        raise MeasurementError("too few samples for a spurious bin")
    largest = float(spurs.max())
    if not (power[cycles] > 0 and largest > 0):
        raise MeasurementError("fundamental or spurious power is zero")
    return float(10 * np.log10(power[cycles] / largest))


@dataclass
class SineFit:
    amplitude: float
    phase: float
    offset: float
    residual: np.ndarray

    def sndr_db(self):
        noise = float(np.mean(self.residual**2))
        if not noise > 0:
            raise MeasurementError("fit residual is zero, SNDR is unbounded")
        return float(10 * np.log10(self.amplitude**2 / 2 / noise))


def sine_fit(time, values, frequency):
    """Three-parameter least-squares fit of offset + A cos(wt + phase)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(values) < 4:
        raise MeasurementError(f"{len(values)} points are too few for a sine fit")
    omega = 2 * np.pi * frequency
    basis = np.column_stack((np.cos(omega * time), np.sin(omega * time), np.ones_like(time)))
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return SineFit(
        amplitude=float(np.hypot(cosine, sine)),
        phase=float(np.arctan2(-sine, cosine)),
        offset=float(offset),
        residual=values - basis @ (cosine, sine, offset),
    )


def sndr_db(time, values, frequency):
    """Fitted sine power over the mean square of the fit residual."""
    return sine_fit(time, values, frequency).sndr_db()


def signed_gain(output, reference):
    """Least-squares slope of output against reference, means removed."""
    output = np.asarray(output, dtype=float) - np.mean(output)
    reference = np.asarray(reference, dtype=float) - np.mean(reference)
    spread = float(np.sum(reference**2))
    if not spread > 0:
        raise MeasurementError("reference does not move, gain is undefined")
    return float(np.sum(output * reference) / spread)


def lag(reference, output, frequency, sign=1.0):
    """Time by which output lags reference, from their fitted phases.

    A negative sign compares the output with the inverted reference.
    The result is wrapped into half an input period either side of zero.
    """
    turn = reference.phase - output.phase
    if sign < 0:
        turn += np.pi
    turn = (turn + np.pi) % (2 * np.pi) - np.pi
    return float(turn / (2 * np.pi * frequency))
