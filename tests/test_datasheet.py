# Datasheet plots

import contextlib
import csv
import io
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from shroudhold import model, modelbench, post  # noqa: E402
from model_cases import base_parameters, spectrum_of  # noqa: E402

PERIOD = 10e-9
STEP = 25e-12
EDGE = 50e-12
VCLK = 1.2
FREQUENCY = 10.9375e6
CORNERS = ("tt", "slow")
PLOTS = (
    "record_spectrum.png",
    "model_spectrum.png",
    "model_sweep.png",
    "acquisition.png",
    "feedthrough.png",
    "pedestal.png",
)
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
SAMPLES = datasheet.read_limits(datasheet.LIMITS)["pedestal_samples"]

# Each corner of the synthetic runs has its own settling, distortion and pedestal spread
CORNER_SETUP = {
    "tt": {"tau": 0.30e-9, "third": 2e-4, "spread": 1.0, "transistor_db": 64.5},
    "slow": {"tau": 0.38e-9, "third": 1e-4, "spread": 0.8, "transistor_db": 62.25},
}


# Synthetic run folders


def clock_wave(time, edges):
    """Clock from (instant, level) pairs, with ramps of EDGE."""
    points, levels = [0.0], [edges[0][1]]
    for at, level in edges[1:]:
        points += [at - EDGE / 2, at + EDGE / 2]
        levels += [levels[-1], level]
    points.append(time[-1])
    levels.append(levels[-1])
    return np.interp(time, points, levels)


def track_and_hold(time, clock, source, tau):
    """Output that follows the input with one pole while clk is high and holds while it is low."""
    output = np.empty_like(source)
    output[0] = source[0]
    pull = 1 - math.exp(-STEP / tau)
    for index in range(1, len(time)):
        previous = output[index - 1]
        output[index] = previous + (source[index] - previous) * pull if clock[index] > VCLK / 2 else previous
    return output


def write_wave(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.10e", delimiter="  ")


def bench_columns(time, clock, source, output):
    return {
        "time": time,
        "clk": clock,
        "outp": 1.05 + output / 2,
        "outn": 1.05 - output / 2,
        "inp": 1.6 + source / 2,
        "inn": 1.6 - source / 2,
        "vce_q1": 1.2 + 0.1 * source,
    }


def run_post(folder, command):
    """post.log as signoff writes it: the figures, then the notes."""
    stdout, stderr = io.StringIO(), io.StringIO()
    saved = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    try:
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            status = post.main([command])
    finally:
        if saved is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = saved
    assert status == 0, stderr.getvalue()
    (folder / "post.log").write_text(stdout.getvalue() + stderr.getvalue())


def acquire_run(folder, setup):
    folder.mkdir(parents=True)
    time = np.arange(0, 240e-9 + STEP / 2, STEP)
    clock = clock_wave(time, [(0, VCLK), (20e-9, 0), (25e-9, VCLK), (127e-9, 0), (130e-9, VCLK)])
    source = np.where((time > 22e-9) & (time < 128e-9), 0.5, -0.5)
    output = track_and_hold(time, clock, source, setup["tau"])
    write_wave(folder / "acquire.txt", bench_columns(time, clock, source, output))
    run_post(folder, "acquire")


def record_run(folder, setup):
    folder.mkdir(parents=True)
    periods = 80
    time = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    edges = [(0, 0)]
    for period in range(periods):
        edges += [(2e-9 + period * PERIOD, VCLK), (7e-9 + period * PERIOD, 0)]
    clock = clock_wave(time, edges)
    source = 0.5 * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    output = track_and_hold(time, clock, source, 0.05e-9)
    output = output + setup["third"] * (2 * output) ** 3
    write_wave(folder / "record.txt", bench_columns(time, clock, source, output))
    run_post(folder, "record")


def pedestal_values(corner):
    """Unequal samples with a known mean and spread."""
    setup = CORNER_SETUP[corner]
    return setup["spread"] * np.sin(np.arange(1, SAMPLES + 1) * 1.7) + 0.1


def pedestal_run(spec, corner):
    for number, value in enumerate(pedestal_values(corner), start=1):
        folder = spec / "pedestal" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"ped_mv = {value:.7g}\nvce_max_v = 1.1\n# ped_mv: hold at 105 ns\n")


def parameter_data(corner):
    return base_parameters(
        corner=corner,
        temperature_c=27.0,
        g_in=[[1.0, 0.0], [1.0, 0.0], [0.9, -0.2], [0.5, -0.4]],
        c_rep_p_f=spectrum_of(9.2e-15),
        c_rep_n_f=spectrum_of(9.2e-15),
        r_emitter_ohm=20.0,
        r_base_ohm=500.0,
        buffer_poly=[0.0, 1.0, 0.0, -0.004 if corner == "tt" else -0.002],
    )


def model_run(folder, corner):
    folder.mkdir(parents=True)
    (folder / "parameters.json").write_text(json.dumps(parameter_data(corner)))
    parameters = model.load(folder / "parameters.json")
    modelbench.write_curves(parameters, folder)
    (folder / "command.log").write_text(
        "model: running bias\n"
        "# model figures come from the Python model\n"
        f"ft_model_db = {model.feedthrough_db(parameters):.6g}\n"
        f"ft_transistor_db = {CORNER_SETUP[corner]['transistor_db']:.6g}\n"
    )


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("runs")
    folders = {
        "transistors": base / "shroudhold.sim.acquire+record" / "spec",
        "mc": base / "shroudhold.sim.pedestal" / "spec",
        "model": base / "shroudhold.sim.model" / "spec",
    }
    for corner in CORNERS:
        print(f"writing the {corner} runs")
        acquire_run(folders["transistors"] / "acquire" / corner, CORNER_SETUP[corner])
        record_run(folders["transistors"] / "record" / corner, CORNER_SETUP[corner])
        pedestal_run(folders["mc"], corner)
        model_run(folders["model"] / "model" / corner, corner)
    return folders


def arguments(folders, out, corners=CORNERS):
    return [
        "--transistors", str(folders["transistors"]),
        "--mc", str(folders["mc"]),
        "--model", str(folders["model"]),
        "--out", str(out),
        "--corners", ",".join(corners),
    ]


def copied(runs, tmp_path, name):
    """The run set with one folder copied, so that a test can spoil the copy."""
    folders = dict(runs)
    folders[name] = tmp_path / name
    shutil.copytree(runs[name], folders[name])
    return folders


def refused(folders, out, capsys, corners=CORNERS):
    status = datasheet.main(arguments(folders, out, corners))
    message = capsys.readouterr().err.strip()
    print(f"  exit {status}: {message}")
    assert status != 0
    assert message.startswith("datasheet: ")
    assert not list(Path(out).glob("*.png")), "a plot was written from a partial set"
    return message


# Plots and figures


def test_plots_are_written_as_png(runs, tmp_path):
    out = tmp_path / "plots"
    print(f"datasheet.py on the synthetic runs, corners {','.join(CORNERS)}")
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "datasheet.py")] + arguments(runs, out),
        capture_output=True,
        text=True,
        timeout=300,
    )
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = out / name
        print(f"  {name}: {path.stat().st_size} bytes")
        assert path.read_bytes()[:8] == PNG_SIGNATURE
        assert path.stat().st_size < 100_000
        assert sum(name in line for line in result.stdout.splitlines()) == 1


def test_plots_repeat_exactly(runs, tmp_path):
    print("two runs into two folders give the same bytes")
    for folder in ("first", "second"):
        assert datasheet.main(arguments(runs, tmp_path / folder)) == 0
    for name in PLOTS + ("figures.csv",):
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name


def test_figures_csv_holds_the_inputs(runs, tmp_path):
    out = tmp_path / "plots"
    assert datasheet.main(arguments(runs, out)) == 0
    with (out / "figures.csv").open() as handle:
        rows = {row["corner"]: row for row in csv.DictReader(handle)}
    assert list(rows) == list(CORNERS)

    for corner in CORNERS:
        row = rows[corner]
        print(f"  {corner}: {dict(row)}")
        parameters = model.load(runs["model"] / "model" / corner / "parameters.json")
        assert float(row["ft_model_db"]) == pytest.approx(model.feedthrough_db(parameters), abs=1e-3)
        assert float(row["ft_transistor_db"]) == pytest.approx(CORNER_SETUP[corner]["transistor_db"])
        values = pedestal_values(corner)
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        assert float(row["ped_mean_mv"]) == pytest.approx(mean, abs=1e-5)
        assert float(row["ped_sigma_mv"]) == pytest.approx(sigma, rel=1e-5)
        assert int(row["ped_samples"]) == SAMPLES

        # Compare with the figures post printed for the same runs
        acquire = datasheet.read_figures(runs["transistors"] / "acquire" / corner / "post.log")
        record = datasheet.read_figures(runs["transistors"] / "record" / corner / "post.log")
        assert float(row["t_acq_ns"]) == pytest.approx(acquire["t_acq_ns"], rel=1e-5)
        assert float(row["record_sfdr_db"]) == pytest.approx(record["sfdr_db"], rel=1e-5)

    # Keep the corners apart
    assert float(rows["slow"]["t_acq_ns"]) > float(rows["tt"]["t_acq_ns"])


def test_pedestal_statistics_use_the_sample_sigma():
    values = [-1.0, 0.5, 2.0, 3.5]
    print(f"statistics of {values}")
    mean, sigma = datasheet.statistics(values)

    # Deviations are -2.25, -0.75, 0.75 and 2.25, so their squares add to 11.25 over 3 degrees of freedom
    assert mean == pytest.approx(1.25)
    assert sigma == pytest.approx(math.sqrt(11.25 / 3))


def test_pedestal_samples_read_in_order(runs):
    values = datasheet.pedestal_samples(runs["mc"], "slow", SAMPLES)
    print(f"slow: {len(values)} samples from {values.min():.3f} to {values.max():.3f} mV")
    assert values == pytest.approx(pedestal_values("slow"), abs=1e-6)


# Refused inputs


def test_missing_corner_folder_fails(runs, tmp_path, capsys):
    print("default corners, but the runs lack fast")
    message = refused(runs, tmp_path / "plots", capsys, corners=datasheet.CORNERS)
    assert "fast" in message and "no such run folder" in message


@pytest.mark.parametrize("name", ["transistors", "mc", "model"])
def test_missing_run_folder_fails(runs, tmp_path, capsys, name):
    print(f"--{name} names a folder that does not exist")
    folders = dict(runs)
    folders[name] = tmp_path / "absent"
    message = refused(folders, tmp_path / "plots", capsys)
    assert "absent" in message and "no such folder" in message


@pytest.mark.parametrize(
    "text",
    [
        "ped_mv = 0.3.1\n",
        "ped_mv = \n",
        "ped_mv = nan\n",
        "ped_mv = 0.31\nped_mv = 0.32\n",
        "vce_max_v = 1.1\n",
        "shroudhold.post pedestal: no complete hold phase\n",
        "",
    ],
)
def test_garbled_post_log_fails(runs, tmp_path, capsys, text):
    print(f"tt_sample_7/post.log holds {text!r}")
    folders = copied(runs, tmp_path, "mc")
    (folders["mc"] / "pedestal" / "tt_sample_7" / "post.log").write_text(text)
    message = refused(folders, tmp_path / "plots", capsys)
    assert "tt_sample_7" in message


def test_missing_sample_fails(runs, tmp_path, capsys):
    print(f"slow lacks sample {SAMPLES}")
    folders = copied(runs, tmp_path, "mc")
    shutil.rmtree(folders["mc"] / "pedestal" / f"slow_sample_{SAMPLES}")
    message = refused(folders, tmp_path / "plots", capsys)
    assert f"lacks sample {SAMPLES}" in message


def test_missing_waveform_fails(runs, tmp_path, capsys):
    print("record/slow has no record.txt")
    folders = copied(runs, tmp_path, "transistors")
    (folders["transistors"] / "record" / "slow" / "record.txt").unlink()
    message = refused(folders, tmp_path / "plots", capsys)
    assert "record.txt" in message


def test_truncated_waveform_fails(runs, tmp_path, capsys):
    print("acquire/tt stops at 150 ns, before the second step has settled")
    folders = copied(runs, tmp_path, "transistors")
    path = folders["transistors"] / "acquire" / "tt" / "acquire.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: int(150e-9 / STEP)]) + "\n")
    refused(folders, tmp_path / "plots", capsys)


def test_post_log_that_disagrees_fails(runs, tmp_path, capsys):
    print("acquire/tt/post.log gives a rise time the waveform does not")
    folders = copied(runs, tmp_path, "transistors")
    path = folders["transistors"] / "acquire" / "tt" / "post.log"
    lines = [
        f"t_acq_rise_ns = {float(line.split(' = ')[1]) + 0.05:.7g}" if line.startswith("t_acq_rise_ns") else line
        for line in path.read_text().splitlines()
    ]
    path.write_text("\n".join(lines) + "\n")
    message = refused(folders, tmp_path / "plots", capsys)
    assert "t_acq_rise_ns" in message


@pytest.mark.parametrize("figure", ["ft_transistor_db", "ft_model_db"])
def test_missing_model_figure_fails(runs, tmp_path, capsys, figure):
    print(f"model/tt/command.log without {figure}")
    folders = copied(runs, tmp_path, "model")
    path = folders["model"] / "model" / "tt" / "command.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(figure)))
    message = refused(folders, tmp_path / "plots", capsys)
    assert figure in message


def test_garbled_model_curve_fails(runs, tmp_path, capsys):
    print("model/slow/record_sweep.csv loses a field")
    folders = copied(runs, tmp_path, "model")
    path = folders["model"] / "model" / "slow" / "record_sweep.csv"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    message = refused(folders, tmp_path / "plots", capsys)
    assert "record_sweep.csv:3" in message


# Model corners


def test_model_corners_leave_other_rows_empty(runs, tmp_path):
    out = tmp_path / "plots"
    print("model plots at tt only, the rest at tt and slow")
    assert datasheet.main(arguments(runs, out) + ["--model-corners", "tt"]) == 0
    with (out / "figures.csv").open() as handle:
        rows = {row["corner"]: row for row in csv.DictReader(handle)}
    print(f"  {rows}")
    assert float(rows["tt"]["ft_transistor_db"]) == pytest.approx(CORNER_SETUP["tt"]["transistor_db"])
    assert rows["slow"]["ft_transistor_db"] == "" and rows["slow"]["ft_model_db"] == ""
    assert float(rows["slow"]["ped_sigma_mv"]) > 0
    assert all((out / name).read_bytes()[:8] == PNG_SIGNATURE for name in PLOTS)


def test_model_corner_outside_corners_is_refused(runs, tmp_path, capsys):
    print("--model-corners fast with --corners tt,slow")
    with pytest.raises(SystemExit) as stop:
        datasheet.main(arguments(runs, tmp_path / "plots") + ["--model-corners", "fast"])
    message = capsys.readouterr().err
    print(f"  exit {stop.value.code}: {message.strip().splitlines()[-1]}")
    assert stop.value.code != 0
    assert "fast" in message


def test_model_sweep_from_other_parameters_fails(runs, tmp_path, capsys):
    print("model/tt/record_sweep.csv written from the slow parameters")
    folders = copied(runs, tmp_path, "model")
    shutil.copy(folders["model"] / "model" / "slow" / "record_sweep.csv", folders["model"] / "model" / "tt" / "record_sweep.csv")
    message = refused(folders, tmp_path / "plots", capsys)
    assert "record_sweep.csv" in message and "SFDR" in message
