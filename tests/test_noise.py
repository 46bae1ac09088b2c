# Noise post-processing

import shutil
from pathlib import Path

import numpy as np
import pytest

from shroudhold import MeasurementError, noise, rawfile

CASES = Path(__file__).resolve().parent / "cases" / "noise"

# Bench sweep: 20 points a decade from 100 kHz to 100 GHz
FREQUENCY = np.logspace(5, 11, 121)
POLE = 400e6
GAIN = 0.9

# Devices of a synthetic run: the share each falls into and its white density (V/rtHz) through the track pole
DEVICES = {
    "rsp": ("source", 1.0e-9),
    "rlp": ("load", 0.5e-9),
    "n.xdut.xin.xre.nr1": ("inbuf", 3.0e-9),
    "n.xdut.xcore.x60.nr1": ("rb", 4.0e-9),
    "q.xdut.xcore.x12.qnpn13g2": ("switch", 2.0e-9),
    "r.xdut.xcore.x12.rsub": ("switch", 0.1e-9),
    "q.xdut.xcore.x30.qnpn13g2": ("replica", 0.3e-9),
    "n.xdut.xcore.x0.nsg13_hv_nmos": ("switch", 1.5e-9),
    "r.xdut.xcore.x42.r1": ("other", 0.05e-9),
    "q.xdut.xout.xqop1.qnpn13g2": ("outbuf", 0.7e-9),
    "n.xdut.xbias.xm1.nsg13_hv_pmos": ("bias", 0.2e-9),
}
LEVELS = {device: level for device, (_, level) in DEVICES.items()}

# Corner checks of a synthetic run
CHECK_RESISTANCE = 1300.0
CHECK_RATIO = 1.02
CHECK_CAPACITANCE = 1.003e-12
CHECK_TEMP = 27.0


def pole_power(frequency, pole):
    """Exact integral of a unit white density through one pole over the band."""
    return pole * (np.arctan(frequency[-1] / pole) - np.arctan(frequency[0] / pole))


def write_raw(path, columns, binary=True, plot=noise.DENSITY_PLOT, flags="real"):
    """Write named columns as ngspice's write does, names with spaces and repeats allowed."""
    names = [name for name, _ in columns]
    values = np.column_stack([np.asarray(value, dtype=float) for _, value in columns])
    lines = [
        "Title: * noise case",
        "Date: Thu Jan  1 00:00:01  1970",
        f"Plotname: {plot}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {values.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "frequency grid=3" if index == 0 else "voltage-density"
        lines.append(f"\t{index}\t{name}\t{kind}")
    header = ("\n".join(lines) + "\n").encode()
    if binary:
        path.write_bytes(header + b"Binary:\n" + values.astype("<f8").tobytes())
    else:
        rows = "".join(
            f" {index}" + "".join(f"\t{value:.15e}\n" for value in row) + "\n"
            for index, row in enumerate(values)
        )
        path.write_bytes(header + b"Values:\n" + rows.encode())
    return path


def run_columns(devices, gain=GAIN, pole=POLE, spectrum_scale=1.0, extra=()):
    """Columns of a noise1 plot: each device's density and its sources, and the totals."""
    shape = 1 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    total = np.sqrt(sum(level ** 2 for level in devices.values())) * shape
    columns = [("frequency", FREQUENCY), ("inoise_spectrum", total / (gain * shape))]
    for device, level in devices.items():
        columns.append((f"onoise_{device}", level * shape))
        columns.append((f"onoise_{device}_body thermal noise", level * shape))
        # PSP devices name their flicker source twice
        columns.append((f"onoise_{device}_flicker", 0 * shape))
        columns.append((f"onoise_{device}_flicker", 0 * shape))
    columns += list(extra)
    columns.append(("onoise_spectrum", total * spectrum_scale))
    return columns


def write_checks(path, ratio=CHECK_RATIO, temp=CHECK_TEMP, capacitance=CHECK_CAPACITANCE):
    frequency = np.logspace(6, 7, 11)
    kelvin = temp + noise.ZERO_CELSIUS
    onoise = np.sqrt(4 * noise.BOLTZMANN * kelvin * CHECK_RESISTANCE * ratio) * np.ones_like(frequency)
    columns = [
        ("frequency", frequency),
        ("onoise_spectrum", onoise),
        ("inoise_spectrum", onoise / CHECK_RESISTANCE),
        ("hold_cap", capacitance * np.ones_like(frequency)),
        ("temp_c", temp * np.ones_like(frequency)),
    ]
    return write_raw(path, columns)


def write_run(directory, devices=LEVELS, **changes):
    """A run folder as benches/noise.sp leaves it."""
    shutil.copy(CASES / "listing.txt", directory / noise.LISTING_FILE)
    write_raw(directory / noise.HOLD_FILE, run_columns(devices, **changes))
    write_raw(directory / noise.OUTPUT_FILE, run_columns(devices, **changes))
    write_checks(directory / noise.CHECKS_FILE)
    return directory


def figures_of(directory):
    figures, notes = noise.measure(directory)
    for text in notes:
        print(f"  note: {text}")
    return dict(figures)


# Integration


@pytest.mark.parametrize("pole", [3e6, 400e6, 5e9])
def test_one_pole_integral(pole):
    print(f"white noise through a pole at {pole:.3g} Hz, band {FREQUENCY[0]:.3g} to {FREQUENCY[-1]:.3g} Hz")
    level = 7e-9
    density = level / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    expected = level ** 2 * pole_power(FREQUENCY, pole)
    result = noise.integrate(FREQUENCY, density)
    print(f"  integral {result:.6g} V2, exact {expected:.6g} V2")
    assert result == pytest.approx(expected, rel=5e-3)


def test_one_pole_integral_over_a_wide_band_tends_to_pi_over_two():
    frequency = np.logspace(0, 14, 281)
    pole = 1e7
    print("one pole over fourteen decades against S pi/2 fp")
    result = noise.integrate(frequency, np.ones_like(frequency) / np.sqrt(1 + (frequency / pole) ** 2))
    assert result == pytest.approx(np.pi / 2 * pole, rel=5e-3)


def test_integral_on_a_linear_grid():
    print("white noise on a linear grid")
    frequency = np.linspace(1e6, 2e6, 11)
    assert noise.integrate(frequency, np.full(11, 3e-9)) == pytest.approx(9e-18 * 1e6, rel=1e-3)


@pytest.mark.parametrize("frequency", [[1e6], [1e6, 1e6], [2e6, 1e6], [0.0, 1e6]])
def test_integral_refuses_a_bad_grid(frequency):
    print(f"grid {frequency}")
    with pytest.raises(MeasurementError):
        noise.integrate(frequency, np.ones(len(frequency)))


# Raw files


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_raw_keeps_names_with_spaces_and_repeats(tmp_path, binary):
    print("binary raw file" if binary else "ASCII raw file")
    columns = run_columns(LEVELS)
    plot = rawfile.read(write_raw(tmp_path / "run.raw", columns, binary), noise.DENSITY_PLOT)
    assert plot.names == [name for name, _ in columns]
    assert len(plot) == FREQUENCY.size
    assert plot.column("frequency") == pytest.approx(FREQUENCY)
    assert plot.column("onoise_n.xdut.xcore.x60.nr1_body thermal noise")[0] == pytest.approx(
        LEVELS["n.xdut.xcore.x60.nr1"] / np.sqrt(1 + (FREQUENCY[0] / POLE) ** 2)
    )
    with pytest.raises(MeasurementError, match="appears 2 times"):
        plot.column("onoise_rsp_flicker")


def garble(path, how):
    """Damage a good binary run file in one way."""
    content = path.read_bytes()
    header, _, body = content.partition(b"Binary:\n")
    if how == "empty":
        path.write_bytes(b"")
    elif how == "short":
        path.write_bytes(content[: len(content) - 8 * 5])
    elif how == "long":
        path.write_bytes(content + b"\0" * 8)
    elif how == "no_values":
        path.write_bytes(header)
    elif how == "nan":
        values = np.frombuffer(body, dtype="<f8").copy()
        values[7] = np.nan
        path.write_bytes(header + b"Binary:\n" + values.tobytes())
    elif how == "complex":
        path.write_bytes(content.replace(b"Flags: real", b"Flags: complex"))
    elif how == "other_plot":
        path.write_bytes(content.replace(b"Noise Spectral Density Curves", b"Integrated Noise"))
    elif how == "count":
        path.write_bytes(content.replace(b"No. Variables: ", b"No. Variables: 1"))


@pytest.mark.parametrize(
    "how, message",
    [
        ("empty", "empty file"),
        ("short", "short or garbled"),
        ("long", "short or garbled"),
        ("no_values", "not an ngspice raw file"),
        ("nan", "nan"),
        ("complex", "only real plots"),
        ("other_plot", "expected 'Noise Spectral Density Curves'"),
        ("count", "variables listed"),
    ],
)
def test_raw_refuses_a_damaged_file(tmp_path, how, message):
    print(f"damaged run file: {how}")
    path = write_raw(tmp_path / "run.raw", run_columns(LEVELS))
    garble(path, how)
    with pytest.raises(MeasurementError, match=message):
        rawfile.read(path, noise.DENSITY_PLOT)


# Hand-written run files, written out by the test
GARBLED_RAW = 'Title: * noise case\nDate: Thu Jan  1 00:00:01  1970\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency grid=3\n  1 onoise_spectrum voltage-density\nValues:\n 0\t1.0e+05\n\t1.0e-08\n\n 1\t1.0e+06\n\t1.0e-08\n'
SHORT_RAW = 'Title: * noise case\nDate: Thu Jan  1 00:00:01  1970\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1.0e+05\n\t1.0e-08\n\n 1\t1.0e+06\n\t1.0e-08\n\n 2\t1.0e+07\n'


@pytest.mark.parametrize(
    "text, message",
    [(None, "no such file"), (GARBLED_RAW, "is garbled"), (SHORT_RAW, "short or garbled")],
)
def test_raw_refuses_the_hand_written_cases(tmp_path, text, message):
    print(f"hand-written run file, expecting '{message}'")
    path = tmp_path / "case.raw"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        rawfile.read(path)


def test_raw_refuses_too_few_points(tmp_path):
    print("run file of 121 points where 200 are needed")
    path = write_raw(tmp_path / "run.raw", run_columns(LEVELS))
    with pytest.raises(MeasurementError, match="121 points, at least 200"):
        rawfile.read(path, min_points=200)


# Listing and shares


def test_listing_reads_devices_and_skips_models():
    print("hand-written listing")
    netlist = noise.read_listing(CASES / "listing.txt")
    assert "q.xdut.xcore.x12.qnpn13g2" in netlist
    assert netlist["q.xdut.xcore.x30.qnpn13g2"][:2] == ["xdut.an", "xdut.an"]
    assert netlist["n.xdut.xcore.x60.nr1"][-1] == "xdut.xcore.x60:res_rppd"
    assert not any(name.startswith((".", "+", "*")) for name in netlist)


def test_listing_refuses_a_repeated_device(tmp_path):
    print("listing with a device twice")
    text = (CASES / "listing.txt").read_text()
    path = tmp_path / "listing.txt"
    path.write_text(text + "rsp srcp vinp 50\n")
    with pytest.raises(MeasurementError, match="rsp appears twice"):
        noise.read_listing(path)


def test_devices_fall_into_their_shares():
    print("grouping of the hand-written listing")
    groups = noise.classify(noise.read_listing(CASES / "listing.txt"))
    expected = {device: group for device, (group, _) in DEVICES.items()}
    expected.update({"vcc": "other", "c.xdut.cw_ap": "other", "c.xdut.xcore.x12.csub": "switch"})
    for device, group in expected.items():
        print(f"  {device}: {groups[device]}")
        assert groups[device] == group


@pytest.mark.parametrize("larger", ["n.xdut.xcore.x60.nr1", "q.xdut.xcore.x12.qnpn13g2"])
def test_shares_follow_device_names(larger):
    print(f"{larger} three times the other device")
    groups = noise.classify(noise.read_listing(CASES / "listing.txt"))
    pair = ("n.xdut.xcore.x60.nr1", "q.xdut.xcore.x12.qnpn13g2")
    levels = {device: (3e-9 if device == larger else 1e-9) for device in pair}
    shape = 1 / np.sqrt(1 + (FREQUENCY / POLE) ** 2)
    result = noise.shares(FREQUENCY, {device: level * shape for device, level in levels.items()}, groups)
    power = pole_power(FREQUENCY, POLE)
    assert set(result) == {"rb", "switch"}
    assert result["rb"] == pytest.approx(levels[pair[0]] ** 2 * power, rel=5e-3)
    assert result["switch"] == pytest.approx(levels[pair[1]] ** 2 * power, rel=5e-3)
    assert max(result, key=result.get) == groups[larger]


def test_shares_refuse_a_device_without_a_group():
    print("density of a device that the listing lacks")
    with pytest.raises(MeasurementError, match="has no share"):
        noise.shares(FREQUENCY, {"q.xdut.xcore.x99.qnpn13g2": np.ones_like(FREQUENCY)}, {})


# Whole run


def test_run_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", str(CHECK_TEMP))
    print("synthetic run folder")
    figures = figures_of(write_run(tmp_path))
    power = pole_power(FREQUENCY, POLE)
    kelvin = CHECK_TEMP + noise.ZERO_CELSIUS

    # Each share is the root sum of its devices
    for group in noise.GROUPS:
        expected = np.sqrt(sum(level ** 2 for each, level in DEVICES.values() if each == group) * power)
        print(f"  {group}_uv = {figures[f'{group}_uv']:.5g}, expected {expected * 1e6:.5g}")
        assert figures[f"{group}_uv"] == pytest.approx(expected * 1e6, rel=5e-3, abs=1e-9)
        assert figures[f"out_{group}_uv"] == pytest.approx(expected * 1e6, rel=5e-3, abs=1e-9)

    # Totals, kT/C and the corner checks
    track = np.sqrt(sum(level ** 2 for level in LEVELS.values()) * power)
    ktc = np.sqrt(2 * noise.BOLTZMANN * kelvin / CHECK_CAPACITANCE)
    assert figures["track_uv"] == pytest.approx(track * 1e6, rel=5e-3)
    assert figures["ktc_uv"] == pytest.approx(ktc * 1e6, rel=1e-6)
    assert figures["total_uv"] == pytest.approx(np.hypot(track, ktc) * 1e6, rel=5e-3)
    assert figures["rppd_ratio"] == pytest.approx(CHECK_RATIO, rel=1e-6)
    assert figures["hold_cap_pf"] == pytest.approx(CHECK_CAPACITANCE * 1e12, rel=1e-9)
    assert figures["track_gain"] == pytest.approx(GAIN, rel=1e-6)
    assert figures["track_bw_mhz"] == pytest.approx(POLE / 1e6, rel=0.02)
    assert 0 < figures["top_decade_pct"] < noise.TOP_DECADE_MAX * 100


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("python3 -m shroudhold.noise on a synthetic run folder")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path)))
    capsys.readouterr()
    assert noise.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:3] == ["total_uv", "track_uv", "ktc_uv"]
    assert all(np.isfinite(float(line.split(" = ")[1])) for line in lines)


@pytest.mark.parametrize(
    "damage, message",
    [
        ("no_listing", "no such file"),
        ("no_hold", "no such file"),
        ("no_output", "no such file"),
        ("no_checks", "no such file"),
        ("short_hold", "short or garbled"),
        ("nan_output", "nan"),
        ("unknown_device", "belongs to no device"),
        ("sum", "add up to"),
        ("silent_rppd", "r3_cmc rppd devices make no noise"),
        ("no_rb", "no rb share found"),
        ("not_tracking", "not tracking"),
        ("narrow_band", "band"),
        ("temperature", "the corner is at"),
    ],
)
def test_run_refuses(tmp_path, monkeypatch, capsys, damage, message):
    print(f"run folder with {damage}")
    monkeypatch.setenv("SIGNOFF_TEMP", str(CHECK_TEMP))
    devices = dict(LEVELS)
    changes = {}
    if damage == "unknown_device":
        changes["extra"] = [("onoise_q.xdut.xcore.x77.qnpn13g2", np.zeros_like(FREQUENCY))]
    elif damage == "sum":
        changes["spectrum_scale"] = 1.1
    elif damage == "silent_rppd":
        devices["n.xdut.xin.xre.nr1"] = devices["n.xdut.xcore.x60.nr1"] = 0.0
    elif damage == "no_rb":
        del devices["n.xdut.xcore.x60.nr1"]
    elif damage == "not_tracking":
        changes["gain"] = 0.01
    elif damage == "narrow_band":
        changes["pole"] = FREQUENCY[-1] / 3
    write_run(tmp_path, devices, **changes)

    if damage.startswith("no_"):
        files = {"listing": noise.LISTING_FILE, "hold": noise.HOLD_FILE,
                 "output": noise.OUTPUT_FILE, "checks": noise.CHECKS_FILE}
        name = files.get(damage[3:])
        if name:
            (tmp_path / name).unlink()
    elif damage == "short_hold":
        garble(tmp_path / noise.HOLD_FILE, "short")
    elif damage == "nan_output":
        garble(tmp_path / noise.OUTPUT_FILE, "nan")
    elif damage == "temperature":
        monkeypatch.setenv("SIGNOFF_TEMP", str(CHECK_TEMP + 100))

    with pytest.raises(MeasurementError, match=message):
        noise.measure(tmp_path)
    assert noise.main(["--dir", str(tmp_path)]) != 0
    assert "shroudhold.noise:" in capsys.readouterr().err
