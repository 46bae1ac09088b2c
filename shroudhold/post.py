# Bench post-processing

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import clock, spectrum, tone, waveform
from .devices import extreme
from .errors import MeasurementError
from .settling import settling_time

# A bench transient has thousands of points, so a short file means a run that stopped early.
MIN_ROWS = 100

# Steady clocked operation is judged from here on
START = 100e-9

# The switches follow a clk crossing only after the clock path delay, so a phase is
# judged from 0.3 ns after the crossing that starts it to the crossing that ends it.
EDGE_SETTLE = 0.3e-9

# Record
RECORD_FREQUENCIES = {"record": 10.9375e6, "record_nyquist": 48.4375e6}
PERIOD_TOLERANCE = 0.01

# A wrong --fin leaves nearly all of the input in the fit residual, so a loose bound suffices.
INPUT_SNDR_MIN_DB = 20.0

# Feedthrough
TRACK_FROM = 20e-9
Q5_OFF_MARGIN_MIN = 0.45
SINK_HEADROOM_MIN = 0.25

# Acquisition
FINAL_SPAN = 1e-9
STEP_LEAD = 1e-9
STEP_MIN = 0.8

# Droop
FULL_SCALE_LEVEL = 0.45
DROOP_END_GUARD = 0.2e-9
DROOP_POINTS = 200

# Pedestal
TRACKED_WINDOW = (-1.0e-9, -0.1e-9)
HELD_WINDOW = (1.0e-9, 2.0e-9)

# Feedthrough: the tone, and the window fitted from 1 ns after the last falling clock crossing
# (two periods of the tone inside the 42.6 ns hold)
FEEDTHROUGH_TONE = 47e6
FEEDTHROUGH_SKIP = 1e-9
FEEDTHROUGH_WINDOW = 42.553e-9

# Stress
STRESS_GROUPS = (
    ("vce_max_v", "vce_", "max"),
    ("vce_max_hv_v", "vcehv_", "max"),
    ("headroom_min_v", "head_", "min"),
    ("vbc_max_v", "vbc_", "max"),
    ("off_be_max_v", ("offh_", "offt_"), "off"),
    ("replica_max_v", "rep_", "max"),
)


class Report:
    def __init__(self):
        self.figures = []
        self.notes = []
        self.failures = []

    def figure(self, name, value):
        value = float(value)
        if not np.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
        self.figures.append((name, value))

    def note(self, text):
        self.notes.append(text)

    def check(self, passed, text):
        if not passed:
            self.failures.append(text)


def signoff_dir():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def load(directory, bench, required):
    return waveform.read(directory / f"{bench}.txt", required, min_rows=MIN_ROWS)


def differential(data, positive, negative):
    return data[positive] - data[negative]


def steady(data, name, start):
    """Points of one column from start to the end of the file."""
    time = data["time"]
    if start >= time[-1]:
        raise MeasurementError(
            f"waveform ends at {time[-1] * 1e9:.4g} ns, before {start * 1e9:.4g} ns"
        )
    return waveform.segment(time, data[name], max(start, time[0]), time[-1])[1]


def group_extreme(data, prefix, start, largest=True):
    found = waveform.columns(data, prefix)
    return extreme({name: steady(data, name, start) for name in found}, largest)


def vce_figures(report, data, start):
    value, name = group_extreme(data, "vce_", start)
    report.figure("vce_max_v", value)
    report.note(f"vce_max_v: {name}")
    if waveform.columns(data, "vcehv_", required=False):
        value, name = group_extreme(data, "vcehv_", start)
        report.figure("vce_max_hv_v", value)
        report.note(f"vce_max_hv_v: {name}")


def phase_windows(starts, stops, delay, begin, end):
    """Intervals [start + delay, stop] clipped to [begin, end], empty ones dropped."""
    windows = []
    for start, stop in zip(starts, stops):
        low, high = max(start + delay, begin), min(stop, end)
        if high > low:
            windows.append((low, high))
    return windows


def phases_to_end(first, second, end):
    """Each first-kind edge with the next second-kind edge, or end when none follows."""
    if second.size == 0:
        return first, np.full(first.shape, end)
    following = np.searchsorted(second, first, side="right")
    stops = np.where(following < second.size, second[np.minimum(following, second.size - 1)], end)
    return first, stops


def record(args, directory, report):
    bench = args.bench or find_record_bench(directory)
    frequency = args.fin if args.fin is not None else RECORD_FREQUENCIES[bench]
    cycles = spectrum.coherent_cycles(frequency, args.fs, args.samples)
    data = load(directory, bench, ("clk", "outp", "outn", "inp", "inn"))
    time = data["time"]

    # Take the held samples and check the clock rate
    held = clock.held_samples(data, args.samples, args.at)
    spacing = np.diff(held.instants) * args.fs
    if np.abs(spacing - 1).max() > PERIOD_TOLERANCE:
        raise MeasurementError(
            f"holds start {np.diff(held.instants).min() * 1e9:.4g} to "
            f"{np.diff(held.instants).max() * 1e9:.4g} ns apart, "
            f"but --fs gives {1e9 / args.fs:.4g} ns"
        )

    # Fit the continuous input over the record
    vin = differential(data, "inp", "inn")
    begin = held.instants[0]
    end = min(begin + args.samples / args.fs, time[-1])
    grid, values = waveform.uniform(time, vin, begin, end, 50 * args.samples)
    source = spectrum.sine_fit(grid, values, frequency)
    purity = source.sndr_db()
    if purity < INPUT_SNDR_MIN_DB:
        raise MeasurementError(
            f"input is not a sine at {frequency:.9g} Hz "
            f"(fit leaves {purity:.3g} dB SNDR)"
        )

    # Measure the held record
    reference = np.interp(held.instants, time, vin)
    gain = spectrum.signed_gain(held.values, reference)
    output = spectrum.sine_fit(held.instants, held.values, frequency)
    report.figure("sfdr_db", spectrum.sfdr_db(held.values, cycles))
    report.figure("sndr_db", output.sndr_db())
    report.figure("gain", gain)
    report.figure("amplitude_v", output.amplitude)
    report.figure("delay_ns", spectrum.lag(source, output, frequency, gain) * 1e9)
    report.note(f"record: {bench}.txt, {cycles} cycles in {args.samples} samples")
    vce_figures(report, data, args.start)


def find_record_bench(directory):
    present = [name for name in RECORD_FREQUENCIES if (directory / f"{name}.txt").is_file()]
    if len(present) == 1:
        return present[0]
    if not present:
        raise MeasurementError(
            f"{directory}: neither " + " nor ".join(f"{name}.txt" for name in RECORD_FREQUENCIES)
        )
    raise MeasurementError(f"{directory}: both record files are present, give --bench")


def feedthrough(args, directory, report):
    data = load(directory, args.bench, ("clk", "outp", "outn", "inp", "inn", "vbe_q5p", "vbe_q5n"))
    heads = waveform.columns(data, "head_")
    time, clk = data["time"], data["clk"]
    rising, falling = clock.crossings(time, clk)

    # Place the window after the last falling crossing
    if falling.size == 0:
        raise MeasurementError("clk never falls, so there is no hold")
    last = falling[-1]
    start, stop = last + args.skip, last + args.skip + args.window
    if stop > time[-1]:
        raise MeasurementError(
            f"window ends at {stop * 1e9:.4g} ns, after the waveform ({time[-1] * 1e9:.4g} ns)"
        )

    # Refuse a window that is not wholly in hold
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size:
        raise MeasurementError(
            f"clk rises at {inside[0] * 1e9:.4g} ns, inside the window "
            f"{start * 1e9:.4g} to {stop * 1e9:.4g} ns, which must lie in hold"
        )
    middle = (clk.min() + clk.max()) / 2
    if waveform.peak_over(time, clk, start, stop) >= middle:
        raise MeasurementError(
            f"clk is high inside the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns, "
            "which must lie in hold"
        )

    # Fit the tone at output and input over the same window
    output = tone.tone_fit(time, differential(data, "outp", "outn"), args.f, start, stop)
    source = tone.tone_fit(time, differential(data, "inp", "inn"), args.f, start, stop)
    report.figure("atten_db", tone.attenuation_db(source, output))
    report.figure("tone_out_uv", output.amplitude * 1e6)
    report.figure("tone_in_v", source.amplitude)
    inphase, quadrature = tone.residual_parts(source, output)
    report.figure("inphase_ppm", inphase * 1e6)
    report.figure("quadrature_ppm", quadrature * 1e6)

    # Compare Q5 in the window with Q5 in track
    tracks = clock.track_phases(rising, falling)
    tracks = tracks[(tracks[:, 0] >= TRACK_FROM) & (tracks[:, 1] <= last)]
    windows = phase_windows(tracks[:, 0], tracks[:, 1], EDGE_SETTLE, TRACK_FROM, last)
    if not windows:
        raise MeasurementError(
            f"no track phase between {TRACK_FROM * 1e9:.4g} ns and the last falling crossing"
        )
    margins = {}
    for name in ("vbe_q5p", "vbe_q5n"):
        on = sum(waveform.mean_over(time, data[name], low, high) * (high - low) for low, high in windows)
        on /= sum(high - low for low, high in windows)
        margins[name] = on - waveform.peak_over(time, data[name], start, stop)
    margin, side = extreme(margins, largest=False)
    report.figure("q5_off_margin_v", margin)
    report.note(f"q5_off_margin_v: {side}")

    # Check the sinks inside the window
    lowest = {name: waveform.segment(time, value, start, stop)[1] for name, value in heads.items()}
    headroom, sink = extreme(lowest, largest=False)
    report.figure("sink_headroom_v", headroom)
    report.note(f"sink_headroom_v: {sink}")

    vce_figures(report, data, args.start)
    report.check(
        margin >= Q5_OFF_MARGIN_MIN,
        f"Q5 off margin {margin:.4g} V on {side}, below {Q5_OFF_MARGIN_MIN} V",
    )
    report.check(
        headroom >= SINK_HEADROOM_MIN,
        f"sink headroom {headroom:.4g} V on {sink}, below {SINK_HEADROOM_MIN} V",
    )


def acquisition_steps(data, args):
    """Both full-scale steps of an acquire waveform, each settled against its own final value.

    Returns a dict from "rise" and "fall" to (track edge, step, final value, settling time).
    """
    time = data["time"]
    vout = differential(data, "outp", "outn")
    rising, falling = clock.crossings(time, data["clk"])

    # Find the rising crossings that start a long track
    _, stops = phases_to_end(rising, falling, time[-1])
    events = rising[stops - rising >= args.settled]
    if events.size != 2:
        raise MeasurementError(
            f"{events.size} rising crossings start {args.settled * 1e9:.4g} ns of "
            "tracking, exactly 2 expected (one rising and one falling step)"
        )

    # Settle each step against its own final value
    steps = {}
    for event in events:
        final = waveform.mean_over(time, vout, event + args.settled - FINAL_SPAN, event + args.settled)
        if event - STEP_LEAD < time[0]:
            raise MeasurementError(f"no waveform {STEP_LEAD * 1e9:.3g} ns before the step at {event * 1e9:.4g} ns")
        step = final - float(np.interp(event - STEP_LEAD, time, vout))
        if abs(step) < STEP_MIN:
            raise MeasurementError(
                f"output moves {step:.4g} V at {event * 1e9:.4g} ns, "
                f"no full-scale step (at least {STEP_MIN} V)"
            )
        direction = "rise" if step > 0 else "fall"
        if direction in steps:
            raise MeasurementError(f"two {direction} steps, one of each expected")
        settle = settling_time(time, vout, event, args.tol, final=final, stop=event + args.settled)
        steps[direction] = (float(event), step, final, settle)
    return steps


def acquire(args, directory, report):
    data = load(directory, "acquire", ("clk", "outp", "outn"))
    steps = acquisition_steps(data, args)
    for direction, (event, step, _, _) in steps.items():
        report.note(f"t_acq_{direction}_ns: step {step:+.4g} V at {event * 1e9:.4g} ns")
    times = {direction: values[3] for direction, values in steps.items()}
    report.figure("t_acq_ns", max(times.values()) * 1e9)
    report.figure("t_acq_rise_ns", times["rise"] * 1e9)
    report.figure("t_acq_fall_ns", times["fall"] * 1e9)
    vce_figures(report, data, args.start)


def outbuf(args, directory, report):
    data = load(directory, "outbuf", ("inp", "inn", "outp", "outn"))
    time = data["time"]
    vin = differential(data, "inp", "inn")
    vout = differential(data, "outp", "outn")
    rising, falling = clock.crossings(time, vin, min_swing=STEP_MIN)
    events = sorted([(float(t), "rise") for t in rising] + [(float(t), "fall") for t in falling])
    if [direction for _, direction in events] != ["rise", "fall"]:
        raise MeasurementError(
            f"input steps {[direction for _, direction in events]}, one rise then one fall expected"
        )

    # Settle each step from its input midpoint to the value it reaches args.later after
    times = {}
    for event, direction in events:
        final = float(np.interp(event + args.later, time, vout))
        step = final - float(np.interp(event - STEP_LEAD, time, vout))
        if (step > 0) != (direction == "rise") or abs(step) < STEP_MIN:
            raise MeasurementError(
                f"output moves {step:+.4g} V on the {direction} step at {event * 1e9:.4g} ns, "
                f"a step of the same sign and at least {STEP_MIN} V expected"
            )
        times[direction] = settling_time(time, vout, event, args.tol, final=final,
                                         stop=event + args.later)
        report.note(f"{direction}: step {step:+.4g} V at {event * 1e9:.4g} ns")
    report.figure("t_settle_ns", max(times.values()) * 1e9)
    report.figure("t_settle_rise_ns", times["rise"] * 1e9)
    report.figure("t_settle_fall_ns", times["fall"] * 1e9)


def droop(args, directory, report):
    data = load(directory, "droop", ("clk", "outp", "outn", "inp", "inn"))
    time = data["time"]
    vout = differential(data, "outp", "outn")
    vin = differential(data, "inp", "inn")
    rising, falling = clock.crossings(time, data["clk"])
    holds = clock.hold_phases(rising, falling)
    holds = holds[holds[:, 0] >= args.start]

    # Fit a line to every full-scale hold
    worst = {"pos": (None, None), "neg": (None, None)}
    for fall, rise in holds:
        level = float(np.interp(fall, time, vin))
        if abs(level) <= FULL_SCALE_LEVEL:
            continue
        low, high = fall + args.skip, rise - DROOP_END_GUARD
        grid, values = waveform.uniform(time, vout, low, high, DROOP_POINTS)
        slope = np.polyfit(grid - low, values, 1)[0]
        amount = abs(slope) * args.hold
        side = "pos" if level > 0 else "neg"
        if worst[side][0] is None or amount > worst[side][0]:
            worst[side] = (amount, fall)

    for side, (amount, fall) in worst.items():
        if amount is None:
            raise MeasurementError(
                f"no hold from {args.start * 1e9:.4g} ns on with a {side} input beyond "
                f"{FULL_SCALE_LEVEL} V"
            )
        report.note(f"droop_{side}_mv: hold at {fall * 1e9:.4g} ns")
    report.figure("droop_mv", max(worst["pos"][0], worst["neg"][0]) * 1e3)
    report.figure("droop_pos_mv", worst["pos"][0] * 1e3)
    report.figure("droop_neg_mv", worst["neg"][0] * 1e3)
    vce_figures(report, data, args.start)


def pedestal(args, directory, report):
    data = load(directory, "pedestal", ("clk", "outp", "outn"))
    time = data["time"]
    vout = differential(data, "outp", "outn")
    rising, falling = clock.crossings(time, data["clk"])
    holds = clock.hold_phases(rising, falling)
    if len(holds) == 0:
        raise MeasurementError("no complete hold phase")
    fall, rise = holds[-1]

    # Keep both windows inside their phases
    earlier = rising[rising < fall]
    if earlier.size == 0 or earlier[-1] > fall + TRACKED_WINDOW[0]:
        raise MeasurementError(f"track before the hold at {fall * 1e9:.4g} ns is too short")
    if rise < fall + HELD_WINDOW[1]:
        raise MeasurementError(f"hold at {fall * 1e9:.4g} ns is too short")

    tracked = waveform.mean_over(time, vout, fall + TRACKED_WINDOW[0], fall + TRACKED_WINDOW[1])
    held = waveform.mean_over(time, vout, fall + HELD_WINDOW[0], fall + HELD_WINDOW[1])
    report.figure("ped_mv", (held - tracked) * 1e3)
    report.note(f"ped_mv: hold at {fall * 1e9:.4g} ns")
    vce_figures(report, data, args.start)


def stress(args, directory, report):
    for bench, prefix in (("stress", ""), ("stress_x2", "x2_")):
        data = load(directory, bench, ("clk",))
        try:
            stress_figures(args, data, prefix, report)
        except MeasurementError as error:
            raise MeasurementError(f"{bench}.txt: {error}") from None


def stress_figures(args, data, prefix, report):
    time = data["time"]
    if args.start >= time[-1]:
        raise MeasurementError(f"waveform ends before {args.start * 1e9:.4g} ns")
    rising, falling = clock.crossings(time, data["clk"])

    # Bound the phases in which each off device is judged
    holds = phase_windows(*phases_to_end(falling, rising, time[-1]), args.settle, args.start, time[-1])
    tracks = phase_windows(*phases_to_end(rising, falling, time[-1]), args.settle, args.start, time[-1])

    for figure, prefixes, kind in STRESS_GROUPS:
        if kind == "off":
            values = {}
            for group, windows in zip(prefixes, (holds, tracks)):
                # A design may have no bipolar device that is off in one of the phases
                found = waveform.columns(data, group, required=False)
                if not found:
                    continue
                if not windows:
                    raise MeasurementError(f"no phase to judge the {group} columns")
                for name, value in found.items():
                    values[name] = np.concatenate(
                        [waveform.segment(time, value, low, high)[1] for low, high in windows]
                    )
            if not values:
                raise MeasurementError(f"no column starts with {' or '.join(prefixes)}")
            value, name = extreme(values)
        else:
            value, name = group_extreme(data, prefixes, args.start, kind == "max")
        report.figure(prefix + figure, value)
        report.note(f"{prefix}{figure}: {name}")
        if kind == "off":
            # print the reverse bias as a margin, so that a row can hold it at or above zero
            report.figure(prefix + "off_reverse_v", -value)


def watchdog(args, directory, report):
    data = load(directory, "watchdog", ("clk", "samp", "outp", "outn"))
    time, samp = data["time"], data["samp"]
    rising, falling = clock.crossings(time, data["clk"])
    holds = clock.hold_phases(rising, falling)
    if len(holds) < 3:
        raise MeasurementError(f"{len(holds)} complete holds, at least 3 needed")

    # Find the stopped hold, the longest, and the normal holds around it
    lengths = holds[:, 1] - holds[:, 0]
    stopped = int(np.argmax(lengths))
    normal = np.median(lengths)
    if lengths[stopped] < args.stopped * normal:
        raise MeasurementError(
            f"longest hold {lengths[stopped] * 1e9:.4g} ns, under {args.stopped:g} times "
            f"the normal {normal * 1e9:.4g} ns: the clock never stops in hold"
        )
    if stopped == 0 or stopped + 1 >= len(holds):
        raise MeasurementError("the stopped hold needs a normal hold before it and one after it")
    stop, restart = holds[stopped]

    # Time the firing from SAMP's crossing of its middle level in the last clocked period
    before = waveform.segment(time, samp, holds[stopped - 1, 0], stop)[1]
    middle = (before.max() + before.min()) / 2
    stopped_hold = (time > stop) & (time < restart)
    fell = time[stopped_hold & (samp < middle)]
    if fell.size == 0:
        raise MeasurementError("SAMP never falls through its middle level after the clock stops")
    rose = time[stopped_hold & (time > fell[0]) & (samp >= middle)]
    if rose.size == 0:
        raise MeasurementError(
            f"SAMP stays under {middle:.4g} V through the {lengths[stopped] * 1e9:.4g} ns hold: "
            "the watchdog never fires"
        )
    report.figure("t_fire_ns", (rose[0] - stop) * 1e9)

    # Compare the first sample after the restart with the sample taken at the stop
    output = differential(data, "outp", "outn")
    first = holds[stopped + 1, 0]
    if first - restart > 2 * normal:
        raise MeasurementError(f"the first hold after the restart comes {(first - restart) * 1e9:.4g} ns late")
    if first + args.at >= holds[stopped + 1, 1] or stop + args.at >= rose[0]:
        raise MeasurementError(f"a sample read {args.at * 1e9:g} ns after its edge falls outside its hold")
    held = np.interp([stop + args.at, first + args.at], time, output)
    report.figure("first_error_mv", (held[1] - held[0]) * 1e3)
    report.figure("held_v", held[0])


def device_stress(args, directory, report):
    data = load(directory, args.bench, ())
    vce_figures(report, data, args.start)


def parser():
    main = argparse.ArgumentParser(
        prog="python3 -m shroudhold.post",
        description="Read a bench waveform from $SIGNOFF_DIR and print its figures.",
    )
    commands = main.add_subparsers(dest="command", required=True)

    def command(name, function, help):
        sub = commands.add_parser(name, help=help)
        sub.add_argument("--start", type=float, default=START, help="steady operation from this time (s)")
        sub.set_defaults(measure=function)
        return sub

    sub = command("record", record, "SFDR, SNDR, gain and delay of the held record")
    sub.add_argument("--bench", choices=sorted(RECORD_FREQUENCIES), help="file to read (default: the one present)")
    sub.add_argument("--fin", type=float, help="input frequency (default: by bench)")
    sub.add_argument("--fs", type=float, default=100e6, help="sample rate (S/s)")
    sub.add_argument("--samples", type=int, default=64, help="held samples in the record")
    sub.add_argument("--at", type=float, default=clock.SAMPLE_AT, help="sample offset after the falling crossing (s)")

    sub = command("feedthrough", feedthrough, "hold-mode feedthrough attenuation")
    sub.add_argument("--bench", default="feedthrough", help="file to read, without .txt")
    sub.add_argument("--f", type=float, default=FEEDTHROUGH_TONE, help="tone frequency (Hz)")
    sub.add_argument("--skip", type=float, default=FEEDTHROUGH_SKIP, help="window start after the last falling crossing (s)")
    sub.add_argument("--window", type=float, default=FEEDTHROUGH_WINDOW, help="window length (s)")

    sub = command("acquire", acquire, "acquisition time of both full-scale steps")
    sub.add_argument("--tol", type=float, default=0.5e-3, help="settling band (V)")
    sub.add_argument("--settled", type=float, default=100e-9, help="track time to the final value (s)")

    sub = command("outbuf", outbuf, "settling of the output followers after both full-scale steps")
    sub.add_argument("--tol", type=float, default=0.5e-3, help="settling band (V)")
    sub.add_argument("--later", type=float, default=100e-9, help="time after the step of the final value (s)")

    sub = command("droop", droop, "worst droop over full-scale holds")
    sub.add_argument("--skip", type=float, default=0.5e-9, help="fit start after the falling crossing (s)")
    sub.add_argument("--hold", type=float, default=5e-9, help="hold time the slope is scaled to (s)")

    command("pedestal", pedestal, "differential hold step of the last hold")
    sub = command("stress", stress, "device voltages at full scale and twice full scale")
    # The switch settles about 1 ns after the clock input edge, behind the level shifter's delay
    sub.add_argument("--settle", type=float, default=1.0e-9, help="off devices judged from this long after each edge (s)")

    sub = command("watchdog", watchdog, "firing time of the watchdog and the first sample after the restart")
    sub.add_argument("--at", type=float, default=clock.SAMPLE_AT, help="sample offset after the falling crossing (s)")
    sub.add_argument("--stopped", type=float, default=3.0, help="a hold this many times the normal one is the stopped hold")

    sub = command("vce", device_stress, "largest collector-emitter voltages of a bench")
    sub.add_argument("--bench", required=True, help="file to read, without .txt")
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    report = Report()
    try:
        args.measure(args, signoff_dir(), report)
    except MeasurementError as error:
        print(f"shroudhold.post {args.command}: {error}", file=sys.stderr)
        return 2

    for name, value in report.figures:
        print(f"{name} = {value:.7g}")
    for text in report.notes:
        print(f"# {text}", file=sys.stderr)
    for text in report.failures:
        print(f"shroudhold.post {args.command}: check failed: {text}", file=sys.stderr)
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
