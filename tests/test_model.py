# Model equations and parameter files

import json
import math

import numpy as np
import pytest

from shroudhold import MeasurementError, model, spectrum

from model_cases import base_parameters, spectrum_of


def parameters(**changes):
    return model.parse(base_parameters(**changes))


# Feedthrough

def test_feedthrough_residual_over_hold():
    print("feedthrough: 1 fF of residual against 1 pF is 60 dB")
    assert model.feedthrough_db(parameters(), 47e6) == pytest.approx(60.0, abs=1e-6)


def test_feedthrough_catches_a_swapped_replica_sign():
    print("feedthrough: replicas adding to Q5 give 19 fF, 34.4 dB")
    value = model.feedthrough_db(parameters(c_rep_p_f=spectrum_of(-9e-15), c_rep_n_f=spectrum_of(-9e-15)))
    assert value == pytest.approx(-20 * math.log10(19e-3), abs=1e-6)


def test_feedthrough_averages_the_two_sides():
    print("feedthrough: residuals of 2 fF and 0 fF average to 1 fF")
    value = model.feedthrough_db(parameters(c_rep_n_f=spectrum_of(10e-15), c_rep_p_f=spectrum_of(8e-15)))
    assert value == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize(
    "swing, expected",
    [((1e-15, 0.0), 2e-3), ((-0.5e-15, 0.0), 0.5e-3), ((0.0, 1e-15), math.sqrt(2) * 1e-3)],
    ids=["adds", "cancels_half", "quadrature"],
)
def test_feedthrough_adds_the_full_scale_term(swing, expected):
    print(f"feedthrough: 1 fF of small-signal residual and {swing} F at full scale")
    value = model.feedthrough_db(model.parse(base_parameters(c_swing_f=list(swing))))
    assert value == pytest.approx(-20 * math.log10(expected), abs=1e-6)


def test_feedthrough_follows_the_buffers():
    print("feedthrough: a buffer gain of 2 takes 6 dB")
    value = model.feedthrough_db(parameters(g_in=spectrum_of(2.0)))
    assert value == pytest.approx(60.0 - 20 * math.log10(2), abs=1e-6)


def test_feedthrough_refuses_a_frequency_outside_the_sweep():
    with pytest.raises(MeasurementError, match="outside"):
        model.feedthrough_db(parameters(), 5e9)


# Pedestal

def test_pedestal_mean_and_sigma():
    print("pedestal: 1 mV mean, sigma 0.1 sqrt(8 (4 fC)^2 + 4 (2 fC)^2) / 1 pF = 1.2 mV")
    p = parameters()
    assert model.pedestal_mean(p) == pytest.approx(1e-3, rel=1e-9)
    assert model.pedestal_sigma(p) == pytest.approx(1.2e-3, rel=1e-9)
    assert model.pedestal_worst(p) == pytest.approx(4.6e-3, rel=1e-9)


def test_pedestal_worst_keeps_the_sign_of_the_mean():
    p = parameters(hold_step_v=[0.049, 0.050])
    assert model.pedestal_worst(p) == pytest.approx(-4.6e-3, rel=1e-9)


def test_hold_edge_charge():
    assert model.hold_edge_charge(parameters()) == pytest.approx(49.5e-15, rel=1e-9)


# Droop

def test_droop_takes_the_worse_level_in_either_order():
    print("droop: 0.2 uA over 5 ns on 1 pF is 1 mV, from either level")
    assert model.droop(parameters()) == pytest.approx(1e-3, rel=1e-9)
    swapped = parameters(leak_high_a=[-1.0e-6, -1.0e-6], leak_low_a=[-1.1e-6, -1.3e-6])
    assert model.droop(swapped) == pytest.approx(1e-3, rel=1e-9)


# Bandwidth

def test_track_bandwidth_and_settling():
    print("bandwidth: (R_L + r_e) C = 159 ps is 1 GHz, 7.6 time constants to 0.5 mV")
    p = parameters()
    assert model.track_bandwidth(p) == pytest.approx(1e9, rel=1e-9)
    assert model.linear_settling(p) == pytest.approx(math.log(2000) / (2 * math.pi * 1e9), rel=1e-9)


# Noise

def test_noise_shares_by_hand():
    print("noise: kT/C of two 1 pF holds at 300 K is 91.0 uV")
    p = parameters()
    kt = 1.380649e-23 * 300.0
    band = math.pi / 2 * 1e9
    shares = model.noise_shares(p)
    assert math.sqrt(shares["ktc"]) == pytest.approx(math.sqrt(2 * kt / 1e-12), rel=1e-9)
    assert math.sqrt(shares["ktc"]) == pytest.approx(91.0e-6, rel=2e-3)
    assert shares["rb"] == pytest.approx(8 * kt * 1000 * band, rel=1e-9)
    assert shares["inbuf"] == pytest.approx(1e-17 * band, rel=1e-9)
    total = 1e-17 * band + 8 * kt * 1000 * band + 4 * kt * p.r_emitter_ohm * band + 2 * kt / 1e-12
    assert model.noise_rms(p) == pytest.approx(math.sqrt(total), rel=1e-9)


# Distortion

def third_order(level_db):
    """Cubic coefficient whose third harmonic lies level_db under a 0.5 V fundamental."""
    return 16 * 10 ** (level_db / 20)


def held_sfdr(p, cycles=449):
    _, held = model.held_record(p, cycles, noise=False)
    return spectrum.sfdr_db(held, cycles)


def test_third_order_buffer_gives_its_sfdr():
    print("distortion: a cubic term 60 dB down reads 60 dB of SFDR")
    wide = {"r_emitter_ohm": 1e-3, "c_hold_f": spectrum_of(1e-15)}
    p = parameters(buffer_poly=[0.0, 1.0, 0.0, -third_order(-60)], **wide)
    assert held_sfdr(p) == pytest.approx(60.0, abs=0.1)


def test_track_pole_filters_the_harmonic():
    print("distortion: a pole at 3 f / sqrt(3) halves the third harmonic")
    frequency = 449 * 100e6 / 4096
    resistance = 1 / (2 * math.pi * (3 * frequency / math.sqrt(3)) * 1e-12)
    p = parameters(
        buffer_poly=[0.0, 1.0, 0.0, -third_order(-60)],
        r_load_ohm=resistance / 2,
        r_emitter_ohm=resistance / 2,
    )
    # the fundamental falls by 1 / sqrt(1 + 1/3) and the harmonic by 1/2
    expected = 60.0 + 20 * math.log10(2) - 20 * math.log10(math.sqrt(4 / 3))
    assert held_sfdr(p) == pytest.approx(expected, abs=0.1)


def test_record_noise_sets_sndr():
    print("record: 354 mV rms against the model's noise")
    p = parameters()
    figures = model.record_figures(p, 449)
    expected = 20 * math.log10(0.5 / math.sqrt(2) / model.noise_rms(p))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_record_refuses_a_cycle_count_sharing_a_factor():
    with pytest.raises(MeasurementError, match="factor"):
        model.record_figures(parameters(), 448)


# Parameter files

def test_load_reads_a_written_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(base_parameters()))
    assert model.feedthrough_db(model.load(path)) == pytest.approx(60.0, abs=1e-6)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such parameter file"):
        model.load(tmp_path / "parameters.json")


def test_load_refuses_garbled_json(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(base_parameters())[:-40])
    with pytest.raises(MeasurementError, match="not a parameter file"):
        model.load(path)


def test_load_refuses_a_missing_field(tmp_path):
    data = base_parameters()
    del data["c_rep_n_f"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError, match="missing c_rep_n_f"):
        model.load(path)


@pytest.mark.parametrize(
    "field, value, message",
    [
        ("r_load_ohm", float("nan"), "not a finite number"),
        ("r_load_ohm", "150", "not a finite number"),
        ("r_base_ohm", -1.0, "must be positive"),
        ("q5_units", 0, "not a unit count"),
        ("q5_units", 2.5, "not a unit count"),
        ("c_hold_f", [[1e-12, 0.0]], "one value per frequency"),
        ("g_in", [[1.0]] * 4, "pairs"),
        ("hold_step_v", [0.05, 0.05, 0.05], "P and N"),
        ("frequency_hz", [1e6, 1e9, 1e8, 1e7], "must rise"),
        ("c_swing_f", [1e-15], "one \\[real, imaginary\\] pair"),
        ("c_swing_f", [1e-15, "0"], "not a finite number"),
    ],
)
def test_parse_refuses_bad_values(field, value, message):
    print(f"parameters: {field} = {value!r} must fail")
    with pytest.raises(MeasurementError, match=message):
        model.parse(base_parameters(**{field: value}))
