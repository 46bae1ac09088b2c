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
    "feedthrough_mc.png",
)
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
SAMPLES = datasheet.read_limits(datasheet.LIMITS)["pedestal_samples"]
MISMATCH_ROW = datasheet.mismatch_row(datasheet.MISMATCH_CONFIG)
HEADROOM_FAILURE = "check failed: sink headroom 0.2457 V on head_samp, below 0.25 V"

# Parts of the 5 MHz residual, 3000 and 4000 ppm, give 5000 ppm or 46.0206 dB
LOW_INPHASE_PPM = 3000.0
LOW_QUADRATURE_PPM = 4000.0
LOW_ATTEN_DB = -20 * math.log10(5e-3)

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


def feedthrough_log(attenuation, inphase, quadrature, failure=None):
    """post.log of one feedthrough sample, with the post's failure line where a check failed."""
    text = (
        f"atten_db = {attenuation:.7g}\ntone_out_uv = 300.1\ntone_in_v = 0.4998\n"
        f"inphase_ppm = {inphase:.7g}\nquadrature_ppm = {quadrature:.7g}\n"
        "q5_off_margin_v = 1.2\nsink_headroom_v = 0.2457\n# sink_headroom_v: head_samp\n"
    )
    if failure:
        text += f"shroudhold.post feedthrough: {failure}\n"
    return text


def feedthrough_values(corner):
    """Unequal attenuations and residual parts with known statistics, one sample of slow failing its post."""
    numbers = np.arange(1, MISMATCH_ROW["samples"] + 1)
    attenuation = 64.0 + CORNER_SETUP[corner]["spread"] * 5 * np.sin(numbers * 1.3)
    inphase = -500.0 + 40.0 * np.cos(numbers * 0.7)
    quadrature = -250.0 + 8.0 * np.sin(numbers * 0.9)
    failed = {5} if corner == "slow" else set()
    return attenuation, inphase, quadrature, failed


def feedthrough_mc_run(spec, corner):
    (spec.parent / "netlists").mkdir(parents=True, exist_ok=True)
    (spec.parent / "netlists" / "th_core.spice").write_text("* extracted th_core\n")
    attenuation, inphase, quadrature, failed = feedthrough_values(corner)
    for index in range(MISMATCH_ROW["samples"]):
        number = index + 1
        folder = spec / "feedthrough" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        failure = HEADROOM_FAILURE if number in failed else None
        (folder / "post.log").write_text(feedthrough_log(attenuation[index], inphase[index], quadrature[index], failure))


def low_frequency_run(spec, netlist="th_core.spice"):
    (spec.parent / "netlists").mkdir(parents=True)
    (spec.parent / "netlists" / netlist).write_text("* th_core\n")
    folder = spec / datasheet.LOW_FREQUENCY_BENCH / datasheet.LOW_FREQUENCY_CORNER
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(feedthrough_log(LOW_ATTEN_DB, LOW_INPHASE_PPM, LOW_QUADRATURE_PPM))
    return folder / "post.log"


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
        "mc_feedthrough": base / "feedthrough.sim.feedthrough" / "spec",
        "model": base / "shroudhold.sim.model" / "spec",
        "feedthrough_5mhz": base / "feedthrough_5mhz.sim.feedthrough_5mhz" / "spec",
    }
    print("writing the 5 MHz feedthrough run")
    low_frequency_run(folders["feedthrough_5mhz"])
    for name in ("transistors", "mc"):
        netlists = folders[name].parent / "netlists"
        netlists.mkdir(parents=True)
        for cell in ("th_core", "th_inbuf", "th_outbuf"):
            (netlists / f"{cell}.spice").write_text(f"* extracted {cell}\n")
    for corner in CORNERS:
        print(f"writing the {corner} runs")
        acquire_run(folders["transistors"] / "acquire" / corner, CORNER_SETUP[corner])
        record_run(folders["transistors"] / "record" / corner, CORNER_SETUP[corner])
        pedestal_run(folders["mc"], corner)
        feedthrough_mc_run(folders["mc_feedthrough"], corner)
        model_run(folders["model"] / "model" / corner, corner)
    return folders


def arguments(folders, out, corners=CORNERS):
    return [
        "--transistors", str(folders["transistors"]),
        "--mc", str(folders["mc"]),
        "--mc-feedthrough", str(folders["mc_feedthrough"]),
        "--model", str(folders["model"]),
        "--feedthrough-5mhz", str(folders["feedthrough_5mhz"]),
        "--out", str(out),
        "--corners", ",".join(corners),
    ]


def copied(runs, tmp_path, name):
    """The run set with one folder copied, so that a test can spoil the copy."""
    folders = dict(runs)
    folders[name] = tmp_path / name
    shutil.copytree(runs[name], folders[name])
    return folders


def copied_low_frequency(runs, tmp_path):
    """The run set with the 5 MHz feedthrough run copied along with its netlists."""
    folders = dict(runs)
    base = tmp_path / "feedthrough_5mhz.sim.feedthrough_5mhz"
    shutil.copytree(runs["feedthrough_5mhz"].parent, base)
    folders["feedthrough_5mhz"] = base / "spec"
    return folders


def low_frequency_log(folders):
    return folders["feedthrough_5mhz"] / datasheet.LOW_FREQUENCY_BENCH / datasheet.LOW_FREQUENCY_CORNER / "post.log"


def copied_feedthrough(runs, tmp_path):
    """The run set with the feedthrough mismatch run copied along with its netlists."""
    folders = dict(runs)
    base = tmp_path / "feedthrough.sim.feedthrough"
    shutil.copytree(runs["mc_feedthrough"].parent, base)
    folders["mc_feedthrough"] = base / "spec"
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

        # Take the feedthrough spread over the samples that gave a figure
        attenuation, _, _, failed = feedthrough_values(corner)
        kept = [value for number, value in enumerate(attenuation, start=1) if number not in failed]
        mean = sum(kept) / len(kept)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in kept) / (len(kept) - 1))
        assert int(row["ft_mc_figures"]) == MISMATCH_ROW["samples"] - len(failed)
        assert float(row["ft_mc_mean_db"]) == pytest.approx(mean, rel=1e-5)
        assert float(row["ft_mc_sigma_db"]) == pytest.approx(sigma, rel=1e-5)
        assert float(row["ft_mc_worst_db"]) == pytest.approx(min(kept), rel=1e-5)

    # Keep the corners apart
    assert float(rows["slow"]["t_acq_ns"]) > float(rows["tt"]["t_acq_ns"])
    assert int(rows["slow"]["ft_mc_figures"]) == int(rows["tt"]["ft_mc_figures"]) - 1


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


def sample(number, attenuation, inphase=-500.0, quadrature=-250.0, reasons=()):
    figures = {} if reasons else {"atten_db": attenuation, "inphase_ppm": inphase, "quadrature_ppm": quadrature}
    return datasheet.Sample("tt", number, Path(f"tt_sample_{number}/post.log"), figures, list(reasons))


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_feedthrough_spread_of_known_samples(order):
    values = [62.0, 64.0, 66.0, 68.0]
    inphase = [-100.0, -200.0, -300.0, -400.0]
    quadrature = [10.0, 20.0, 30.0, 40.0]
    if order == "falling":
        values, inphase, quadrature = values[::-1], inphase[::-1], quadrature[::-1]
    samples = [sample(number, *parts) for number, parts in enumerate(zip(values, inphase, quadrature), start=1)]

    # A sample voided by its post sits between the others and must change nothing but the count
    samples.insert(2, sample(5, None, reasons=[HEADROOM_FAILURE]))
    spread = datasheet.feedthrough_spread(samples, 65.0, mark=66.5)
    print(f"{order}: {spread}")

    # Deviations are -3, -1, 1 and 3 dB, so their squares add to 20 over 3 degrees of freedom
    assert (spread.samples, spread.figures) == (5, 4)
    assert spread.mean == pytest.approx(65.0)
    assert spread.sigma == pytest.approx(math.sqrt(20 / 3))
    assert spread.worst == 62.0
    assert spread.worst_sample == (1 if order == "rising" else 4)
    assert (spread.under_limit, spread.under_mark) == (2, 3)
    assert spread.inphase == pytest.approx((-250.0, math.sqrt(50000 / 3)))
    assert spread.quadrature == pytest.approx((25.0, math.sqrt(500 / 3)))


def test_feedthrough_spread_without_figures():
    spread = datasheet.feedthrough_spread([sample(1, None, reasons=["clk never falls, so there is no hold"])], 60.0)
    print(f"one failed sample: {spread}")
    assert (spread.samples, spread.figures, spread.under_limit) == (1, 0, 0)
    assert spread.mean is None and spread.sigma is None and spread.worst is None

    spread = datasheet.feedthrough_spread([sample(1, 58.5)], 60.0)
    print(f"one sample: {spread}")
    assert (spread.mean, spread.sigma, spread.worst, spread.under_limit) == (58.5, None, 58.5, 1)


def test_feedthrough_sample_keeps_the_reason(tmp_path):
    folder = tmp_path / "slow_sample_17"
    folder.mkdir()
    (folder / "post.log").write_text(feedthrough_log(63.1, -650.7, -261.0, HEADROOM_FAILURE))
    found = datasheet.feedthrough_sample(folder)
    print(f"check failed: {found}")
    assert (found.corner, found.number, found.figures) == ("slow", 17, {})
    assert found.reasons == [HEADROOM_FAILURE]

    (folder / "post.log").write_text("shroudhold.post feedthrough: clk never falls, so there is no hold\n")
    found = datasheet.feedthrough_sample(folder)
    print(f"no measurement: {found}")
    assert found.reasons == ["clk never falls, so there is no hold"]

    (folder / "post.log").write_text(feedthrough_log(63.1, -650.7, -261.0))
    found = datasheet.feedthrough_sample(folder)
    print(f"passed: {found.figures}")
    assert found.reasons == []
    assert (found.figures["atten_db"], found.figures["inphase_ppm"], found.figures["quadrature_ppm"]) == (63.1, -650.7, -261.0)


def test_feedthrough_samples_read_in_order(runs):
    found = datasheet.feedthrough_samples(runs["mc_feedthrough"], "slow", MISMATCH_ROW["samples"])
    attenuation, _, _, failed = feedthrough_values("slow")
    print(f"slow: {len(found)} samples, {sum(bool(item.reasons) for item in found)} without a figure")
    assert [item.number for item in found] == list(range(1, MISMATCH_ROW["samples"] + 1))
    for item in found:
        if item.number in failed:
            assert item.reasons == [HEADROOM_FAILURE] and item.figures == {}
        else:
            assert item.figures["atten_db"] == pytest.approx(attenuation[item.number - 1], abs=1e-5)


def test_mismatch_row_is_read_from_the_configuration():
    print(f"{datasheet.MISMATCH_CONFIG}: {MISMATCH_ROW}")
    assert MISMATCH_ROW == {"name": "feedthrough_mc", "min": 60.0, "samples": 30}


# Refused inputs


def test_missing_corner_folder_fails(runs, tmp_path, capsys):
    print("default corners, but the runs lack fast")
    message = refused(runs, tmp_path / "plots", capsys, corners=datasheet.CORNERS)
    assert "fast" in message and "no such run folder" in message


@pytest.mark.parametrize("name", ["transistors", "mc", "mc_feedthrough", "model", "feedthrough_5mhz"])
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


@pytest.mark.parametrize(
    "text",
    [
        feedthrough_log(63.1, -650.7, -261.0).replace("atten_db", "atten_dB"),
        feedthrough_log(63.1, -650.7, -261.0).replace("inphase_ppm = ", "inphase_ppm = -"),
        feedthrough_log(63.1, -650.7, -261.0) + "atten_db = 64.2\n",
        "Traceback (most recent call last):\n",
        "shroudhold.post pedestal: no complete hold phase\n",
        "",
        None,
    ],
)
def test_garbled_feedthrough_sample_fails(runs, tmp_path, capsys, text):
    print(f"slow_sample_9/post.log holds {text!r}")
    folders = copied_feedthrough(runs, tmp_path)
    log = folders["mc_feedthrough"] / "feedthrough" / "slow_sample_9" / "post.log"
    if text is None:
        log.unlink()
    else:
        log.write_text(text)
    message = refused(folders, tmp_path / "plots", capsys)
    assert "slow_sample_9" in message


def test_missing_feedthrough_sample_fails(runs, tmp_path, capsys):
    print("tt lacks feedthrough sample 12")
    folders = copied_feedthrough(runs, tmp_path)
    shutil.rmtree(folders["mc_feedthrough"] / "feedthrough" / "tt_sample_12")
    message = refused(folders, tmp_path / "plots", capsys)
    assert "lacks sample 12" in message


def test_feedthrough_run_without_core_netlist_fails(runs, tmp_path, capsys):
    print("the feedthrough mismatch run has no th_core netlist")
    folders = copied_feedthrough(runs, tmp_path)
    shutil.rmtree(folders["mc_feedthrough"].parent / "netlists")
    message = refused(folders, tmp_path / "plots", capsys)
    assert "no th_core netlist" in message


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


# Low-frequency feedthrough point


def drawn_lines(monkeypatch):
    """Label and data of every line of each chart, kept as the charts are saved."""
    drawn = {}
    save = datasheet.save

    def keep(chart, path, layout=True):
        drawn[path.name] = [
            (line.get_label(), list(line.get_xdata()), list(line.get_ydata()))
            for axes in chart.axes
            for line in axes.get_lines()
        ]
        save(chart, path, layout)

    monkeypatch.setattr(datasheet, "save", keep)
    return drawn


def low_frequency_points(drawn):
    return [line for line in drawn["feedthrough.png"] if " MHz, " in line[0] and line[0].startswith("transistors")]


def test_low_frequency_point_is_drawn(runs, tmp_path, monkeypatch):
    drawn = drawn_lines(monkeypatch)
    print("datasheet.py with the 5 MHz run at fast")
    assert datasheet.main(arguments(runs, tmp_path / "plots")) == 0
    points = low_frequency_points(drawn)
    print(f"  feedthrough.png: {points}")
    assert len(points) == 1
    label, frequency, attenuation = points[0]
    assert frequency == [pytest.approx(5.0)]
    assert attenuation == [pytest.approx(LOW_ATTEN_DB, abs=1e-5)]
    assert label == f"transistors fast, 5 MHz, {LOW_ATTEN_DB:.1f} dB (extracted core)"

    # Keep the model's 47 MHz points beside it
    assert sum(line[1] == [model.TONE / 1e6] for line in drawn["feedthrough.png"]) == len(CORNERS)


def test_low_frequency_point_names_a_schematic_core(runs, tmp_path, monkeypatch):
    print("the 5 MHz run simulated the schematic th_core")
    folders = dict(runs)
    folders["feedthrough_5mhz"] = tmp_path / "feedthrough_5mhz.sim.feedthrough_5mhz" / "spec"
    low_frequency_run(folders["feedthrough_5mhz"], netlist="th_core.schematic.spice")
    drawn = drawn_lines(monkeypatch)
    assert datasheet.main(arguments(folders, tmp_path / "plots")) == 0
    points = low_frequency_points(drawn)
    print(f"  {points[0][0]}")
    assert points[0][0].endswith("(schematic core)")


def test_tone_point_keeps_the_parts(tmp_path):
    spec = tmp_path / "spec"
    log = low_frequency_run(spec)
    print(f"{log}: in-phase -3000 ppm, quadrature 4000 ppm")
    log.write_text(feedthrough_log(LOW_ATTEN_DB, -LOW_INPHASE_PPM, LOW_QUADRATURE_PPM))
    point = datasheet.tone_point(spec, datasheet.LOW_FREQUENCY_BENCH, "fast", 5e6)
    print(f"  {point}")
    assert point.atten_db == pytest.approx(46.0206, abs=1e-4)
    assert (point.inphase_ppm, point.quadrature_ppm) == (-3000.0, 4000.0)
    assert (point.corner, point.frequency, point.core) == ("fast", 5e6, "extracted core")


@pytest.mark.parametrize(
    "text",
    [
        # attenuation of half the residual, 6 dB off its parts
        feedthrough_log(LOW_ATTEN_DB + 20 * math.log10(2), LOW_INPHASE_PPM, LOW_QUADRATURE_PPM),
        feedthrough_log(LOW_ATTEN_DB, LOW_INPHASE_PPM, LOW_QUADRATURE_PPM) + f"shroudhold.post feedthrough: {HEADROOM_FAILURE}\n",
        feedthrough_log(LOW_ATTEN_DB, LOW_INPHASE_PPM, LOW_QUADRATURE_PPM).replace("quadrature_ppm", "quadrature"),
        feedthrough_log(LOW_ATTEN_DB, LOW_INPHASE_PPM, LOW_QUADRATURE_PPM).replace(f"atten_db = {LOW_ATTEN_DB:.7g}", "atten_db = "),
        feedthrough_log(0.0, 0.0, 0.0),
        "shroudhold.post feedthrough: window ends at 306 ns, after the waveform (210 ns)\n",
        "",
        None,
    ],
)
def test_garbled_low_frequency_run_fails(runs, tmp_path, capsys, text):
    print(f"the 5 MHz post.log holds {text!r}")
    folders = copied_low_frequency(runs, tmp_path)
    log = low_frequency_log(folders)
    if text is None:
        log.unlink()
    else:
        log.write_text(text)
    message = refused(folders, tmp_path / "plots", capsys)
    assert str(log) in message


def test_low_frequency_run_without_its_corner_fails(runs, tmp_path, capsys):
    print("the 5 MHz run has no fast folder")
    folders = copied_low_frequency(runs, tmp_path)
    shutil.rmtree(low_frequency_log(folders).parent)
    message = refused(folders, tmp_path / "plots", capsys)
    assert "no such run folder" in message and "fast" in message


def test_low_frequency_run_without_core_netlist_fails(runs, tmp_path, capsys):
    print("the 5 MHz run has no th_core netlist")
    folders = copied_low_frequency(runs, tmp_path)
    shutil.rmtree(folders["feedthrough_5mhz"].parent / "netlists")
    message = refused(folders, tmp_path / "plots", capsys)
    assert "no th_core netlist" in message


def test_bench_tone_matches_the_deck():
    tone = datasheet.bench_tone(datasheet.LOW_FREQUENCY_CONFIG, datasheet.LOW_FREQUENCY_BENCH)
    deck = ROOT / "benches" / f"{datasheet.LOW_FREQUENCY_BENCH}.sp"
    fields = [word for line in deck.read_text().splitlines() if line.startswith(".param") for word in line.split()]
    frequency = [float(word.split("=")[1]) for word in fields if word.startswith("fin=")]
    print(f"post fits {tone:g} Hz, {deck.name} sets fin {frequency}")
    assert tone == 5e6
    assert frequency == [tone]


@pytest.mark.parametrize(
    "bench",
    [
        "",
        '[[bench]]\nname = "feedthrough_5mhz"\ndeck = "benches/feedthrough_5mhz.sp"\n',
        '[[bench]]\nname = "feedthrough_5mhz"\npost = "python3 -m shroudhold.post droop"\n',
        '[[bench]]\nname = "feedthrough_5mhz"\npost = "python3 -m shroudhold.post feedthrough --f five"\n',
        '[[bench]]\nname = "feedthrough_5mhz"\npost = "python3 -m shroudhold.post feedthrough --f 5e6"\n' * 2,
        '[[bench]]\nname = "feedthrough_5mhz"\npost = "python3 -m shroudhold.post feedthrough --f \'5e6"\n',
        "[[bench]\n",
    ],
)
def test_bench_tone_refuses_a_bad_configuration(tmp_path, capsys, bench):
    path = tmp_path / "feedthrough_5mhz.toml"
    path.write_text(bench)
    print(f"configuration holds {bench!r}")
    with pytest.raises(datasheet.MeasurementError) as error:
        datasheet.bench_tone(path, datasheet.LOW_FREQUENCY_BENCH)
    capsys.readouterr()
    print(f"  {error.value}")
    assert str(path) in str(error.value)


@pytest.mark.parametrize(
    "files, expected",
    [
        (["th_core.spice", "th_inbuf.spice", "th_outbuf.spice"], "extracted core and buffers"),
        (["th_core.spice", "th_inbuf.schematic.spice", "th_outbuf.spice"], "extracted core and th_outbuf"),
        (["th_core.spice", "th_inbuf.schematic.spice", "th_outbuf.schematic.spice"], "extracted core"),
        (["th_core.schematic.spice", "th_inbuf.spice", "th_outbuf.spice"], "schematic core"),
    ],
    ids=["all_drawn", "output_only", "core_only", "schematic_core"],
)
def test_core_netlist_names_the_extracted_blocks(tmp_path, files, expected):
    print(f"netlists {files}")
    spec = tmp_path / "spec"
    (tmp_path / "netlists").mkdir()
    for name in files:
        (tmp_path / "netlists" / name).write_text(f"* {name}\n")
    assert datasheet.core_netlist(spec) == expected
