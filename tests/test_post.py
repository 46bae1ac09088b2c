# Post subcommands end to end

import contextlib
import io
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shroudhold import post

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 10e-9
EDGE = 50e-12
VCLK = 1.2
TRACK_DELAY = 0.15e-9
CLOCK_DELAY = 0.15e-9


# Synthetic benches


def uneven_time(stop, seed):
    """Time steps of 5 to 15 ps, uneven as in an ngspice transient."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(5e-12, 15e-12, int(stop / 9e-12) + 100))))
    return np.append(time[time < stop - 1e-12], stop)


def clock_wave(time, rising, falling):
    level = np.zeros_like(time)
    for at in rising:
        level += VCLK * np.clip((time - at) / EDGE + 0.5, 0, 1)
    for at in falling:
        level -= VCLK * np.clip((time - at) / EDGE + 0.5, 0, 1)
    return level


def latest(time, edges):
    """Index of the latest edge at or before each time, -1 before the first."""
    return np.searchsorted(edges, time, side="right") - 1


def in_phase(time, starts, stops):
    """True inside [start, next stop), with the index of the start."""
    begun, ended = latest(time, starts), latest(time, stops)
    start_time = np.where(begun >= 0, starts[np.maximum(begun, 0)], -np.inf)
    stop_time = np.where(ended >= 0, stops[np.maximum(ended, 0)], -np.inf)
    return (begun >= 0) & (start_time > stop_time), begun


def regular_edges(periods, first=2e-9):
    rising = first + PERIOD * np.arange(periods)
    return rising, rising + PERIOD / 2


def write_bench(directory, name, columns):
    names = list(columns)
    table = np.column_stack([columns[column] for column in names])
    path = directory / f"{name}.txt"
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{column:<16}" for column in names) + "\n")
        np.savetxt(handle, table, fmt="%.8e", delimiter="  ")
    print(f"  wrote {path.name}: {len(names)} columns, {len(table)} rows")
    return path


def split(columns, name, differential, common):
    columns[name + "p"] = common + differential / 2
    columns[name + "n"] = common - differential / 2


def stress_columns(time, source):
    """Collector-emitter columns with an early spike that steady operation must ignore."""
    spike = 0.5 * np.exp(-(((time - 40e-9) / 1e-9) ** 2))
    return {
        "vce_q1p": 1.2 + 0.3 * source,
        "vce_q1n": 1.2 - 0.26 * source + spike,
        "vcehv_q6p": 1.9 + 0.2 * source + spike,
    }


def record_bench(directory, name="record", frequency=10.9375e6, gain=0.95, swapped=False, periods=76, seed=1):
    time = uneven_time(periods * PERIOD, seed)
    rising, falling = regular_edges(periods)
    omega = 2 * np.pi * frequency

    def signal(at):
        angle = omega * at + 0.35
        return 0.5 * np.sin(angle) + 0.5 * 10 ** (-65 / 20) * np.sin(3 * angle + 0.7)

    # Hold on the falling crossing, or on the rising one for a swapped clock
    starts, stops = (rising, falling) if swapped else (falling, rising)
    holding, index = in_phase(time, starts, stops)
    noise = np.random.default_rng(seed + 100).normal(0.0, 50e-6, starts.size)
    held = gain * signal(starts - TRACK_DELAY) + noise
    since = time - starts[np.maximum(index, 0)]
    output = np.where(holding, held[index] + 5e-3 * np.exp(-since / 0.1e-9), gain * signal(time - TRACK_DELAY))

    source = 0.5 * np.sin(omega * time + 0.35)
    columns = {"time": time, "clk": clock_wave(time, rising, falling)}
    split(columns, "out", output, 1.05)
    split(columns, "in", source, 1.6)
    columns.update(stress_columns(time, source))
    return write_bench(directory, name, columns)


def feedthrough_bench(directory, tone=50e-6, stop_high=False, q5_shift=("n", 0.08), head_fall=0.08, seed=2,
                      parts=None):
    stop = 160e-9
    time = uneven_time(stop, seed)
    rising, falling = regular_edges(11)
    if stop_high:
        rising = np.append(rising, falling[-1] + PERIOD / 2)
    last = falling[-1]
    omega = 2 * np.pi * 47e6
    source = 0.5 * np.sin(omega * time)
    holding, _ = in_phase(time, falling + CLOCK_DELAY, rising + CLOCK_DELAY)
    final = time >= last

    # Track, then hold with an offset, a ramp, a hold step and the feedthrough tone
    since = np.clip(time - last, 0, None)
    held = 0.95 * 0.5 * np.sin(omega * (last - TRACK_DELAY)) + 0.2
    held = held - 6e-3 * since / 42.553e-9 + 20e-3 * np.exp(-since / 0.15e-9)
    if parts is None:
        residual = tone * np.sin(omega * time + 0.9)
    else:
        # in-phase with the input sine, and leading it by a quarter period
        residual = 0.5 * (parts[0] * np.sin(omega * time) + parts[1] * np.cos(omega * time))
    output = np.where(final, held + residual, 0.95 * np.sin(omega * (time - TRACK_DELAY)) * 0.5)

    columns = {"time": time, "clk": clock_wave(time, rising, falling)}
    split(columns, "out", output, 1.05)
    split(columns, "in", source, 1.6)

    # Turn Q5 on in track and off in hold, lower before 20 ns and with a spike inside the skip
    spike = 0.6 * np.exp(-(((time - last - 0.4e-9) / 0.1e-9) ** 2))
    for side, on, sign in (("p", 0.86, 1.0), ("n", 0.84, -1.0)):
        off = on - 0.95 + 0.5 * sign * source + (q5_shift[1] if q5_shift[0] == side else 0.0)
        track = np.where(time < 20e-9, 0.70, on)
        columns[f"vbe_q5{side}"] = np.where(holding, off + spike, track)

    # Lower the sink headroom across the window, with a deeper dip outside it
    dip = 0.3 * np.exp(-(((time - 50e-9) / 1e-9) ** 2))
    columns["head_q9p"] = 0.40 + 0.02 * np.sin(omega * time) - dip
    window = np.clip((time - last - 1e-9) / 42.553e-9, 0, 1)
    columns["head_q9n"] = 0.38 - head_fall * window
    columns.update(stress_columns(time, source))
    return write_bench(directory, "feedthrough", columns)


def acquire_bench(directory, tau_rise=0.35e-9, tau_fall=0.25e-9, first="rise", step=0.95, third_track=False, seed=3):
    stop = 420e-9 if third_track else 300e-9
    time = uneven_time(stop, seed)
    rising, falling = regular_edges(5)
    rising = np.append(rising, [60e-9, 180e-9] + ([310e-9] if third_track else []))
    falling = np.append(falling, [170e-9] + ([300e-9] if third_track else []))

    # Settle from one level to the other at each long track
    sign = 1.0 if first == "rise" else -1.0
    low, high = -sign * step / 2, sign * step / 2
    taus = (tau_rise, tau_fall) if first == "rise" else (tau_fall, tau_rise)
    output = np.full_like(time, low)
    for start, begin, end, tau in ((60e-9, low, high, taus[0]), (180e-9, high, low, taus[1])):
        after = time >= start
        output[after] = end + (begin - end) * np.exp(-(time[after] - start) / tau)

    columns = {"time": time, "clk": clock_wave(time, rising, falling)}
    split(columns, "out", output, 1.05)
    columns.update(stress_columns(time, np.sin(time * 1e8)))
    return write_bench(directory, "acquire", columns)


def droop_bench(directory, levels, slopes, seed=4):
    """One hold per period, each at its own input level and droop slope (V/s)."""
    periods = len(levels) + 1
    time = uneven_time(periods * PERIOD, seed)
    rising, falling = regular_edges(periods)
    holding, index = in_phase(time, falling, rising)
    period = np.clip(latest(time, rising), 0, len(levels) - 1)
    level = np.asarray(levels)[period]
    since = time - falling[np.maximum(index, 0)]
    droop = np.asarray(slopes)[np.clip(index, 0, len(levels) - 1)] * since
    output = 0.95 * level + np.where(holding, droop + 10e-3 * np.exp(-since / 0.04e-9), 0.0)

    columns = {"time": time, "clk": clock_wave(time, rising, falling)}
    split(columns, "out", output, 1.05)
    split(columns, "in", level, 1.6)
    columns.update(stress_columns(time, np.sin(time * 1e8)))
    return write_bench(directory, "droop", columns)


def pedestal_bench(directory, last_step, seed=5):
    periods = 12
    time = uneven_time(periods * PERIOD, seed)
    rising, falling = regular_edges(periods)
    holding, index = in_phase(time, falling, rising)
    steps = np.full(falling.size, 5e-3)
    steps[periods - 2] = last_step
    since = time - falling[np.maximum(index, 0)]
    held = steps[np.maximum(index, 0)] + 4e-3 * np.exp(-since / 0.1e-9)
    output = 0.3 + np.where(holding, held, 0.0)

    columns = {"time": time, "clk": clock_wave(time, rising, falling)}
    split(columns, "out", output, 1.05)
    columns.update(stress_columns(time, np.sin(time * 1e8)))
    return write_bench(directory, "pedestal", columns)


# Worst device and value for each figure, then the runner-up
STRESS_DEVICES = {
    "vce_max_v": ("vce_q5n", 1.45, "vce_q1p", 1.40),
    "vce_max_hv_v": ("vcehv_q6p", 2.05, "vcehv_q6n", 2.00),
    "headroom_min_v": ("head_q9n", 0.29, "head_q9p", 0.31),
    "vbc_max_v": ("vbc_q5p", 0.25, "vbc_q1p", 0.20),
    "off_be_max_v": ("offt_q6p", 0.18, "offh_q5p", 0.10),
    "replica_max_v": ("rep_a1", 0.40, "rep_b1", 0.35),
}
STRESS_BASE = {"vce_": 1.2, "vcehv_": 1.9, "head_": 0.40, "vbc_": 0.1, "offh_": -0.2, "offt_": -0.1, "rep_": 0.3}


def stress_bench(directory, name="stress", scale=1.0, reverse=False, drop=None, seed=6):
    """Every device peaks once in steady operation; spikes lie where the post must not look."""
    time = uneven_time(200e-9, seed)
    rising, falling = regular_edges(20)
    # Devices switch a clock delay after each crossing
    holding, hold_index = in_phase(time, falling + CLOCK_DELAY, rising + CLOCK_DELAY)
    tracking, track_index = in_phase(time, rising + CLOCK_DELAY, falling + CLOCK_DELAY)
    early = np.exp(-(((time - 50e-9) / 1e-9) ** 2))
    after_fall = np.exp(-(((time - falling[np.maximum(hold_index, 0)] - 0.17e-9) / 0.03e-9) ** 2))
    after_rise = np.exp(-(((time - rising[np.maximum(track_index, 0)] - 0.17e-9) / 0.03e-9) ** 2))
    in_hold_peak = np.exp(-(((time - 150e-9) / 0.5e-9) ** 2))
    in_track_peak = np.exp(-(((time - 144.5e-9) / 0.5e-9) ** 2))

    columns = {"time": time, "clk": clock_wave(time, rising, falling)}
    for worst, worst_value, other, other_value in STRESS_DEVICES.values():
        if reverse:
            worst_value, other_value = other_value, worst_value
        for device, top in ((worst, worst_value), (other, other_value)):
            prefix = device.split("_")[0] + "_"
            base = STRESS_BASE[prefix]
            if prefix == "head_":
                columns[device] = base - scale * (base - top) * in_hold_peak - 0.3 * early
            elif prefix == "offh_":
                off = scale * (base + (top - base) * in_hold_peak) + 0.8 * after_fall
                columns[device] = np.where(holding, off, 0.86)
            elif prefix == "offt_":
                off = scale * (base + (top - base) * in_track_peak) + 0.8 * after_rise
                columns[device] = np.where(tracking, off, 0.9)
            else:
                columns[device] = scale * (base + (top - base) * in_hold_peak) + 0.6 * early
    if drop:
        columns = {column: data for column, data in columns.items() if not column.startswith(drop)}
    return write_bench(directory, name, columns)


# Running the post


def run_post(directory, *arguments):
    """Run the post in this process; returns exit status, figures, stdout and stderr."""
    saved = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(directory)
    stdout, stderr = io.StringIO(), io.StringIO()
    try:
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            status = post.main([str(argument) for argument in arguments])
    finally:
        if saved is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = saved
    return status, parse(stdout.getvalue()), stdout.getvalue(), stderr.getvalue()


def run_module(directory, *arguments, env=None, cwd=ROOT):
    """Run python3 -m shroudhold.post as signoff does."""
    environment = dict(os.environ, **(env or {"SIGNOFF_DIR": str(directory)}))
    result = subprocess.run(
        [sys.executable, "-m", "shroudhold.post", *map(str, arguments)],
        cwd=cwd,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    return result.returncode, parse(result.stdout), result.stdout, result.stderr


def parse(text):
    figures = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"stdout line is not 'name = number': {line!r}"
        figures[name] = float(number)
    return figures


def show(figures, stderr=""):
    for name, number in figures.items():
        print(f"  {name} = {number:.6g}")
    for line in stderr.splitlines():
        print(f"  {line}")


def refused(result):
    status, figures, stdout, stderr = result
    print(f"  exit {status}: {stderr.strip().splitlines()[-1] if stderr.strip() else '(no message)'}")
    assert status != 0
    assert stdout == ""
    assert stderr.strip()


# Record


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    return tmp_path_factory.mktemp("benches")


def record_expected(frequency, gain, swapped=False):
    lag = TRACK_DELAY - 4.5e-9 if swapped else TRACK_DELAY
    harmonic = (0.5 * abs(gain) * 10 ** (-65 / 20)) ** 2 / 2
    return {
        "gain": gain * np.cos(2 * np.pi * frequency * lag),
        "delay_ns": lag * 1e9,
        "amplitude_v": 0.5 * abs(gain),
        "sndr_db": 10 * np.log10((0.5 * gain) ** 2 / 2 / (harmonic + (50e-6) ** 2)),
    }


@pytest.mark.parametrize("gain", [0.95, -0.95, 0.475])
def test_record_reads_known_record(tmp_path, gain):
    print(f"record: 10.9375 MHz, gain {gain:+}, third at -65 dBc, 50 uV noise")
    record_bench(tmp_path, gain=gain)
    status, figures, _, stderr = run_module(tmp_path, "record")
    show(figures, stderr)
    expected = record_expected(10.9375e6, gain)
    assert status == 0
    assert figures["sfdr_db"] == pytest.approx(65.0, abs=0.5)
    assert figures["sndr_db"] == pytest.approx(expected["sndr_db"], abs=0.5)
    assert figures["gain"] == pytest.approx(expected["gain"], rel=2e-3)
    assert figures["amplitude_v"] == pytest.approx(expected["amplitude_v"], rel=2e-3)
    assert figures["delay_ns"] == pytest.approx(expected["delay_ns"], abs=0.01)
    assert figures["vce_max_v"] == pytest.approx(1.35, abs=1e-3)
    assert figures["vce_max_hv_v"] == pytest.approx(2.0, abs=1e-3)
    assert "vce_max_v: vce_q1p" in stderr


@pytest.mark.parametrize("frequency, name", [(10.9375e6, "record"), (48.4375e6, "record_nyquist")])
def test_record_swapped_edge_shows_in_delay_and_gain(tmp_path, frequency, name):
    print(f"{name}: clock edge swapped, so the samples are taken in track")
    record_bench(tmp_path, name=name, frequency=frequency, swapped=True)
    status, figures, _, stderr = run_post(tmp_path, "record", "--bench", name, "--fin", frequency)
    show(figures)
    expected = record_expected(frequency, 0.95, swapped=True)
    assert status == 0
    assert figures["delay_ns"] == pytest.approx(expected["delay_ns"], abs=0.02)
    assert 4.0 < abs(figures["delay_ns"]) < 5.5
    assert figures["gain"] == pytest.approx(expected["gain"], rel=5e-3)
    assert figures["gain"] < 0.93


def test_record_nyquist_by_its_own_file(tmp_path):
    print("record_nyquist: 48.4375 MHz, bench found by its file")
    record_bench(tmp_path, name="record_nyquist", frequency=48.4375e6)
    status, figures, _, stderr = run_post(tmp_path, "record")
    show(figures, stderr)
    expected = record_expected(48.4375e6, 0.95)
    assert status == 0
    assert "record_nyquist.txt, 31 cycles" in stderr
    assert figures["sfdr_db"] == pytest.approx(65.0, abs=0.5)
    assert figures["gain"] == pytest.approx(expected["gain"], rel=2e-3)
    assert figures["delay_ns"] == pytest.approx(expected["delay_ns"], abs=0.01)


@pytest.fixture(scope="module")
def good_record(benches):
    folder = benches / "record"
    folder.mkdir()
    record_bench(folder)
    return folder


@pytest.mark.parametrize(
    "arguments, message",
    [
        (("--fin", "10e6"), "not a whole number"),
        (("--fin", "21.875e6", "--fs", "200e6"), "apart"),
        (("--fin", "48.4375e6"), "not a sine"),
        (("--samples", "128", "--fin", "10.15625e6"), "complete hold phases"),
        (("--at", "5.5e-9"), "does not fit"),
    ],
)
def test_record_refuses_wrong_setup(good_record, arguments, message):
    print(f"record with {' '.join(arguments)}")
    result = run_post(good_record, "record", *arguments)
    refused(result)
    assert message in result[3]


def test_record_refuses_both_files(tmp_path, good_record):
    print("record with both record files present and no --bench")
    for name in ("record", "record_nyquist"):
        (tmp_path / f"{name}.txt").write_text((good_record / "record.txt").read_text())
    result = run_post(tmp_path, "record")
    refused(result)
    assert "give --bench" in result[3]


def test_record_refuses_short_record(tmp_path):
    print("record with 40 periods, too few holds for 64 samples")
    record_bench(tmp_path, periods=40)
    result = run_post(tmp_path, "record")
    refused(result)
    assert "64 needed" in result[3]


def test_post_falls_back_to_current_folder(good_record):
    print("record with SIGNOFF_DIR unset, run in the bench folder")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run(
        [sys.executable, "-m", "shroudhold.post", "record"],
        cwd=good_record,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    figures = parse(result.stdout)
    show(figures)
    assert result.returncode == 0
    assert figures["sfdr_db"] == pytest.approx(65.0, abs=0.5)


# Feedthrough


@pytest.mark.parametrize("tone, expected", [(50e-6, 80.0), (100e-6, 73.98)])
def test_feedthrough_reads_known_injection(tmp_path, tone, expected):
    print(f"feedthrough: {tone * 1e6:.0f} uV at the output for 0.5 V at the input")
    feedthrough_bench(tmp_path, tone=tone)
    status, figures, _, stderr = run_module(tmp_path, "feedthrough")
    show(figures, stderr)
    assert status == 0
    assert figures["atten_db"] == pytest.approx(expected, abs=1.0)
    assert figures["tone_out_uv"] == pytest.approx(tone * 1e6, rel=0.05)
    assert figures["tone_in_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["q5_off_margin_v"] == pytest.approx(0.62, abs=2e-3)
    assert figures["sink_headroom_v"] == pytest.approx(0.30, abs=1e-3)
    assert figures["vce_max_v"] == pytest.approx(1.35, abs=1e-3)
    assert "q5_off_margin_v: vbe_q5n" in stderr
    assert "sink_headroom_v: head_q9n" in stderr


@pytest.mark.parametrize(
    "parts",
    [(250e-6, 0.0), (-250e-6, 0.0), (0.0, 150e-6), (0.0, -150e-6), (180e-6, -60e-6), (-60e-6, 180e-6)],
    ids=["inphase", "inphase_negative", "quadrature", "quadrature_negative", "both", "both_swapped"],
)
def test_feedthrough_reads_residual_parts(tmp_path, parts):
    print(f"feedthrough: {parts[0] * 1e6:+.0f} ppm in phase and {parts[1] * 1e6:+.0f} ppm in quadrature")
    feedthrough_bench(tmp_path, parts=parts)
    status, figures, _, stderr = run_post(tmp_path, "feedthrough")
    show(figures, stderr)
    assert status == 0
    assert figures["inphase_ppm"] == pytest.approx(parts[0] * 1e6, abs=3.0)
    assert figures["quadrature_ppm"] == pytest.approx(parts[1] * 1e6, abs=3.0)
    expected = -20 * np.log10(np.hypot(*parts))
    assert figures["atten_db"] == pytest.approx(expected, abs=0.2)


def test_feedthrough_margin_on_either_side(tmp_path):
    print("feedthrough: the smaller Q5 margin on the other side")
    feedthrough_bench(tmp_path, q5_shift=("p", 0.10))
    status, figures, _, stderr = run_post(tmp_path, "feedthrough")
    show(figures, stderr)
    assert status == 0
    assert figures["q5_off_margin_v"] == pytest.approx(0.60, abs=2e-3)
    assert "q5_off_margin_v: vbe_q5p" in stderr


@pytest.mark.parametrize(
    "change, message",
    [({"q5_shift": ("n", 0.35)}, "Q5 off margin"), ({"head_fall": 0.18}, "sink headroom")],
    ids=["q5_margin", "sink_headroom"],
)
def test_feedthrough_check_fails_after_margins(tmp_path, change, message):
    print(f"feedthrough: {message} below its limit")
    feedthrough_bench(tmp_path, **change)
    status, figures, _, stderr = run_post(tmp_path, "feedthrough")
    show(figures, stderr)
    assert status != 0
    assert "q5_off_margin_v" in figures and "sink_headroom_v" in figures
    assert f"check failed: {message}" in stderr


@pytest.mark.parametrize("skip, message", [("1e-9", "clk rises"), ("6e-9", "clk is high")])
def test_feedthrough_refuses_window_in_track(tmp_path, skip, message):
    print(f"feedthrough: clock edge swapped, so it stops high (skip {skip} s)")
    feedthrough_bench(tmp_path, stop_high=True)
    result = run_post(tmp_path, "feedthrough", "--skip", skip)
    refused(result)
    assert message in result[3]


def test_feedthrough_refuses_window_past_the_end(tmp_path):
    print("feedthrough: window longer than the waveform")
    feedthrough_bench(tmp_path)
    result = run_post(tmp_path, "feedthrough", "--window", "80e-9")
    refused(result)
    assert "after the waveform" in result[3]


# Acquisition


@pytest.mark.parametrize("first", ["rise", "fall"])
@pytest.mark.parametrize("taus", [(0.35e-9, 0.25e-9), (0.25e-9, 0.35e-9)], ids=["rise_slower", "fall_slower"])
def test_acquire_picks_worst_step(tmp_path, first, taus):
    print(f"acquire: {first} step first, tau rise {taus[0] * 1e9} ns, fall {taus[1] * 1e9} ns")
    acquire_bench(tmp_path, tau_rise=taus[0], tau_fall=taus[1], first=first)
    status, figures, _, stderr = run_post(tmp_path, "acquire")
    show(figures, stderr)
    rise, fall = (tau * np.log(0.95 / 0.5e-3) * 1e9 for tau in taus)
    assert status == 0
    assert figures["t_acq_rise_ns"] == pytest.approx(rise, rel=0.01)
    assert figures["t_acq_fall_ns"] == pytest.approx(fall, rel=0.01)
    assert figures["t_acq_ns"] == pytest.approx(max(rise, fall), rel=0.01)


def test_acquire_end_to_end(tmp_path):
    print("acquire through python3 -m shroudhold.post")
    acquire_bench(tmp_path)
    status, figures, _, stderr = run_module(tmp_path, "acquire")
    show(figures, stderr)
    assert status == 0
    assert figures["t_acq_ns"] == pytest.approx(0.35 * np.log(0.95 / 0.5e-3), rel=0.01)


@pytest.mark.parametrize(
    "change, message",
    [({"step": 0.5}, "no full-scale step"), ({"third_track": True}, "exactly 2 expected")],
    ids=["small_step", "three_tracks"],
)
def test_acquire_refuses_wrong_steps(tmp_path, change, message):
    print(f"acquire: {message}")
    acquire_bench(tmp_path, **change)
    result = run_post(tmp_path, "acquire")
    refused(result)
    assert message in result[3]


def test_acquire_refuses_same_direction_twice(tmp_path):
    print("acquire: both long tracks step the same way")
    time = uneven_time(300e-9, 9)
    rising, falling = regular_edges(5)
    rising, falling = np.append(rising, [60e-9, 180e-9]), np.append(falling, [170e-9])
    output = np.full_like(time, -0.475)
    for start in (60e-9, 180e-9):
        after = time >= start
        output[after] = 0.475 - 0.95 * np.exp(-(time[after] - start) / 0.3e-9)
    hold = (time >= 170e-9) & (time < 180e-9)
    output[hold] = -0.475
    columns = {"time": time, "clk": clock_wave(time, rising, falling)}
    split(columns, "out", output, 1.05)
    columns.update(stress_columns(time, np.sin(time * 1e8)))
    write_bench(tmp_path, "acquire", columns)
    result = run_post(tmp_path, "acquire")
    refused(result)
    assert "two rise steps" in result[3]


# Droop

LEVELS = [0.1, 0.5, -0.5, 0.2, 0.5, -0.5, 0.5, -0.5, 0.3, 0.5, -0.5, -0.1, 0.5, -0.5, 0.5, -0.5, 0.05, 0.5, -0.5]


def droop_slopes(worst_positive, worst_negative):
    """Slopes in V/s; small levels, and holds before 100 ns, droop most and must be left out."""
    slopes = []
    for index, level in enumerate(LEVELS):
        if index < 10:
            slopes.append(2e6 if abs(level) > 0.45 else 5e5)
        elif abs(level) <= 0.45:
            slopes.append(1e6)
        else:
            slopes.append(3e4 if level > 0 else -2e4)
    slopes[worst_positive] = -1.2e5
    slopes[worst_negative] = 0.9e5
    return slopes


@pytest.mark.parametrize("worst", [(12, 18), (17, 10)], ids=["positive_early", "positive_late"])
def test_droop_worst_levels(tmp_path, worst):
    print(f"droop: worst positive hold {worst[0]}, worst negative hold {worst[1]}")
    droop_bench(tmp_path, LEVELS, droop_slopes(*worst))
    status, figures, _, stderr = run_module(tmp_path, "droop")
    show(figures, stderr)
    assert status == 0
    assert figures["droop_pos_mv"] == pytest.approx(1.2e5 * 5e-9 * 1e3, rel=0.01)
    assert figures["droop_neg_mv"] == pytest.approx(0.9e5 * 5e-9 * 1e3, rel=0.01)
    assert figures["droop_mv"] == pytest.approx(0.6, rel=0.01)


def test_droop_worst_negative(tmp_path):
    print("droop: the negative level droops more")
    slopes = droop_slopes(12, 13)
    slopes[13] = 1.5e5
    droop_bench(tmp_path, LEVELS, slopes)
    status, figures, _, stderr = run_post(tmp_path, "droop")
    show(figures, stderr)
    assert status == 0
    assert figures["droop_mv"] == pytest.approx(0.75, rel=0.01)
    assert figures["droop_pos_mv"] == pytest.approx(0.6, rel=0.01)


def test_droop_refuses_missing_level(tmp_path):
    print("droop: no negative full-scale hold")
    levels = [abs(level) for level in LEVELS]
    droop_bench(tmp_path, levels, droop_slopes(12, 10))
    result = run_post(tmp_path, "droop")
    refused(result)
    assert "neg input" in result[3]


# Pedestal


@pytest.mark.parametrize("step", [1.3e-3, -1.3e-3])
def test_pedestal_of_last_hold(tmp_path, step):
    print(f"pedestal: last hold steps {step * 1e3:+} mV, earlier ones +5 mV")
    pedestal_bench(tmp_path, step)
    status, figures, _, stderr = run_module(tmp_path, "pedestal")
    show(figures, stderr)
    assert status == 0
    assert figures["ped_mv"] == pytest.approx(step * 1e3, abs=0.01)


# Stress


@pytest.mark.parametrize("reverse", [False, True], ids=["as_listed", "reversed"])
def test_stress_figures(tmp_path, reverse):
    print(f"stress: both files, worst devices {'reversed' if reverse else 'as listed'}")
    stress_bench(tmp_path, reverse=reverse)
    stress_bench(tmp_path, name="stress_x2", scale=1.3, reverse=reverse)
    status, figures, _, stderr = run_module(tmp_path, "stress")
    show(figures, stderr)
    assert status == 0
    for figure, (worst, value, other, _) in STRESS_DEVICES.items():
        device = other if reverse else worst
        if figure == "headroom_min_v":
            scaled = 0.40 - 1.3 * (0.40 - value)
        else:
            scaled = 1.3 * value
        assert figures[figure] == pytest.approx(value, abs=2e-3), figure
        assert figures["x2_" + figure] == pytest.approx(scaled, abs=3e-3), figure
        assert f"# {figure}: {device}" in stderr
        assert f"# x2_{figure}: {device}" in stderr


@pytest.mark.parametrize("group", ["vce_", "vcehv_", "head_", "vbc_", "rep_"])
def test_stress_refuses_missing_group(tmp_path, group):
    print(f"stress: no {group} column in stress_x2.txt")
    stress_bench(tmp_path)
    stress_bench(tmp_path, name="stress_x2", scale=1.3, drop=group)
    result = run_post(tmp_path, "stress")
    refused(result)
    assert f"stress_x2.txt: no column starting with '{group}'" in result[3]


@pytest.mark.parametrize("group, kept", [("offh_", "offt_"), ("offt_", "offh_")])
def test_stress_judges_one_off_group(tmp_path, group, kept):
    print(f"stress: no {group} column, off devices judged from {kept} alone")
    stress_bench(tmp_path)
    stress_bench(tmp_path, name="stress_x2", scale=1.3, drop=group)
    code, figures, _, stderr = run_post(tmp_path, "stress")
    assert code == 0, stderr
    assert f"# x2_off_be_max_v: {kept}" in stderr
    assert figures["x2_off_reverse_v"] == pytest.approx(-figures["x2_off_be_max_v"])


def test_stress_refuses_no_off_group(tmp_path):
    print("stress: neither offh_ nor offt_ columns in stress_x2.txt")
    stress_bench(tmp_path)
    stress_bench(tmp_path, name="stress_x2", scale=1.3, drop=("offh_", "offt_"))
    result = run_post(tmp_path, "stress")
    refused(result)
    assert "stress_x2.txt: no column starts with offh_ or offt_" in result[3]


def test_stress_refuses_missing_second_file(tmp_path):
    print("stress: stress_x2.txt missing")
    stress_bench(tmp_path)
    result = run_post(tmp_path, "stress")
    refused(result)
    assert "stress_x2.txt: no such file" in result[3]


# Watchdog


SAMP_LOW, SAMP_HIGH = 0.47, 1.75


def watchdog_bench(directory, fire=11.3e-9, error=0.42e-3, stop_for=40e-9, fires=True, seed=8):
    """Ten clock periods, a hold stopped for stop_for, then three periods; SAMP rises fire after the stop."""
    rising, falling = regular_edges(10)
    stop = falling[-1]
    restart = stop + stop_for
    rising = np.append(rising, restart + PERIOD * np.arange(4))
    falling = np.append(falling, restart + PERIOD / 2 + PERIOD * np.arange(3))
    time = uneven_time(rising[-1] + PERIOD / 2, seed)

    # SAMP follows the clock, and the watchdog lifts it inside the stopped hold
    tracking, _ = in_phase(time, rising + CLOCK_DELAY, falling + CLOCK_DELAY)
    forced = (time > stop + fire) & (time < restart + CLOCK_DELAY) if fires else np.zeros_like(time, bool)
    rise = np.clip((time - stop - fire) / 0.2e-9, 0, 1)
    samp = np.where(tracking, SAMP_HIGH, np.where(forced, SAMP_LOW + (SAMP_HIGH - SAMP_LOW) * rise, SAMP_LOW))

    # The first hold after the restart holds the error, every other sample the input
    holding, index = in_phase(time, falling, rising)
    first = falling.size - 3
    since = time - falling[np.maximum(index, 0)]
    output = 0.5 + np.where(holding, 4e-3 * np.exp(-since / 0.1e-9) + np.where(index == first, error, 0.0), 0.0)

    columns = {"time": time, "clk": clock_wave(time, rising, falling), "samp": samp}
    split(columns, "out", output, 1.05)
    return write_bench(directory, "watchdog", columns)


@pytest.mark.parametrize("fire, error", [(11.3e-9, 0.42e-3), (8.1e-9, -0.42e-3), (16.0e-9, 1.7e-3)])
def test_watchdog_reads_known_firing(tmp_path, fire, error):
    print(f"watchdog: fires {fire * 1e9:g} ns after the stop, first sample off by {error * 1e3:g} mV")
    watchdog_bench(tmp_path, fire=fire, error=error)
    status, figures, _, stderr = run_post(tmp_path, "watchdog")
    show(figures, stderr)
    assert status == 0, stderr
    assert figures["t_fire_ns"] == pytest.approx(fire * 1e9 + 0.1, abs=0.03)
    assert figures["first_error_mv"] == pytest.approx(error * 1e3, abs=1e-3)
    assert figures["held_v"] == pytest.approx(0.5, abs=1e-6)


def test_watchdog_refuses_a_hold_that_never_fires(tmp_path):
    print("watchdog: SAMP stays low through the stopped hold")
    watchdog_bench(tmp_path, fires=False)
    result = run_post(tmp_path, "watchdog")
    refused(result)
    assert "never fires" in result[3]


def test_watchdog_refuses_a_clock_that_never_stops(tmp_path):
    print("watchdog: the longest hold is a normal one")
    watchdog_bench(tmp_path, stop_for=PERIOD / 2)
    result = run_post(tmp_path, "watchdog")
    refused(result)
    assert "never stops in hold" in result[3]


def test_watchdog_refuses_swapped_clock(tmp_path):
    print("watchdog: the clock column inverted, so the long phase is a track")
    path = watchdog_bench(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    column = lines[0].split().index("clk")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{VCLK - float(fields[column]):.8e}"
        rows.append("  ".join(fields) + "\n")
    path.write_text(lines[0] + "".join(rows))
    refused(run_post(tmp_path, "watchdog"))


def test_watchdog_refuses_missing_restart(tmp_path):
    print("watchdog: the file ends in the stopped hold")
    path = watchdog_bench(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines[1:] if float(line.split()[0]) < 130e-9]
    path.write_text(lines[0] + "".join(kept))
    refused(run_post(tmp_path, "watchdog"))


# Output followers alone

OUTBUF_EDGES = (5e-9, 110e-9)


def outbuf_bench(directory, tau_rise=0.07e-9, tau_fall=0.09e-9, gain=0.9975, steps=(1, -1), seed=10):
    """Input steps of +-1 V differential with 50 ps edges, output settling exponentially."""
    time = uneven_time(212e-9, seed)
    vin = np.full_like(time, -0.5 * steps[0])
    vout = gain * vin
    for start, sign in zip(OUTBUF_EDGES, steps):
        ramp = np.clip((time - start) / 50e-12, 0, 1)
        before = -0.5 * sign
        vin = np.where(time >= start, before + sign * ramp, vin)
        tau = tau_rise if sign > 0 else tau_fall
        after = time >= start + 25e-12
        settled = gain * (0.5 * sign - sign * np.exp(-np.maximum(time - start - 25e-12, 0) / tau))
        vout = np.where(after, settled, vout)
    columns = {"time": time}
    split(columns, "in", vin, 1.9)
    split(columns, "out", vout, 1.15)
    write_bench(directory, "outbuf", columns)


@pytest.mark.parametrize("taus", [(0.07e-9, 0.09e-9), (0.09e-9, 0.07e-9)], ids=["fall_worse", "rise_worse"])
def test_outbuf_picks_worst_step(tmp_path, taus):
    print(f"outbuf: tau rise {taus[0] * 1e9} ns, fall {taus[1] * 1e9} ns")
    outbuf_bench(tmp_path, tau_rise=taus[0], tau_fall=taus[1])
    status, figures, _, stderr = run_post(tmp_path, "outbuf")
    show(figures, stderr)
    rise, fall = (tau * np.log(0.9975 / 0.5e-3) * 1e9 for tau in taus)
    assert status == 0
    assert figures["t_settle_rise_ns"] == pytest.approx(rise, abs=0.01)
    assert figures["t_settle_fall_ns"] == pytest.approx(fall, abs=0.01)
    assert figures["t_settle_ns"] == pytest.approx(max(rise, fall), abs=0.01)


@pytest.mark.parametrize(
    "change, message",
    [({"gain": -0.9975}, "same sign"), ({"gain": 0.5}, "at least"), ({"steps": (-1, 1)}, "one rise then one fall")],
    ids=["inverted", "small_step", "fall_first"],
)
def test_outbuf_refuses_wrong_steps(tmp_path, change, message):
    print(f"outbuf: {change}")
    outbuf_bench(tmp_path, **change)
    result = run_post(tmp_path, "outbuf")
    refused(result)
    assert message in result[3]


# Garbled waveforms, every subcommand


@pytest.fixture(scope="module")
def good_benches(benches):
    folder = benches / "good"
    folder.mkdir()
    print("writing one good bench of each kind")
    feedthrough_bench(folder)
    acquire_bench(folder)
    droop_bench(folder, LEVELS, droop_slopes(12, 10))
    pedestal_bench(folder, 1.3e-3)
    stress_bench(folder)
    stress_bench(folder, name="stress_x2", scale=1.3)
    record_bench(folder, periods=70)
    watchdog_bench(folder)
    outbuf_bench(folder)
    return folder


SUBCOMMANDS = {
    "record": "record",
    "feedthrough": "feedthrough",
    "acquire": "acquire",
    "droop": "droop",
    "pedestal": "pedestal",
    "stress": "stress_x2",
    "watchdog": "watchdog",
    "outbuf": "outbuf",
}


def garble(text, how):
    lines = text.splitlines(keepends=True)
    header, rows = lines[0], lines[1:]
    names = header.split()
    if how == "missing_column":
        column = names.index("outp") if "outp" in names else names.index("clk")
        kept = [index for index in range(len(names)) if index != column]
        return "".join(" ".join(line.split()[index] for index in kept) + "\n" for line in lines)
    if how == "truncated_line":
        return "".join(lines[:-1]) + lines[-1][: len(lines[-1]) // 2]
    if how == "non_numeric":
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "#", 1)
    if how == "nan":
        fields = rows[len(rows) // 3].split()
        fields[-1] = "nan"
        rows[len(rows) // 3] = "  ".join(fields) + "\n"
    if how == "time_backwards":
        middle = len(rows) // 2
        rows[middle], rows[middle + 1] = rows[middle + 1], rows[middle]
    if how == "dead_clock":
        column = names.index("clk") if "clk" in names else names.index("inp")
        rows = ["  ".join("0.00000000e+00" if index == column else field for index, field in enumerate(row.split())) + "\n" for row in rows]
    if how == "few_rows":
        rows = rows[:50]
    return header + "".join(rows)


@pytest.mark.parametrize("subcommand", list(SUBCOMMANDS))
@pytest.mark.parametrize(
    "how",
    ["missing_file", "missing_column", "truncated_line", "non_numeric", "nan", "time_backwards", "dead_clock", "few_rows"],
)
def test_garbled_waveform_prints_no_figure(tmp_path, good_benches, subcommand, how):
    print(f"{subcommand}: {how}")
    for path in good_benches.iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    target = tmp_path / f"{SUBCOMMANDS[subcommand]}.txt"
    if how == "missing_file":
        target.unlink()
    else:
        target.write_text(garble(target.read_text(), how))
    refused(run_post(tmp_path, subcommand))


def test_good_benches_pass(good_benches):
    print("the ungarbled benches all measure")
    for subcommand in SUBCOMMANDS:
        status, figures, _, stderr = run_post(good_benches, subcommand)
        print(f"  {subcommand}: exit {status}, {len(figures)} figures")
        assert status == 0, stderr
        assert figures


def test_unknown_subcommand_prints_no_figure(tmp_path):
    print("an unknown subcommand")
    status, figures, stdout, stderr = run_module(tmp_path, "spectrum")
    print(f"  exit {status}")
    assert status != 0 and stdout == "" and "invalid choice" in stderr


# Device voltages of a bench with no other figure


@pytest.mark.parametrize("order", [("vce_a", "vce_b"), ("vce_b", "vce_a")])
def test_vce_picks_worst_after_start(tmp_path, order):
    print(f"vce: two devices in the order {order}, a spike before --start")
    time = uneven_time(3e-6, 9)[::40]
    late = (time > 1.5e-6).astype(float)
    columns = {"time": time, "clk": np.zeros_like(time)}
    columns[order[0]] = 1.0 + 0.3 * late
    columns[order[1]] = 1.1 + 0.1 * late + 2.0 * np.exp(-(((time - 1e-6) / 20e-9) ** 2))
    columns["vcehv_c"] = 1.6 + 0 * time
    write_bench(tmp_path, "stopped_low", columns)
    code, figures, _, stderr = run_post(tmp_path, "vce", "--bench", "stopped_low", "--start", "1.5e-6")
    assert code == 0, stderr
    assert figures["vce_max_v"] == pytest.approx(1.3, abs=1e-6)
    assert f"# vce_max_v: {order[0]}" in stderr
    assert figures["vce_max_hv_v"] == pytest.approx(1.6)


def test_vce_refuses_bench_without_devices(tmp_path):
    print("vce: no vce_ column")
    time = uneven_time(3e-6, 9)[::40]
    write_bench(tmp_path, "stopped_low", {"time": time, "clk": np.zeros_like(time)})
    refused(run_post(tmp_path, "vce", "--bench", "stopped_low", "--start", "1.5e-6"))
