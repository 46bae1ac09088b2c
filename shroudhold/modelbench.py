# Model bench

import csv
import os
import subprocess
import sys
from pathlib import Path

from . import blocks, model, post
from .errors import MeasurementError, report

ROOT = blocks.ROOT
TRANSISTOR_BENCH = ROOT / "benches" / "feedthrough.sp"
TOP = ROOT / "top" / "shroudhold.spice"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def flatten(path, header, netlist):
    """A bench deck with its includes written out and the cells taken from the netlist."""
    lines = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            target = (Path(path).parent / fields[1]).resolve()
            if target == TOP.resolve():
                lines.append(f".include {header}")
                lines.append(f".include {netlist}")
                lines += [row for row in TOP.read_text().splitlines() if not row.lower().startswith(".include")]
            else:
                lines += flatten(target, header, netlist).splitlines()[1:]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def start_transistors(directory, header, netlist):
    """Start the whole IP's feedthrough bench beside the block runs."""
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(blocks.SPICEINIT.format(kit=blocks.kit_folder(header)))
    deck = directory / "feedthrough.sp"
    deck.write_text(flatten(TRANSISTOR_BENCH, header, netlist))
    print("model: running the transistor feedthrough bench", flush=True)
    log = (directory / "feedthrough.log").open("w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=directory, stdout=log, stderr=subprocess.STDOUT)


def transistor_feedthrough(process, directory):
    if process.wait() != 0:
        raise MeasurementError(f"{directory}/feedthrough.log: ngspice failed")
    args = post.parser().parse_args(["feedthrough"])
    report = post.Report()
    args.measure(args, directory, report)
    if report.failures:
        raise MeasurementError("transistor feedthrough: " + "; ".join(report.failures))
    return dict(report.figures)["atten_db"]


def write_curves(parameters, directory):
    frequency, attenuation = model.feedthrough_curve(parameters)
    with (directory / "feedthrough_curve.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "atten_db"])
        writer.writerows(zip(frequency, attenuation))
    with (directory / "record_sweep.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "sfdr_db", "sndr_db"])
        for row in model.sweep(parameters):
            writer.writerow([row["frequency"], row["sfdr_db"], row["sndr_db"]])


def run():
    directory = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")
    temperature = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))

    # Whole IP on transistors, beside the block runs
    transistors = directory / "transistors"
    process = start_transistors(transistors, header, netlist)
    try:
        raw = blocks.simulate(blocks.Runner(directory / "blocks", header, netlist))
    except MeasurementError:
        process.kill()
        process.wait()
        raise

    # Fit, then read the parameters back as the model sees them
    parameters_path = directory / "parameters.json"
    blocks.write_parameters(blocks.fit(raw, corner, temperature, vdd), parameters_path)
    parameters = model.load(parameters_path)
    figures = model.figures(parameters)
    (directory / "model_table.md").write_text(model.table(parameters) + "\n")
    write_curves(parameters, directory)

    # Compare feedthrough
    measured = transistor_feedthrough(process, transistors)
    predicted = dict(figures)["atten_db"]
    print("# model figures come from the Python model; ft_transistor_db from the whole IP on transistors")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"ft_model_db = {predicted:.6g}")
    print(f"ft_transistor_db = {measured:.6g}")
    print(f"ft_error_db = {abs(predicted - measured):.6g}")


def main():
    return report("shroudhold.modelbench", run)


if __name__ == "__main__":
    sys.exit(main())
