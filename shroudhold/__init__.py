# shroudhold measurements

from .errors import MeasurementError
from .waveform import read, columns, segment, mean_over, peak_over
from .clock import crossings, hold_phases, track_phases, held_samples, HeldRecord
from .spectrum import (
    coherent_cycles,
    sfdr_db,
    sine_fit,
    sndr_db,
    signed_gain,
    lag,
    SineFit,
)
from .settling import settling_time
from .tone import tone_fit, attenuation_db, ToneFit
from .devices import extreme

__all__ = [
    "MeasurementError",
    "read",
    "columns",
    "segment",
    "mean_over",
    "peak_over",
    "crossings",
    "hold_phases",
    "track_phases",
    "held_samples",
    "HeldRecord",
    "coherent_cycles",
    "sfdr_db",
    "sine_fit",
    "sndr_db",
    "signed_gain",
    "lag",
    "SineFit",
    "settling_time",
    "tone_fit",
    "attenuation_db",
    "ToneFit",
    "extreme",
]
