# Waveform reading and clock edges

import numpy as np
import pytest

from shroudhold import MeasurementError, crossings, held_samples, hold_phases, read, track_phases
from shroudhold.waveform import mean_over, peak_over, segment

HEADER = " time            clk             vce_q1          v(a)           \n"


def write_rows(path, header, rows):
    path.write_text(header + "".join(f" {row}\n" for row in rows))
    return path


def good_rows(count=20):
    return [f"{k * 1e-11:.8e}  {0.6 + 0.6 * np.sin(k):.8e}  {k * 1e-3:.8e}  {-k * 1e-3:.8e}" for k in range(count)]


def ramp_clock(time, rising, falling, high=1.2, edge=50e-12):
    level = np.zeros_like(time)
    for at in rising:
        level += high * np.clip((time - at + edge / 2) / edge, 0, 1)
    for at in falling:
        level -= high * np.clip((time - at + edge / 2) / edge, 0, 1)
    return level


def test_read_ngspice_layout(tmp_path):
    print("reading a file laid out as ngspice wrdata writes it")
    path = write_rows(tmp_path / "bench.txt", HEADER, good_rows())
    data = read(path, ["clk", "v(a)"])
    assert list(data) == ["time", "clk", "vce_q1", "v(a)"]
    assert data["time"][3] == pytest.approx(3e-11)
    assert data["v(a)"][5] == pytest.approx(-5e-3)


@pytest.mark.parametrize(
    "garble, message",
    [
        ("missing_file", "no such file"),
        ("empty", "empty file"),
        ("header_only", "rows"),
        ("missing_column", "missing columns outp"),
        ("no_time", "expected 'time'"),
        ("repeated_column", "repeated columns"),
        ("truncated_line", "fields"),
        ("non_numeric", "not a number"),
        ("nan", "nan"),
        ("infinity", "inf"),
        ("time_repeats", "does not increase"),
        ("time_falls", "does not increase"),
        ("too_few_rows", "rows"),
    ],
)
def test_read_refuses_garbled_file(tmp_path, garble, message):
    print(f"garbled file: {garble}")
    rows = good_rows()
    header = HEADER
    path = tmp_path / "bench.txt"
    required = ["clk"]
    minimum = 2
    if garble == "empty":
        path.write_text("\n")
    elif garble == "header_only":
        path.write_text(header)
    elif garble == "missing_column":
        required = ["clk", "outp"]
    elif garble == "no_time":
        header = header.replace("time", "tame")
    elif garble == "repeated_column":
        header = header.replace("v(a)", "clk ")
    elif garble == "truncated_line":
        rows[-1] = rows[-1][:30]
    elif garble == "non_numeric":
        rows[7] = rows[7].replace("e-", "x-", 1)
    elif garble == "nan":
        rows[4] = rows[4].rsplit(" ", 1)[0] + " nan"
    elif garble == "infinity":
        rows[4] = rows[4].rsplit(" ", 1)[0] + " inf"
    elif garble == "time_repeats":
        rows[9] = rows[8].split()[0] + rows[9][len(rows[9].split()[0]):]
    elif garble == "time_falls":
        rows[9], rows[10] = rows[10], rows[9]
    elif garble == "too_few_rows":
        minimum = 100
    if garble not in ("missing_file", "empty", "header_only"):
        write_rows(path, header, rows)

    with pytest.raises(MeasurementError, match=message) as caught:
        read(path, required, min_rows=minimum)
    print(f"  refused: {caught.value}")


def test_crossings_interpolate_midpoint():
    print("clock edges at known instants, on uneven time steps")
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(5e-12, 15e-12, 4000))
    rising = np.array([3e-9, 13e-9, 23e-9, 33e-9])
    falling = rising + 5e-9
    found_rising, found_falling = crossings(time, ramp_clock(time, rising, falling))
    print(f"  rising {found_rising * 1e9} ns, falling {found_falling * 1e9} ns")
    assert found_rising == pytest.approx(rising, abs=1e-13)
    assert found_falling == pytest.approx(falling, abs=1e-13)


def test_phases_pair_edges():
    print("hold and track phases from alternating edges")
    rising = np.array([0.0, 10.0, 20.0])
    falling = np.array([5.0, 15.0, 25.0])
    assert hold_phases(rising, falling).tolist() == [[5.0, 10.0], [15.0, 20.0]]
    assert track_phases(rising, falling).tolist() == [[0.0, 5.0], [10.0, 15.0], [20.0, 25.0]]


@pytest.mark.parametrize("level", [0.0, 1.2])
def test_crossings_refuse_dead_clock(level):
    print(f"clock stuck at {level} V")
    time = np.linspace(0, 100e-9, 1000)
    clock = np.full_like(time, level) + 1e-6 * np.sin(time * 1e9)
    with pytest.raises(MeasurementError, match="no clock"):
        crossings(time, clock)


def test_held_samples_take_last_holds():
    print("held samples: the last holds, at the offset after each falling crossing")
    time = np.linspace(0, 100e-9, 20001)
    rising = np.arange(10) * 10e-9 + 0.5e-9
    falling = rising + 5e-9
    clock = ramp_clock(time, rising, falling)
    data = {"time": time, "clk": clock, "outp": time * 1e7, "outn": -time * 1e7}
    record = held_samples(data, 4, offset=4.5e-9)
    expected_instants = falling[-5:-1]
    assert record.instants == pytest.approx(expected_instants, abs=1e-13)
    assert record.values == pytest.approx(2e7 * (expected_instants + 4.5e-9), rel=1e-9)


def test_held_samples_refuse_few_holds():
    print("held samples: fewer holds than asked for")
    time = np.linspace(0, 100e-9, 20001)
    rising = np.arange(10) * 10e-9 + 0.5e-9
    data = {"time": time, "clk": ramp_clock(time, rising, rising + 5e-9), "outp": time, "outn": time}
    with pytest.raises(MeasurementError, match="9 complete hold phases, 64 needed"):
        held_samples(data, 64)
    with pytest.raises(MeasurementError, match="does not fit"):
        held_samples(data, 4, offset=5.2e-9)


def test_interval_helpers():
    print("interval mean and peak of a piecewise-linear waveform")
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, -2.0])
    assert mean_over(time, value, 0.0, 4.0) == pytest.approx((1.0 + 4.0 + 0.0) / 4)
    assert mean_over(time, value, 0.5, 1.5) == pytest.approx(0.75 + 1.0)
    assert peak_over(time, value, 3.25, 4.0) == pytest.approx(1.0)
    assert peak_over(time, value, 0.0, 3.5, largest=False) == pytest.approx(0.0)
    assert segment(time, value, 0.5, 3.5)[1].tolist() == [1.0, 2.0, 2.0, 0.0]
    with pytest.raises(MeasurementError, match="outside"):
        segment(time, value, -1.0, 2.0)
