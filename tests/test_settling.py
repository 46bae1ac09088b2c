# Settling time

import numpy as np
import pytest

from shroudhold import MeasurementError, settling_time

TOLERANCE = 0.5e-3


def uneven_time(stop, seed=11):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(5e-12, 15e-12, int(stop / 10e-12) + 100))))
    return time[time < stop]


def exponential_step(time, start, before, after, tau):
    """Held at before until start, then an exponential to after."""
    elapsed = np.clip(time - start, 0, None)
    return after + (before - after) * np.exp(-elapsed / tau)


@pytest.mark.parametrize("step", [1.0, -1.0, 0.8])
@pytest.mark.parametrize("tau", [0.2e-9, 0.45e-9])
def test_exponential_settles_at_tau_log(step, tau):
    time = uneven_time(120e-9)
    final = 0.05 + step / 2
    value = exponential_step(time, 10e-9, final - step, final, tau)
    expected = tau * np.log(abs(step) / TOLERANCE)
    measured = settling_time(time, value, 10e-9, TOLERANCE, final=final)
    print(f"step {step:+} V, tau {tau * 1e9} ns: {measured * 1e9:.4f} ns ({expected * 1e9:.4f} expected)")
    assert measured == pytest.approx(expected, rel=0.01)


def test_final_taken_later():
    time = uneven_time(120e-9)
    value = exponential_step(time, 10e-9, -0.5, 0.5, 0.3e-9)
    measured = settling_time(time, value, 10e-9, TOLERANCE, later=100e-9)
    expected = 0.3e-9 * np.log(1.0 / TOLERANCE)
    print(f"final taken 100 ns later: {measured * 1e9:.4f} ns ({expected * 1e9:.4f} expected)")
    assert measured == pytest.approx(expected, rel=0.01)


def test_ringing_counts_the_last_exit():
    time = uneven_time(60e-9)
    elapsed = np.clip(time - 10e-9, 0, None)
    value = 0.3 + np.exp(-elapsed / 0.6e-9) * np.cos(2 * np.pi * 1.5e9 * elapsed)
    dense = np.linspace(0, 30e-9, 3_000_001)
    outside = np.abs(np.exp(-dense / 0.6e-9) * np.cos(2 * np.pi * 1.5e9 * dense)) > TOLERANCE
    expected = dense[np.nonzero(outside)[0][-1]]
    measured = settling_time(time, value, 10e-9, TOLERANCE, final=0.3)
    print(f"ringing step: {measured * 1e9:.4f} ns ({expected * 1e9:.4f} expected)")
    assert measured == pytest.approx(expected, rel=0.01)


def test_already_settled_is_zero():
    print("a waveform inside the band from the start")
    time = uneven_time(20e-9)
    value = 0.2 + 0.1e-3 * np.sin(time * 1e9)
    assert settling_time(time, value, 5e-9, TOLERANCE, final=0.2) == 0.0


def test_refuses_unsettled_and_unknown_final():
    print("a step that never settles, and a settling time with no final value")
    time = uneven_time(20e-9)
    value = exponential_step(time, 5e-9, 0.0, 1.0, 5e-9)
    with pytest.raises(MeasurementError, match="still"):
        settling_time(time, value, 5e-9, TOLERANCE, final=1.0)
    with pytest.raises(MeasurementError, match="final value"):
        settling_time(time, value, 5e-9, TOLERANCE)
    with pytest.raises(MeasurementError, match="past the waveform"):
        settling_time(time, value, 5e-9, TOLERANCE, later=100e-9)
