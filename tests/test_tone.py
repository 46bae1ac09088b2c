# Feedthrough tone fit

import numpy as np
import pytest

from shroudhold import MeasurementError, attenuation_db, tone_fit
from shroudhold.tone import ToneFit, residual_parts

FREQUENCY = 47e6
WINDOW = 42.553e-9
HOLD = 100e-9
SKIP = 1e-9


def uneven_time(stop, seed=23):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(5e-12, 25e-12, int(stop / 15e-12) + 100))))
    return time[time < stop]


def held_output(time, tone, spurs=(), parts=None):
    """Offset, droop ramp, hold-step transient and a tone, all from the hold edge."""
    elapsed = np.clip(time - HOLD, 0, None)
    value = 0.21 - 6e-3 * elapsed / WINDOW + 20e-3 * np.exp(-elapsed / 0.15e-9)
    angle = 2 * np.pi * FREQUENCY * time
    if parts is None:
        value += tone * np.sin(angle + 0.9)
    else:
        # in-phase with the 0.5 V input sine, and leading it by a quarter period
        value += 0.5 * (parts[0] * np.sin(angle) + parts[1] * np.cos(angle))
    for frequency, amplitude in spurs:
        value += amplitude * np.sin(2 * np.pi * frequency * time + 2.1)
    return value


def fits(output_tone, spurs=(), frequency=FREQUENCY, parts=None):
    time = uneven_time(HOLD + 60e-9)
    start, stop = HOLD + SKIP, HOLD + SKIP + WINDOW
    source = tone_fit(time, 0.5 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, start, stop)
    output = tone_fit(time, held_output(time, output_tone, spurs, parts), frequency, start, stop)
    return source, output


@pytest.mark.parametrize("tone, expected", [(50e-6, 80.0), (100e-6, 73.98), (25e-6, 86.02)])
def test_known_injection_reads_back(tone, expected):
    source, output = fits(tone)
    measured = attenuation_db(source, output)
    print(
        f"injection {tone * 1e6:.0f} uV against 0.5 V: {measured:.3f} dB ({expected} expected), "
        f"ramp {output.slope * WINDOW * 1e3:.3f} mV over the window"
    )
    assert source.amplitude == pytest.approx(0.5, rel=1e-3)
    assert measured == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("spur", [(141e6, 50e-6), (100e6, 20e-6)], ids=["third_harmonic", "clock_rate"])
def test_spur_does_not_move_the_tone(spur):
    source, output = fits(50e-6, spurs=(spur,))
    measured = attenuation_db(source, output)
    print(f"injection -80 dB beside a {spur[1] * 1e6:.0f} uV spur at {spur[0] / 1e6:.0f} MHz: {measured:.3f} dB")
    assert measured == pytest.approx(80.0, abs=1.0)


def test_spur_reads_back_at_its_own_frequency():
    _, output = fits(50e-6, spurs=((141e6, 50e-6),), frequency=141e6)
    level = 20 * np.log10(output.amplitude / 50e-6)
    print(f"spur fitted at 141 MHz: {output.amplitude * 1e6:.2f} uV ({level:+.3f} dB from 50 uV)")
    assert level == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize(
    "parts",
    [(300e-6, 0.0), (-300e-6, 0.0), (0.0, 200e-6), (0.0, -200e-6), (120e-6, -40e-6), (-40e-6, 120e-6)],
    ids=["inphase", "inphase_negative", "quadrature", "quadrature_negative", "both", "both_swapped"],
)
def test_residual_parts_read_back(parts):
    source, output = fits(0.0, parts=parts)
    inphase, quadrature = residual_parts(source, output)
    print(
        f"injected {parts[0] * 1e6:+.0f} ppm in phase and {parts[1] * 1e6:+.0f} ppm in quadrature: "
        f"read {inphase * 1e6:+.2f} and {quadrature * 1e6:+.2f} ppm"
    )
    assert inphase == pytest.approx(parts[0], abs=2e-6)
    assert quadrature == pytest.approx(parts[1], abs=2e-6)


def test_residual_parts_refuse_zero_input():
    print("residual parts against an input tone of zero")
    silent = ToneFit(amplitude=0.0, phase=0.0, offset=0.0, slope=0.0, residual_rms=0.0)
    loud = ToneFit(amplitude=1e-4, phase=0.0, offset=0.0, slope=0.0, residual_rms=0.0)
    with pytest.raises(MeasurementError, match="zero"):
        residual_parts(silent, loud)


def test_attenuation_refuses_zero_tone():
    print("attenuation against an output tone of zero")
    silent = ToneFit(amplitude=0.0, phase=0.0, offset=0.0, slope=0.0, residual_rms=0.0)
    loud = ToneFit(amplitude=0.5, phase=0.0, offset=0.0, slope=0.0, residual_rms=0.0)
    with pytest.raises(MeasurementError, match="zero"):
        attenuation_db(loud, silent)


def test_window_outside_waveform_is_refused():
    print("a window that runs past the waveform")
    time = uneven_time(100e-9)
    with pytest.raises(MeasurementError, match="outside"):
        tone_fit(time, np.sin(time), FREQUENCY, 80e-9, 80e-9 + WINDOW)
