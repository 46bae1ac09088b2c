# Coherent spectrum, sine fit and gain

import numpy as np
import pytest

from shroudhold import MeasurementError, coherent_cycles, lag, sfdr_db, signed_gain, sine_fit, sndr_db

RATE = 100e6
COUNT = 64


def record(cycles, amplitude=0.475, phase=0.4, harmonics=(), noise=0.0, count=COUNT, seed=5):
    """Held samples of a coherent sine with harmonics given as (order, dBc)."""
    index = np.arange(count)
    angle = 2 * np.pi * cycles * index / count + phase
    values = amplitude * np.cos(angle) + 0.012
    for order, level in harmonics:
        values += amplitude * 10 ** (level / 20) * np.cos(order * angle + 1.1)
    if noise:
        values += np.random.default_rng(seed).normal(0.0, noise, count)
    return index / RATE, values


@pytest.mark.parametrize("frequency, cycles", [(10.9375e6, 7), (48.4375e6, 31)])
def test_coherent_cycles(frequency, cycles):
    print(f"coherence of {frequency / 1e6} MHz in {COUNT} samples")
    assert coherent_cycles(frequency, RATE, COUNT) == cycles


@pytest.mark.parametrize(
    "frequency, message",
    [(10e6, "not a whole number"), (12.5e6, "share a factor"), (51.5625e6, "past Nyquist")],
)
def test_coherent_cycles_refuse(frequency, message):
    print(f"incoherent or aliased input at {frequency / 1e6} MHz")
    with pytest.raises(MeasurementError, match=message):
        coherent_cycles(frequency, RATE, COUNT)


@pytest.mark.parametrize("cycles", [7, 31])
@pytest.mark.parametrize(
    "harmonics",
    [((3, -65.0), (2, -72.0)), ((2, -65.0), (3, -72.0))],
    ids=["third_worst", "second_worst"],
)
def test_sfdr_reads_largest_spur(cycles, harmonics):
    _, values = record(cycles, harmonics=harmonics, noise=2e-6)
    measured = sfdr_db(values, cycles)
    print(f"SFDR with spurs {harmonics} at {cycles} cycles: {measured:.3f} dB (65 expected)")
    assert measured == pytest.approx(65.0, abs=0.5)


def test_sfdr_sees_a_spur_at_nyquist():
    _, values = record(7, harmonics=())
    values = values + 0.475 * 10 ** (-61 / 20) * np.cos(np.pi * np.arange(COUNT))
    measured = sfdr_db(values, 7)
    print(f"SFDR with a -61 dBc tone in the Nyquist bin: {measured:.3f} dB")
    assert measured == pytest.approx(61.0 - 20 * np.log10(np.sqrt(2)), abs=0.05)


def test_sndr_with_known_noise():
    count, cycles, noise = 4096, 1021, 0.5e-3
    time, values = record(cycles, noise=noise, count=count)
    expected = 10 * np.log10(0.475**2 / 2 / noise**2)
    measured = sndr_db(time, values, cycles * RATE / count)
    print(f"SNDR with {noise * 1e3} mV rms noise: {measured:.3f} dB ({expected:.3f} expected)")
    assert measured == pytest.approx(expected, abs=0.5)


def test_sndr_with_known_harmonic():
    time, values = record(7, harmonics=((3, -65.0),))
    measured = sndr_db(time, values, 10.9375e6)
    print(f"SNDR of a 64-sample record with a -65 dBc third: {measured:.4f} dB")
    assert measured == pytest.approx(65.0, abs=0.01)


@pytest.mark.parametrize("amplitude", [0.475, 0.95])
def test_sine_fit_amplitude_and_phase(amplitude):
    time, values = record(7, amplitude=amplitude, phase=0.4, harmonics=((3, -60.0),))
    fit = sine_fit(time, values, 10.9375e6)
    print(f"sine fit: amplitude {fit.amplitude:.6f} V (of {amplitude}), phase {fit.phase:.6f} rad")
    assert fit.amplitude == pytest.approx(amplitude, rel=1e-4)
    assert fit.phase == pytest.approx(0.4, abs=1e-4)
    assert fit.offset == pytest.approx(0.012, abs=1e-6)


@pytest.mark.parametrize("gain", [0.95, -0.95, 0.475])
def test_signed_gain(gain):
    _, source = record(7, amplitude=0.5)
    output = gain * source + 0.03
    measured = signed_gain(output, source)
    print(f"gain {gain:+} read back as {measured:+.6f}")
    assert measured == pytest.approx(gain, rel=1e-9)


def test_signed_gain_refuses_still_reference():
    print("gain against a reference that does not move")
    with pytest.raises(MeasurementError, match="does not move"):
        signed_gain(np.arange(8.0), np.ones(8))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_lag_of_delayed_output(sign):
    frequency, delay = 10.9375e6, 0.12e-9
    dense = np.linspace(0, 640e-9, 6400)
    source = sine_fit(dense, 0.5 * np.sin(2 * np.pi * frequency * dense + 0.3), frequency)
    instants = np.arange(COUNT) / RATE + 3e-9
    held = sign * 0.95 * 0.5 * np.sin(2 * np.pi * frequency * (instants - delay) + 0.3)
    output = sine_fit(instants, held, frequency)
    measured = lag(source, output, frequency, sign)
    print(f"lag with gain sign {sign:+}: {measured * 1e9:.5f} ns (0.12 expected)")
    assert measured == pytest.approx(delay, abs=1e-13)
    if sign < 0:
        wrong = lag(source, output, frequency)
        print(f"  without the sign it reads {wrong * 1e9:.3f} ns")
        assert abs(wrong) > 40e-9
