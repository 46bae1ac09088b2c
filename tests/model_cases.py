# Hand-made model parameters

import math

import numpy as np

FREQUENCIES = [1e6, 1e7, 1e8, 1e9]


def spectrum_of(value):
    return [[float(np.real(value)), float(np.imag(value))] for _ in FREQUENCIES]


def base_parameters(**changes):
    """A parameter set whose figures can be worked out by hand."""
    data = {
        "corner": "hand",
        "temperature_c": 26.85,
        "vdd_v": 3.3,
        "frequency_hz": FREQUENCIES,
        "g_in": spectrum_of(1.0),
        "g_out": spectrum_of(1.0),
        "c_q5_p_f": spectrum_of(10e-15),
        "c_q5_n_f": spectrum_of(10e-15),
        "c_rep_p_f": spectrum_of(9e-15),
        "c_rep_n_f": spectrum_of(9e-15),
        "c_hold_f": spectrum_of(1e-12),
        "c_swing_f": [0.0, 0.0],
        "r_load_ohm": 150.0,
        "r_emitter_ohm": 1 / (2 * math.pi * 1e9 * 1e-12) - 150.0,
        "r_base_ohm": 1000.0,
        "leak_high_a": [-1.3e-6, -1.1e-6],
        "leak_low_a": [-1.0e-6, -1.0e-6],
        "hold_step_v": [0.050, 0.049],
        "q5_unit_c": 4e-15,
        "q7_unit_c": 2e-15,
        "q5_units": 4,
        "q7_units": 2,
        "buffer_poly": [0.0, 1.0, 0.0, 0.0],
        "follower_poly": [0.0, 1.0],
        "output_poly": [0.0, 1.0],
        "buffer_noise_v2_hz": 1e-17,
    }
    data.update(changes)
    return data
