#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shroudhold import clock, model, post, spectrum, waveform  # noqa: E402
from shroudhold.errors import MeasurementError, report  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LIMITS = ROOT / "signoff" / "shroudhold.limits.toml"
MISMATCH_CONFIG = ROOT / "signoff" / "mismatch" / "feedthrough.toml"
LOW_FREQUENCY_CONFIG = ROOT / "signoff" / "model" / "feedthrough_5mhz.toml"
LOW_FREQUENCY_BENCH = "feedthrough_5mhz"
LOW_FREQUENCY_CORNER = "fast"

# Second mark of the feedthrough spread, 5 dB above the row
FEEDTHROUGH_MARK_DB = 65.0

# post.log holds 7 significant digits and command.log 6
AGREEMENT = 1e-5
MODEL_AGREEMENT = 1e-4

# atten_db against its in-phase and quadrature parts, each printed with 7 significant digits
PARTS_AGREEMENT_DB = 1e-3

# Plot style
SIZE = (6.0, 3.5)
DPI = 100
COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
EXTRA_COLORS = ("tab:red", "tab:purple", "tab:brown")
STYLE = {
    "font.family": "DejaVu Sans",
    "font.size": 8,
    "axes.titlesize": 9,
    "legend.fontsize": 7,
    "axes.grid": True,
    "grid.alpha": 0.3,
    "lines.linewidth": 1.0,
}
FLOOR_DB = -130.0

# Acquisition window around the track edge
BEFORE_EDGE = 1e-9
AFTER_EDGE = 7e-9

FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
POST_FAILURE = re.compile(r"^shroudhold\.post feedthrough: (.+)$")
FEEDTHROUGH_FIGURES = ("atten_db", "inphase_ppm", "quadrature_ppm")
CSV_COLUMNS = (
    "corner",
    "ft_transistor_db",
    "ft_model_db",
    "ped_mean_mv",
    "ped_sigma_mv",
    "ped_samples",
    "t_acq_ns",
    "record_sfdr_db",
    "ft_mc_figures",
    "ft_mc_mean_db",
    "ft_mc_sigma_db",
    "ft_mc_worst_db",
)


def say(text):
    print(f"datasheet: {text}", flush=True)


def palette(corners):
    others = iter(EXTRA_COLORS * len(corners))
    return {corner: COLORS[corner] if corner in COLORS else next(others) for corner in corners}


# Input files


def read_figures(path, strict=True):
    """Figures printed as 'name = number', notes as '# ...'.

    A post.log holds nothing else, so any other line means a failed or garbled run. A command
    log also holds progress lines, which are skipped when strict is off.
    """
    path = Path(path)
    return parse_figures(waveform.read_lines(path), path, strict)


def parse_figures(lines, path, strict=True):
    figures = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = FIGURE_LINE.match(text)
        if not match:
            if strict:
                raise MeasurementError(f"{path}:{number}: neither a figure nor a note: {text!r}")
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} is '{field}', not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is {field}")
        if name in figures:
            raise MeasurementError(f"{path}:{number}: {name} is given twice")
        figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise MeasurementError(f"{path}: no {name}")
    return figures[name]


def agree(value, figures, name, path, tolerance=AGREEMENT):
    """Refuse a plotted value that differs from the run's own figure."""
    printed = figure(figures, name, path)
    if abs(value - printed) > tolerance * max(1.0, abs(printed)):
        raise MeasurementError(
            f"{path}: {name} = {printed:.7g}, but the waveform gives {value:.7g}"
        )


def read_table(path, columns, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    if not rows or rows[0] != list(columns):
        header = ",".join(rows[0]) if rows else "nothing"
        raise MeasurementError(f"{path}: header is {header}, expected {','.join(columns)}")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise MeasurementError(f"{path}:{number}: {len(row)} fields, expected {len(columns)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {row} holds a field that is not a number") from None
    if len(values) < min_rows:
        raise MeasurementError(f"{path}: {len(values)} rows, at least {min_rows} needed")
    table = np.array(values)
    if not np.isfinite(table).all():
        raise MeasurementError(f"{path}: a value is not finite")
    if (np.diff(table[:, 0]) <= 0).any() or table[0, 0] <= 0:
        raise MeasurementError(f"{path}: {columns[0]} must rise from above zero")
    return {name: table[:, index] for index, name in enumerate(columns)}


def read_toml(path):
    """Contents of a TOML file, or a MeasurementError that names it."""
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None


def read_limits(path):
    path = Path(path)
    data = read_toml(path)
    rows = {row.get("name"): row for row in data.get("spec", [])}
    wanted = {
        "feedthrough": ("min",),
        "acquisition": ("max",),
        "pedestal": ("min", "max", "samples"),
        "sfdr": ("min",),
        "sampling": ("min",),
    }
    limits = {}
    for name, keys in wanted.items():
        for key in keys:
            value = rows.get(name, {}).get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise MeasurementError(f"{path}: spec {name} has no {key}")
            limits[f"{name}_{key}"] = value
    return limits


def spec_folder(directory, option):
    directory = Path(directory)
    if not directory.is_dir():
        raise MeasurementError(f"{option} {directory}: no such folder")
    if (directory / "spec").is_dir():
        directory = directory / "spec"
    return directory


def run_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    return folder


# Transistor runs


@dataclass
class Record:
    values: np.ndarray
    rate: float
    cycles: int
    sfdr_db: float


@dataclass
class Step:
    direction: str
    time: np.ndarray
    error: np.ndarray
    value: np.ndarray
    settle: float


def transistor_record(folder):
    """Held samples of the record, taken as the record bench's post-processing takes them."""
    args = post.parser().parse_args(["record"])
    log = folder / "post.log"
    figures = read_figures(log)
    data = post.load(folder, "record", ("clk", "outp", "outn"))
    held = clock.held_samples(data, args.samples, args.at)
    cycles = spectrum.coherent_cycles(post.RECORD_FREQUENCIES["record"], args.fs, args.samples)
    sfdr = spectrum.sfdr_db(held.values, cycles)
    agree(sfdr, figures, "sfdr_db", log)
    return Record(values=held.values, rate=args.fs, cycles=cycles, sfdr_db=sfdr)


def acquisition_steps(folder):
    """Both full-scale steps, found and settled by the acquire bench's own post-processing.

    Every settling time is checked against the one in post.log.
    """
    args = post.parser().parse_args(["acquire"])
    log = folder / "post.log"
    figures = read_figures(log)
    data = post.load(folder, "acquire", ("clk", "outp", "outn"))
    time = data["time"]
    vout = post.differential(data, "outp", "outn")
    try:
        found = post.acquisition_steps(data, args)
    except MeasurementError as error:
        raise MeasurementError(f"{folder}: {error}") from None

    steps = {}
    for direction, (event, _, final, settle) in found.items():
        if event - BEFORE_EDGE < time[0]:
            raise MeasurementError(f"{folder}: no waveform before the track edge at {event * 1e9:.4g} ns")
        agree(settle * 1e9, figures, f"t_acq_{direction}_ns", log)
        times, values = waveform.segment(time, vout, event - BEFORE_EDGE, event + AFTER_EDGE)
        steps[direction] = Step(direction, times - event, values - final, values, settle)
    return [steps[direction] for direction in ("rise", "fall")], args.tol


# Mismatch run


def sample_folders(bench, corner, count):
    """Folders of every mismatch sample of one corner, numbered 1 to count."""
    if not bench.is_dir():
        raise MeasurementError(f"{bench}: no such folder")
    numbers = []
    for entry in bench.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if entry.is_dir() and match and match[1] == corner:
            numbers.append(int(match[2]))
    expected = set(range(1, count + 1))
    missing = sorted(expected - set(numbers))
    extra = sorted(set(numbers) - expected)
    if missing:
        shown = ", ".join(str(number) for number in missing[:10])
        raise MeasurementError(f"{bench}: {corner} lacks sample {shown} of {count}")
    if extra:
        raise MeasurementError(f"{bench}: {corner} has sample {extra[0]}, beyond the {count} expected")
    return [bench / f"{corner}_sample_{number}" for number in range(1, count + 1)]


def pedestal_samples(spec, corner, count):
    """ped_mv of every mismatch sample of one corner, numbered 1 to count."""
    values = []
    for folder in sample_folders(spec / "pedestal", corner, count):
        log = folder / "post.log"
        values.append(figure(read_figures(log), "ped_mv", log))
    return np.array(values)


@dataclass
class Sample:
    corner: str
    number: int
    log: Path
    figures: dict
    reasons: list


def feedthrough_sample(folder):
    """Figures of one feedthrough sample, or the reasons its post gave none.

    The post prints its figures even when one of its own checks fails, and signoff then voids
    them, so a sample with a failure line keeps no figure.
    """
    folder = Path(folder)
    match = SAMPLE_FOLDER.match(folder.name)
    if not match or not folder.is_dir():
        raise MeasurementError(f"{folder}: no such sample folder")
    log = folder / "post.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file, so the simulation or its post stopped first (see run.log)")
    lines = waveform.read_lines(log)

    # Blank the failure lines, so that the others keep their line numbers
    reasons = [found[1] for line in lines if (found := POST_FAILURE.match(line.strip()))]
    figures = parse_figures(["" if POST_FAILURE.match(line.strip()) else line for line in lines], log)
    if reasons:
        return Sample(match[1], int(match[2]), log, {}, reasons)
    for name in FEEDTHROUGH_FIGURES:
        figure(figures, name, log)
    return Sample(match[1], int(match[2]), log, figures, [])


def feedthrough_samples(spec, corner, count):
    """Every feedthrough sample of one corner, numbered 1 to count."""
    return [feedthrough_sample(folder) for folder in sample_folders(spec / "feedthrough", corner, count)]


@dataclass
class Spread:
    samples: int
    figures: int
    mean: float
    sigma: float
    worst: float
    worst_sample: int
    under_limit: int
    under_mark: int
    inphase: tuple
    quadrature: tuple


def mean_and_sigma(values):
    """Mean and sample sigma, None where too few values give one."""
    if len(values) >= 2:
        return statistics(values)
    return (float(values[0]) if values else None), None


def feedthrough_spread(samples, limit, mark=FEEDTHROUGH_MARK_DB):
    """Attenuation statistics over the samples with a figure. The worst is the least attenuation."""
    measured = [sample for sample in samples if not sample.reasons]
    attenuation = [sample.figures["atten_db"] for sample in measured]
    mean, sigma = mean_and_sigma(attenuation)
    worst = min(measured, key=lambda sample: sample.figures["atten_db"]) if measured else None
    return Spread(
        samples=len(samples),
        figures=len(measured),
        mean=mean,
        sigma=sigma,
        worst=worst.figures["atten_db"] if worst else None,
        worst_sample=worst.number if worst else None,
        under_limit=sum(value < limit for value in attenuation),
        under_mark=sum(value < mark for value in attenuation),
        inphase=mean_and_sigma([sample.figures["inphase_ppm"] for sample in measured]),
        quadrature=mean_and_sigma([sample.figures["quadrature_ppm"] for sample in measured]),
    )


def mismatch_row(path):
    """Lower limit and sample count of the configuration's mismatch row on feedthrough.atten_db."""
    path = Path(path)
    data = read_toml(path)
    rows = [row for row in data.get("spec", []) if row.get("figure") == "feedthrough.atten_db" and "samples" in row]
    if len(rows) != 1:
        raise MeasurementError(f"{path}: {len(rows)} rows on feedthrough.atten_db with samples, one expected")
    row = rows[0]
    for key in ("min", "samples"):
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasurementError(f"{path}: spec {row.get('name')} has no {key}")
    if row["samples"] != int(row["samples"]) or row["samples"] < 1:
        raise MeasurementError(f"{path}: spec {row.get('name')} has {row['samples']} samples")
    return {"name": row.get("name", ""), "min": float(row["min"]), "samples": int(row["samples"])}


def core_netlist(spec):
    """Which th_core netlist the run simulated, and which buffers were extracted beside it."""
    netlists = Path(spec).parent / "netlists"
    if (netlists / "th_core.schematic.spice").is_file():
        return "schematic core"
    if not (netlists / "th_core.spice").is_file():
        raise MeasurementError(f"{netlists}: no th_core netlist")
    buffers = [cell for cell in ("th_inbuf", "th_outbuf") if (netlists / f"{cell}.spice").is_file()]
    if len(buffers) == 2:
        return "extracted core and buffers"
    return f"extracted core and {buffers[0]}" if buffers else "extracted core"


def statistics(values):
    """Mean and sample standard deviation, as the signoff table takes them."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError(f"{values.size} samples give no standard deviation")
    return float(values.mean()), float(values.std(ddof=1))


# Model runs


@dataclass
class ModelRun:
    parameters: model.Parameters
    feedthrough: dict
    sweep: dict
    ft_model_db: float
    ft_transistor_db: float


def model_run(folder):
    log = folder / "command.log"
    figures = read_figures(log, strict=False)
    ft_model = figure(figures, "ft_model_db", log)
    ft_transistor = figure(figures, "ft_transistor_db", log)
    parameters = model.load(folder / "parameters.json")

    # Check that the parameters are the ones the bench used
    recomputed = model.feedthrough_db(parameters)
    if abs(recomputed - ft_model) > MODEL_AGREEMENT * max(1.0, abs(ft_model)):
        raise MeasurementError(
            f"{log}: ft_model_db = {ft_model:.6g}, but parameters.json gives {recomputed:.6g}"
        )

    curve = read_table(folder / "feedthrough_curve.csv", ("frequency_hz", "atten_db"))
    if not curve["frequency_hz"][0] <= model.TONE <= curve["frequency_hz"][-1]:
        raise MeasurementError(f"{folder}/feedthrough_curve.csv does not reach {model.TONE / 1e6:g} MHz")
    sweep = read_table(folder / "record_sweep.csv", ("frequency_hz", "sfdr_db", "sndr_db"))

    # Check the sweep against the record that model_spectrum.png redraws
    main = model.record_figures(parameters, model.MAIN_CYCLES)
    row = np.nonzero(np.isclose(sweep["frequency_hz"], main["frequency"], rtol=1e-9))[0]
    if row.size != 1:
        raise MeasurementError(f"{folder}/record_sweep.csv has no row at {main['frequency']:.9g} Hz")
    if not math.isclose(sweep["sfdr_db"][row[0]], main["sfdr_db"], rel_tol=MODEL_AGREEMENT):
        raise MeasurementError(
            f"{folder}/record_sweep.csv gives {sweep['sfdr_db'][row[0]]:.6g} dB SFDR at "
            f"{main['frequency'] / 1e6:.4g} MHz, but parameters.json gives {main['sfdr_db']:.6g} dB"
        )
    return ModelRun(parameters, curve, sweep, ft_model, ft_transistor)


# Low-frequency feedthrough run


@dataclass
class TonePoint:
    corner: str
    frequency: float
    atten_db: float
    inphase_ppm: float
    quadrature_ppm: float
    core: str


def bench_tone(path, bench):
    """Tone frequency that the configuration's feedthrough post fits for one bench."""
    path = Path(path)
    data = read_toml(path)
    found = [entry for entry in data.get("bench", []) if entry.get("name") == bench]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} benches named {bench}, one expected")
    command = found[0].get("post", "")
    try:
        words = shlex.split(command) if isinstance(command, str) else []
    except ValueError:
        words = []
    if words[:4] != ["python3", "-m", "shroudhold.post", "feedthrough"]:
        raise MeasurementError(f"{path}: bench {bench} has no feedthrough post")

    # argparse stops with SystemExit on a bad option, after printing the usage
    try:
        args = post.parser().parse_args(words[3:])
    except SystemExit:
        raise MeasurementError(f"{path}: bench {bench} has a post that does not parse: {command}") from None
    return args.f


def tone_point(spec, bench, corner, frequency):
    """Feedthrough of one run of a tone bench, its attenuation checked against its parts."""
    folder = run_folder(spec, bench, corner)
    log = folder / "post.log"
    figures = read_figures(log)
    atten, inphase, quadrature = (figure(figures, name, log) for name in FEEDTHROUGH_FIGURES)
    residual = math.hypot(inphase, quadrature) * 1e-6
    if not residual > 0:
        raise MeasurementError(f"{log}: inphase_ppm and quadrature_ppm are both zero")
    from_parts = -20 * math.log10(residual)
    if abs(from_parts - atten) > PARTS_AGREEMENT_DB:
        raise MeasurementError(f"{log}: atten_db = {atten:.7g}, but its parts give {from_parts:.7g}")
    return TonePoint(corner, frequency, atten, inphase, quadrature, core_netlist(spec))


# Plots


def save(chart, path, layout=True):
    if layout:
        chart.tight_layout()
    chart.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(chart)
    say(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def dbfs(values):
    """Power of each bin against a full-scale sine, DC left out."""
    power = spectrum.power_spectrum(values)[1:]
    full_scale = model.FULL_SCALE**2 / 2
    return 10 * np.log10(np.maximum(power / full_scale, 10 ** (FLOOR_DB / 10)))


def plot_record_spectrum(records, colors, path, view):
    corners = list(records)
    chart, axes = plt.subplots(figsize=SIZE)
    for corner, record in records.items():
        bins = np.arange(1, len(record.values) // 2 + 1)
        frequency = bins * record.rate / len(record.values) / 1e6
        main = corner == corners[0]
        axes.plot(
            frequency,
            dbfs(record.values),
            marker="o",
            markersize=3.5 if main else 2.5,
            linewidth=1.0 if main else 0.7,
            alpha=1.0 if main else 0.75,
            color=colors[corner],
            label=f"{corner}, SFDR {record.sfdr_db:.1f} dB",
            zorder=3 if main else 2,
        )
    first = records[corners[0]]
    axes.set_title(
        f"{len(first.values)}-sample record, {post.RECORD_FREQUENCIES['record'] / 1e6:g} MHz at "
        f"{first.rate / 1e6:g} MS/s ({view})"
    )
    spectrum_axes(axes, first.rate)
    axes.legend(loc="upper right")
    save(chart, path)


def spectrum_axes(axes, rate):
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_xlim(0, rate / 2e6)
    axes.set_ylim(FLOOR_DB, 10)


def plot_model_spectrum(run, corner, colors, path):
    frequency, held = model.held_record(run.parameters, model.MAIN_CYCLES, noise=True)
    bins = np.arange(1, len(held) // 2 + 1)
    chart, axes = plt.subplots(figsize=SIZE)
    axes.plot(bins * model.SAMPLE_RATE / len(held) / 1e6, dbfs(held), color=colors[corner], linewidth=0.6)
    sfdr = spectrum.sfdr_db(held, model.MAIN_CYCLES)
    axes.set_title(
        f"{len(held)}-sample record, {frequency / 1e6:.2f} MHz at {model.SAMPLE_RATE / 1e6:g} MS/s, "
        f"{corner}, SFDR {sfdr:.1f} dB (model)"
    )
    spectrum_axes(axes, model.SAMPLE_RATE)
    save(chart, path)


def plot_model_sweep(runs, colors, limits, path):
    chart, axes = plt.subplots(figsize=SIZE)
    for corner, run in runs.items():
        sweep = run.sweep
        frequency = sweep["frequency_hz"] / 1e6
        axes.plot(frequency, sweep["sfdr_db"], marker="o", markersize=3, color=colors[corner], label=f"SFDR {corner}")
        axes.plot(frequency, sweep["sndr_db"], marker="s", markersize=3, linestyle="--", color=colors[corner], label=f"SNDR {corner}")
    axes.axhline(limits["sfdr_min"], color="black", linewidth=0.8, label=f"SFDR limit {limits['sfdr_min']:g} dB")
    axes.axhline(limits["sampling_min"], color="black", linewidth=0.8, linestyle="--", label=f"SNDR limit {limits['sampling_min']:g} dB")
    axes.set_title(f"Long records of {model.RECORD_LENGTH} samples at {model.SAMPLE_RATE / 1e6:g} MS/s (model)")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("dB")
    axes.set_xlim(0, model.SAMPLE_RATE / 2e6)
    low = min(limits["sampling_min"], *(run.sweep["sndr_db"].min() for run in runs.values()))
    high = max(limits["sfdr_min"], *(run.sweep["sfdr_db"].max() for run in runs.values()))
    axes.set_ylim(5 * math.floor(low / 5) - 5, 5 * math.ceil(high / 5) + 5)
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(chart, path)


def plot_acquisition(steps, tolerance, colors, limits, path, view):
    chart, (wave, band) = plt.subplots(1, 2, figsize=SIZE)
    lines = {"rise": "-", "fall": "--"}
    for corner, pair in steps.items():
        for step in pair:
            label = f"{corner} {step.direction}, {step.settle * 1e9:.2f} ns"
            wave.plot(step.time * 1e9, step.value, linestyle=lines[step.direction], color=colors[corner])
            band.plot(step.time * 1e9, step.error * 1e3, linestyle=lines[step.direction], color=colors[corner], label=label)
    wave.set_title("Output")
    wave.set_xlabel("time after the track edge (ns)")
    wave.set_ylabel("VOUTP - VOUTN (V)")
    wave.set_xlim(-BEFORE_EDGE * 1e9, AFTER_EDGE * 1e9)

    band.axhspan(-tolerance * 1e3, tolerance * 1e3, color="grey", alpha=0.25, linewidth=0)
    band.axvline(limits["acquisition_max"], color="black", linewidth=0.8, label=f"limit {limits['acquisition_max']:g} ns")
    band.set_title(f"Error, ±{tolerance * 1e3:g} mV band")
    band.set_xlabel("time after the track edge (ns)")
    band.set_ylabel("mV")
    band.set_xlim(0, AFTER_EDGE * 1e9)
    band.set_ylim(-4 * tolerance * 1e3, 4 * tolerance * 1e3)
    handles, labels = band.get_legend_handles_labels()
    wave.legend(handles, labels, loc="center right", fontsize=6)
    chart.suptitle(
        f"Acquisition of the full-scale step in both directions ({view})",
        fontsize=STYLE["axes.titlesize"],
    )
    save(chart, path)


def plot_feedthrough(runs, point, colors, limits, path):
    chart, axes = plt.subplots(figsize=SIZE)
    for corner, run in runs.items():
        axes.semilogx(run.feedthrough["frequency_hz"] / 1e6, run.feedthrough["atten_db"], color=colors[corner], label=f"model {corner}")
        axes.semilogx(
            [model.TONE / 1e6],
            [run.ft_transistor_db],
            marker="o",
            markersize=6,
            linestyle="none",
            markerfacecolor="none",
            markeredgewidth=1.5,
            color=colors[corner],
            label=f"transistors {corner}, {run.ft_transistor_db:.1f} dB",
        )

    # Mark the low-frequency run apart from the 47 MHz points
    axes.semilogx(
        [point.frequency / 1e6],
        [point.atten_db],
        marker="s",
        markersize=6,
        linestyle="none",
        color=colors.get(point.corner, COLORS.get(point.corner, "black")),
        label=f"transistors {point.corner}, {point.frequency / 1e6:g} MHz, {point.atten_db:.1f} dB ({point.core})",
    )
    axes.axhline(limits["feedthrough_min"], color="black", linestyle="--", linewidth=0.8, label=f"limit {limits['feedthrough_min']:g} dB")
    axes.set_title(f"Hold-mode feedthrough (model, with transistor points on the {point.core})")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("attenuation (dB)")
    axes.legend(loc="best")
    save(chart, path)


def plot_pedestal(samples, colors, limits, path, view):
    corners = list(samples)
    chart, panels = plt.subplots(1, len(corners), figsize=SIZE, sharex=True, sharey=True, squeeze=False)
    low, high = limits["pedestal_min"], limits["pedestal_max"]
    spreads = [abs(mean) + 3 * sigma for mean, sigma in map(statistics, samples.values())]
    reach = max(abs(low), abs(high), *spreads, *(np.abs(values).max() for values in samples.values()))
    edges = np.linspace(-reach * 1.05, reach * 1.05, 23)
    for axes, corner in zip(panels[0], corners):
        values = samples[corner]
        mean, sigma = statistics(values)
        axes.hist(values, bins=edges, color=colors[corner], edgecolor="white", linewidth=0.5)
        axes.axvline(low, color="black", linestyle="--", linewidth=0.9, label=f"limits {low:g}, {high:g} mV")
        axes.axvline(high, color="black", linestyle="--", linewidth=0.9)
        axes.axvline(mean, color="black", linewidth=0.9, label="mean")
        axes.axvline(mean - 3 * sigma, color="black", linestyle=":", linewidth=0.9, label="mean ± 3 sigma")
        axes.axvline(mean + 3 * sigma, color="black", linestyle=":", linewidth=0.9)
        axes.set_title(f"{corner}\nmean {mean:.2f}, sigma {sigma:.2f} mV", fontsize=STYLE["legend.fontsize"])
        axes.set_xlabel("pedestal (mV)")
    panels[0][0].set_ylabel("samples")
    handles, labels = panels[0][0].get_legend_handles_labels()
    count = len(samples[corners[0]])
    chart.suptitle(
        f"Pedestal ({view}, {count} mismatch samples)",
        fontsize=STYLE["axes.titlesize"],
    )
    chart.tight_layout(rect=(0, 0.07, 1, 1))
    chart.legend(handles, labels, loc="lower center", ncol=3, frameon=False)
    save(chart, path, layout=False)


def plot_feedthrough_mc(samples, colors, row, core, path):
    corners = list(samples)
    tone = post.parser().parse_args(["feedthrough"]).f
    limit = row["min"]
    chart, axes = plt.subplots(figsize=SIZE)
    values, labels = [], []
    for position, corner in enumerate(corners):
        spread = feedthrough_spread(samples[corner], limit)
        measured = [sample for sample in samples[corner] if not sample.reasons]
        attenuation = [sample.figures["atten_db"] for sample in measured]
        values += attenuation
        labels.append(f"{corner}\n{spread.figures} of {spread.samples}")

        # Offset the points by sample number, so that the plot repeats exactly
        heights = [position + ((sample.number % 7) - 3) * 0.04 for sample in measured]
        axes.plot(attenuation, heights, marker="o", markersize=3.5, linestyle="none", color=colors[corner], alpha=0.8)
        if spread.figures:
            axes.plot([spread.worst], [position], marker="|", markersize=14, markeredgewidth=1.5, color="black",
                      label="worst sample" if position == 0 else None)

        # Summarize the corner above its strip
        if spread.sigma is not None:
            summary = f"mean {spread.mean:.1f} dB, sigma {spread.sigma:.2f} dB, worst {spread.worst:.1f} dB"
        elif spread.figures:
            summary = f"one figure, {spread.worst:.1f} dB"
        else:
            summary = "no figure"
        if spread.figures < spread.samples:
            summary += f", {spread.samples - spread.figures} without a figure"
        axes.annotate(summary, (1.0, position - 0.3), xycoords=("axes fraction", "data"), xytext=(-4, 0),
                      textcoords="offset points", ha="right", va="center", fontsize=STYLE["legend.fontsize"])

    axes.axvline(limit, color="black", linestyle="--", linewidth=0.9, label=f"row {row['name']}, at least {limit:g} dB")
    axes.axvline(FEEDTHROUGH_MARK_DB, color="grey", linestyle=":", linewidth=0.9, label=f"{FEEDTHROUGH_MARK_DB:g} dB")
    axes.set_xlim(math.floor(min([limit, *values])) - 2, math.ceil(max([FEEDTHROUGH_MARK_DB, *values])) + 2)
    axes.set_ylim(len(corners) - 0.5, -0.6)
    axes.set_yticks(range(len(corners)), labels)
    axes.set_xlabel(f"attenuation at {tone / 1e6:g} MHz (dB)")
    axes.set_title(f"Feedthrough (schematic blocks, {core}, {len(samples[corners[0]])} fixed-seed samples)")
    handles, names = axes.get_legend_handles_labels()
    chart.tight_layout(rect=(0, 0.07, 1, 1))
    chart.legend(handles, names, loc="lower center", ncol=3, frameon=False)
    save(chart, path, layout=False)


def write_figures(rows, path):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        for row in rows:
            writer.writerow([row[name] if isinstance(row[name], (str, int)) else f"{row[name]:.6g}" for name in CSV_COLUMNS])
    say(f"wrote {path}")


# Command line


def corner_list(parser, option, text):
    corners = [name.strip() for name in text.split(",") if name.strip()]
    if not corners or len(set(corners)) != len(corners):
        parser.error(f"{option} must list distinct corners, not '{text}'")
    return corners


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="scripts/datasheet.py",
        description="Draw the datasheet's plots from finished signoff run folders.",
    )
    parser.add_argument("--transistors", required=True, help="run of the whole IP with the acquire and record benches")
    parser.add_argument("--mc", required=True, help="mismatch run of the pedestal bench")
    parser.add_argument("--mc-feedthrough", required=True, help="mismatch run of the feedthrough bench")
    parser.add_argument("--model", required=True, help="run of the model bench")
    parser.add_argument("--feedthrough-5mhz", required=True, help=f"run of the {LOW_FREQUENCY_BENCH} bench at {LOW_FREQUENCY_CORNER}")
    parser.add_argument("--out", required=True, help="folder for the plots and figures.csv")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners (default: %(default)s)")
    parser.add_argument("--model-corners", help="corners of the model plots, some of --corners (default: all of them)")
    parser.add_argument("--limits", default=str(LIMITS), help="specification limits (default: the project's)")
    parser.add_argument("--mc-config", default=str(MISMATCH_CONFIG), help="configuration of the feedthrough mismatch run (default: the project's)")
    args = parser.parse_args(argv)
    args.corners = corner_list(parser, "--corners", args.corners)
    if args.model_corners is None:
        args.model_corners = list(args.corners)
    else:
        args.model_corners = corner_list(parser, "--model-corners", args.model_corners)
        stray = [name for name in args.model_corners if name not in args.corners]
        if stray:
            parser.error(f"--model-corners names {', '.join(stray)}, which --corners lacks")
    return args


def run(args):
    corners, model_corners = args.corners, args.model_corners
    limits = read_limits(args.limits)
    transistors = spec_folder(args.transistors, "--transistors")
    mismatch = spec_folder(args.mc, "--mc")
    feedthrough_mismatch = spec_folder(args.mc_feedthrough, "--mc-feedthrough")
    row = mismatch_row(args.mc_config)
    core = core_netlist(feedthrough_mismatch)
    models = spec_folder(args.model, "--model")
    low_frequency = spec_folder(args.feedthrough_5mhz, "--feedthrough-5mhz")
    if model_corners != corners:
        say(f"model plots cover {','.join(model_corners)} only")

    # Read every input before drawing anything
    records, steps, runs, samples, feedthrough = {}, {}, {}, {}, {}
    for corner in corners:
        say(f"reading {corner}")
        if corner in model_corners:
            runs[corner] = model_run(run_folder(models, "model", corner))
        samples[corner] = pedestal_samples(mismatch, corner, int(limits["pedestal_samples"]))
        feedthrough[corner] = feedthrough_samples(feedthrough_mismatch, corner, row["samples"])
        steps[corner], tolerance = acquisition_steps(run_folder(transistors, "acquire", corner))
        records[corner] = transistor_record(run_folder(transistors, "record", corner))
    say(f"reading {LOW_FREQUENCY_BENCH} at {LOW_FREQUENCY_CORNER}")
    tone = bench_tone(LOW_FREQUENCY_CONFIG, LOW_FREQUENCY_BENCH)
    point = tone_point(low_frequency, LOW_FREQUENCY_BENCH, LOW_FREQUENCY_CORNER, tone)
    say(f"{LOW_FREQUENCY_BENCH} {point.corner}: {point.atten_db:.2f} dB at {tone / 1e6:g} MHz, "
        f"in-phase {point.inphase_ppm:.1f} ppm, quadrature {point.quadrature_ppm:.1f} ppm ({point.core})")

    # Draw the plots
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plt.rcParams.update(STYLE)
    colors = palette(corners)
    first = model_corners[0]
    view = core_netlist(transistors)
    plot_record_spectrum(records, colors, out / "record_spectrum.png", view)
    plot_model_spectrum(runs[first], first, colors, out / "model_spectrum.png")
    plot_model_sweep(runs, colors, limits, out / "model_sweep.png")
    plot_acquisition(steps, tolerance, colors, limits, out / "acquisition.png", view)
    plot_feedthrough(runs, point, colors, limits, out / "feedthrough.png")
    plot_pedestal(samples, colors, limits, out / "pedestal.png", core_netlist(mismatch))
    plot_feedthrough_mc(feedthrough, colors, row, core, out / "feedthrough_mc.png")

    # Write the quoted figures, leaving the model's fields empty where it did not run
    rows = []
    for corner in corners:
        mean, sigma = statistics(samples[corner])
        run_of_model = runs.get(corner)
        spread = feedthrough_spread(feedthrough[corner], row["min"])
        rows.append({
            "corner": corner,
            "ft_transistor_db": run_of_model.ft_transistor_db if run_of_model else "",
            "ft_model_db": run_of_model.ft_model_db if run_of_model else "",
            "ped_mean_mv": mean,
            "ped_sigma_mv": sigma,
            "ped_samples": len(samples[corner]),
            "t_acq_ns": max(step.settle for step in steps[corner]) * 1e9,
            "record_sfdr_db": records[corner].sfdr_db,
            "ft_mc_figures": spread.figures,
            "ft_mc_mean_db": "" if spread.mean is None else spread.mean,
            "ft_mc_sigma_db": "" if spread.sigma is None else spread.sigma,
            "ft_mc_worst_db": "" if spread.worst is None else spread.worst,
        })
    write_figures(rows, out / "figures.csv")


def main(argv=None):
    args = parse(argv)
    return report("datasheet", lambda: run(args))


if __name__ == "__main__":
    sys.exit(main())
