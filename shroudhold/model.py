# Track-and-hold model

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spectrum
from .errors import MeasurementError, report

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Operating conditions of the specification
TONE = 47e6
SAMPLE_RATE = 100e6
FULL_SCALE = 0.5
HOLD_TIME = 5e-9
SETTLE_BAND = 0.5e-3

# The kit draws every bipolar instance's emitter area with this relative sigma
AREA_SIGMA = 0.10

# Long records: 4096 samples, odd cycle counts so that every record is coherent and prime to its
# length (10.96 and 48.41 MHz stand beside the transistor records' 10.9375 and 48.4375 MHz)
RECORD_LENGTH = 4096
RECORD_CYCLES = (63, 449, 1001, 1501, 1983)
MAIN_CYCLES = 449
NYQUIST_CYCLES = 1983
SEED = 1

# Samples of one input period for the harmonic content of the buffer's output
PERIOD_POINTS = 512

SCALARS = (
    "temperature_c",
    "vdd_v",
    "r_load_ohm",
    "r_emitter_ohm",
    "r_base_ohm",
    "q5_unit_c",
    "q7_unit_c",
    "buffer_noise_v2_hz",
)
SPECTRA = ("g_in", "g_out", "c_q5_p_f", "c_q5_n_f", "c_rep_p_f", "c_rep_n_f", "c_hold_f")
POLYNOMIALS = ("buffer_poly", "follower_poly", "output_poly")
PAIRS = ("leak_high_a", "leak_low_a", "hold_step_v")
COMPLEX = ("c_swing_f",)
COUNTS = ("q5_units", "q7_units")
POSITIVE = ("r_load_ohm", "r_emitter_ohm", "r_base_ohm", "q5_unit_c", "q7_unit_c", "buffer_noise_v2_hz")


@dataclass
class Parameters:
    corner: str
    temperature_c: float
    vdd_v: float
    frequency_hz: np.ndarray
    g_in: np.ndarray
    g_out: np.ndarray
    c_q5_p_f: np.ndarray
    c_q5_n_f: np.ndarray
    c_rep_p_f: np.ndarray
    c_rep_n_f: np.ndarray
    c_hold_f: np.ndarray
    c_swing_f: complex
    r_load_ohm: float
    r_emitter_ohm: float
    r_base_ohm: float
    leak_high_a: np.ndarray
    leak_low_a: np.ndarray
    hold_step_v: np.ndarray
    q5_unit_c: float
    q7_unit_c: float
    q5_units: int
    q7_units: int
    buffer_poly: np.ndarray
    follower_poly: np.ndarray
    output_poly: np.ndarray
    buffer_noise_v2_hz: float

    @property
    def kt(self):
        return BOLTZMANN * (self.temperature_c + ZERO_CELSIUS)

    def at(self, name, frequency):
        """A complex spectrum of the parameters, interpolated in log frequency."""
        values = getattr(self, name)
        grid = np.log(self.frequency_hz)
        where = np.log(frequency)
        if np.any(where < grid[0] - 1e-9) or np.any(where > grid[-1] + 1e-9):
            raise MeasurementError(f"{frequency} Hz lies outside the fitted sweep")
        return np.interp(where, grid, values.real) + 1j * np.interp(where, grid, values.imag)


def load(path):
    """Parameters from a file written by the block fits, checked field by field."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(data, dict):
        raise MeasurementError(f"{path}: not a parameter file (no table at the top)")
    return parse(data, str(path))


def parse(data, where="parameters"):
    fields = {}
    missing = [
        name
        for name in ("corner", "frequency_hz") + SCALARS + SPECTRA + POLYNOMIALS + PAIRS + COUNTS + COMPLEX
        if name not in data
    ]
    if missing:
        raise MeasurementError(f"{where}: missing {', '.join(missing)}")

    def number(name, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{where}: {name} is {value!r}, not a finite number")
        return float(value)

    fields["corner"] = str(data["corner"])
    for name in SCALARS:
        fields[name] = number(name, data[name])
    for name in POSITIVE:
        if not fields[name] > 0:
            raise MeasurementError(f"{where}: {name} is {fields[name]}, must be positive")
    for name in COUNTS:
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise MeasurementError(f"{where}: {name} is {value!r}, not a unit count")
        fields[name] = value

    frequency = data["frequency_hz"]
    if not isinstance(frequency, list) or len(frequency) < 2:
        raise MeasurementError(f"{where}: frequency_hz must list at least two frequencies")
    fields["frequency_hz"] = np.array([number("frequency_hz", value) for value in frequency])
    if np.any(np.diff(fields["frequency_hz"]) <= 0) or fields["frequency_hz"][0] <= 0:
        raise MeasurementError(f"{where}: frequency_hz must rise from above zero")

    for name in SPECTRA:
        value = data[name]
        if not isinstance(value, list) or len(value) != len(frequency):
            raise MeasurementError(f"{where}: {name} must hold one value per frequency")
        pairs = []
        for pair in value:
            if not isinstance(pair, list) or len(pair) != 2:
                raise MeasurementError(f"{where}: {name} must hold [real, imaginary] pairs")
            pairs.append(complex(number(name, pair[0]), number(name, pair[1])))
        fields[name] = np.array(pairs)

    for name in COMPLEX:
        value = data[name]
        if not isinstance(value, list) or len(value) != 2:
            raise MeasurementError(f"{where}: {name} must be one [real, imaginary] pair")
        fields[name] = complex(number(name, value[0]), number(name, value[1]))

    for name in POLYNOMIALS + PAIRS:
        value = data[name]
        if not isinstance(value, list) or len(value) < 2:
            raise MeasurementError(f"{where}: {name} must list at least two numbers")
        fields[name] = np.array([number(name, item) for item in value])
    for name in PAIRS:
        if len(fields[name]) != 2:
            raise MeasurementError(f"{where}: {name} must hold the P and N values")

    return Parameters(**fields)


# Feedthrough
# Q5's coupling from its own side's A and the replica network's from the opposite A are both
# capacitances C = Y / jw. With A driven differentially and H left free,
#   H_ft = g_in * (((C5p - Crep_p) + (C5n - Crep_n)) / 2 + C_swing) / C_hold * g_out
# where C_swing is the full-scale hold's residual beyond the small-signal one, taken at the tone
# from the core's block run through the output followers and held as a fixed capacitance over
# frequency.

def feedthrough_gain(p, frequency):
    residual = (p.at("c_q5_p_f", frequency) - p.at("c_rep_p_f", frequency)
                + p.at("c_q5_n_f", frequency) - p.at("c_rep_n_f", frequency)) / 2 + p.c_swing_f
    return p.at("g_in", frequency) * residual / p.at("c_hold_f", frequency) * p.at("g_out", frequency)


def feedthrough_db(p, frequency=TONE):
    gain = abs(feedthrough_gain(p, frequency))
    if not gain > 0:
        raise MeasurementError("feedthrough residual is zero")
    return float(-20 * np.log10(gain))


def hold_capacitance(p):
    return float(p.c_hold_f[0].real)


# Pedestal
# Each side's hold edge puts Q_edge = C_hold * dH on its hold. The nominal circuit gives the
# difference of the two steps, and each unit's emitter area (sigma 10 %) scales its own junction
# charge, so over 2 N5 units of Q5 and 2 N7 of Q7
#   sigma = 0.1 * sqrt(2 N5 q5^2 + 2 N7 q7^2) / C_hold

def hold_edge_charge(p):
    return hold_capacitance(p) * float(np.mean(p.hold_step_v))


def pedestal_mean(p):
    return float(p.hold_step_v[0] - p.hold_step_v[1])


def pedestal_sigma(p):
    charge = math.sqrt(2 * p.q5_units * p.q5_unit_c**2 + 2 * p.q7_units * p.q7_unit_c**2)
    return AREA_SIGMA * charge / hold_capacitance(p)


def pedestal_worst(p):
    """Mean plus or minus 3 sigma, whichever lies further from zero."""
    mean, sigma = pedestal_mean(p), pedestal_sigma(p)
    return mean + 3 * sigma if mean >= 0 else mean - 3 * sigma


# Droop
# The follower base currents and the leakage into each hold, held at either full-scale level,
# discharge C_hold over the hold time:  droop = |I_P - I_N| * t_hold / C_hold

def droop(p, hold=HOLD_TIME):
    worst = max(abs(p.leak_high_a[0] - p.leak_high_a[1]), abs(p.leak_low_a[0] - p.leak_low_a[1]))
    return worst * hold / hold_capacitance(p)


# Track bandwidth
# Q5's collector and base both return to A, so the hold charges through the buffer's load and
# Q5's emitter resistance:  f_track = 1 / (2 pi (R_L + r_e) C_hold)

def track_time_constant(p):
    return (p.r_load_ohm + p.r_emitter_ohm) * hold_capacitance(p)


def track_bandwidth(p):
    return 1 / (2 * math.pi * track_time_constant(p))


def linear_settling(p, step=2 * FULL_SCALE, band=SETTLE_BAND):
    return track_time_constant(p) * math.log(step / band)


# Sampled noise, a .noise estimate
# The buffer's density at A, R_B's 4kT R_B and Q5's shot noise 2kT r_e per side pass the track
# pole (noise bandwidth pi/2 f_track), and each hold adds kT/C:
#   v^2 = (S_A + 8 kT R_B + 4 kT r_e) * pi/2 * f_track + 2 kT / C_hold

def noise_shares(p):
    band = math.pi / 2 * track_bandwidth(p)
    return {
        "inbuf": p.buffer_noise_v2_hz * band,
        "rb": 8 * p.kt * p.r_base_ohm * band,
        "switch": 4 * p.kt * p.r_emitter_ohm * band,
        "ktc": 2 * p.kt / hold_capacitance(p),
    }


def noise_rms(p):
    return math.sqrt(sum(noise_shares(p).values()))


# Distortion
# The buffer's static transfer makes the harmonics, the track pole filters each one, and the
# follower and the output buffer map the held value statically.

def held_record(p, cycles, length=RECORD_LENGTH, rate=SAMPLE_RATE, noise=True, seed=SEED):
    """Differential output samples of a full-scale sine, one per held sample."""
    frequency = cycles * rate / length
    phase = 2 * np.pi * np.arange(PERIOD_POINTS) / PERIOD_POINTS
    buffered = np.polynomial.polynomial.polyval(FULL_SCALE * np.sin(phase), p.buffer_poly)
    harmonics = np.fft.rfft(buffered) / PERIOD_POINTS
    orders = np.arange(len(harmonics))
    pole = 1 / (1 + 1j * orders * frequency / track_bandwidth(p))
    filtered = harmonics * pole

    # Evaluate the filtered periodic signal at each sample's phase
    sample_phase = 2 * np.pi * cycles * np.arange(length) / length
    held = np.full(length, filtered[0].real)
    for order in orders[1:]:
        held += 2 * (filtered[order] * np.exp(1j * order * sample_phase)).real
    held = np.polynomial.polynomial.polyval(held, p.follower_poly)
    held = np.polynomial.polynomial.polyval(held, p.output_poly)
    if noise:
        held += np.random.default_rng(seed).normal(0.0, noise_rms(p), length)
    return frequency, held


def record_figures(p, cycles, length=RECORD_LENGTH, rate=SAMPLE_RATE):
    spectrum.coherent_cycles(cycles * rate / length, rate, length)
    frequency, held = held_record(p, cycles, length, rate)
    time = np.arange(length) / rate
    return {
        "frequency": frequency,
        "sfdr_db": spectrum.sfdr_db(held, cycles),
        "sndr_db": spectrum.sndr_db(time, held, frequency),
    }


def figures(p):
    """Every figure of the model, in the order they are printed."""
    shares = noise_shares(p)
    main = record_figures(p, MAIN_CYCLES)
    nyquist = record_figures(p, NYQUIST_CYCLES)
    return [
        ("atten_db", feedthrough_db(p)),
        ("ped_mean_mv", pedestal_mean(p) * 1e3),
        ("ped_sigma_mv", pedestal_sigma(p) * 1e3),
        ("ped_mv", pedestal_worst(p) * 1e3),
        ("hold_charge_fc", hold_edge_charge(p) * 1e15),
        ("droop_mv", droop(p) * 1e3),
        ("c_hold_pf", hold_capacitance(p) * 1e12),
        ("bw_mhz", track_bandwidth(p) / 1e6),
        ("t_settle_ns", linear_settling(p) * 1e9),
        ("noise_uv", noise_rms(p) * 1e6),
        ("noise_inbuf_uv", math.sqrt(shares["inbuf"]) * 1e6),
        ("noise_rb_uv", math.sqrt(shares["rb"]) * 1e6),
        ("noise_switch_uv", math.sqrt(shares["switch"]) * 1e6),
        ("noise_ktc_uv", math.sqrt(shares["ktc"]) * 1e6),
        ("sfdr_db", main["sfdr_db"]),
        ("sndr_db", main["sndr_db"]),
        ("sfdr_nyquist_db", nyquist["sfdr_db"]),
        ("sndr_nyquist_db", nyquist["sndr_db"]),
    ]


def sweep(p, cycles=RECORD_CYCLES):
    """Long-record SFDR and SNDR against input frequency."""
    return [record_figures(p, count) for count in cycles]


def feedthrough_curve(p, points=60):
    """Feedthrough attenuation over the fitted sweep, for the datasheet."""
    frequency = np.geomspace(p.frequency_hz[0], p.frequency_hz[-1], points)
    return frequency, np.array([feedthrough_db(p, value) for value in frequency])


def table(p):
    lines = [f"Model of the track-and-hold at {p.corner} ({p.temperature_c:g} C, {p.vdd_v:g} V)", ""]
    lines.append("| figure | model |")
    lines.append("|---|---|")
    for name, value in figures(p):
        lines.append(f"| {name} | {value:.4g} |")
    lines.append("")
    lines.append(f"Long records of {RECORD_LENGTH} samples at {SAMPLE_RATE / 1e6:g} MS/s (model)")
    lines.append("")
    lines.append("| input (MHz) | SFDR (dB) | SNDR (dB) |")
    lines.append("|---|---|---|")
    for row in sweep(p):
        lines.append(f"| {row['frequency'] / 1e6:.4f} | {row['sfdr_db']:.1f} | {row['sndr_db']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m shroudhold.model",
        description="Print the model's figures from a parameter file of the block fits.",
    )
    parser.add_argument("parameters", nargs="+", help="parameter files (parameters.json)")
    args = parser.parse_args(argv)

    def tables():
        for path in args.parameters:
            print(table(load(path)))
            print()

    return report("shroudhold.model", tables, failure=2)


if __name__ == "__main__":
    sys.exit(main())
