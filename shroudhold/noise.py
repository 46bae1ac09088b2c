# Sampled noise estimate

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import rawfile
from .errors import MeasurementError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Files of benches/noise.sp
HOLD_FILE = "noise_hold.raw"
OUTPUT_FILE = "noise_out.raw"
CHECKS_FILE = "noise_checks.raw"
LISTING_FILE = "noise_listing.txt"
DENSITY_PLOT = "Noise Spectral Density Curves"

# The bench sweeps 20 points a decade over six decades, so fewer points mean a broken run.
MIN_POINTS = 40

# Device shares must add up to ngspice's own total to rounding, or a device was missed.
SUM_TOLERANCE = 1e-3

# The band must end well past the track bandwidth, with little power left in its top decade.
# Above the track bandwidth the base network still reaches the hold node through Q5's junction
# capacitance, and the hold capacitors' 55 mohm series resistance adds white noise of its own, so
# the 10 to 100 GHz decade holds 3.7 to 4.3 % of the power (signoff sim of the noise bench at tt,
# slow and fast).
BANDWIDTH_MARGIN = 10.0
TOP_DECADE_MAX = 0.1

# A bench that is not tracking shows a gain far from 1 to the hold node.
TRACK_GAIN_RANGE = (0.5, 2.0)

# The deck's temperature must be the corner's.
TEMP_TOLERANCE = 0.01

# Instances of the top and the harness
CORE = "xdut.xcore."
BLOCKS = {"xdut.xin.": "inbuf", "xdut.xout.": "outbuf", "xdut.xbias.": "bias", "xdut.xclk.": "clock"}
HARNESS = {"rsp": "source", "rsn": "source", "rlp": "load", "rln": "load"}
GROUPS = ("inbuf", "rb", "switch", "replica", "outbuf", "bias", "clock", "source", "load", "other")

# Devices named in the notes of each run
LARGEST = 3

# Device kinds that must make noise: letter of the flattened device and a mark in its model
KINDS = (("VBIC npn", "q", "vbic"), ("PSP MOS", "n", "psp"), ("r3_cmc rppd", "n", "res_rppd"))


def integrate(frequency, density):
    """Mean square of a noise density (per root Hz) over the band, by trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2 * frequency
    if frequency.size < 2:
        raise MeasurementError(f"{frequency.size} frequency points, at least 2 needed")
    if (frequency <= 0).any() or (np.diff(frequency) <= 0).any():
        raise MeasurementError("frequencies must be positive and increasing")
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(np.log(frequency))))


def read_listing(path):
    """Flattened devices of a 'listing runnable' file: name to its nodes and model, in lower case."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    devices = {}
    with open(path, encoding="utf-8", errors="replace") as lines:
        for line in lines:
            if not line.strip() or line.lstrip()[0] in "*.+":
                continue
            tokens = []
            for token in line.lower().split():
                if "=" in token:
                    break
                tokens.append(token)
            if len(tokens) < 3:
                raise MeasurementError(f"{path}: device line '{line.strip()[:60]}' is garbled")
            if tokens[0] in devices:
                raise MeasurementError(f"{path}: device {tokens[0]} appears twice")
            devices[tokens[0]] = tokens[1:]
    if not devices:
        raise MeasurementError(f"{path}: no devices")
    return devices


def instance_of(device):
    """Instance path of a flattened device ('q.xdut.xcore.x12.qnpn13g2' gives 'xdut.xcore.x12')."""
    if len(device) > 2 and device[1] == ".":
        return device[2:].rpartition(".")[0]
    return ""


def core_group(instance, devices):
    """Share of one th_core instance, from the devices inside it."""
    for name, fields in devices:
        model = fields[-1]
        if name.startswith("q."):
            # replica junctions have their collector on their base
            return "replica" if fields[0] == fields[1] else "switch"
        if name.startswith("n.") and "rppd" in model:
            return "rb"
        if name.startswith("n.") and "mos" in model:
            return "switch"
    return "other"


def classify(netlist):
    """Share of every flattened device of the netlist."""
    members = {}
    for name, fields in netlist.items():
        members.setdefault(instance_of(name), []).append((name, fields))

    groups = {}
    for name in netlist:
        instance = instance_of(name)
        path = instance + "."
        group = HARNESS.get(name, "other")
        for prefix, block in BLOCKS.items():
            if path.startswith(prefix):
                group = block
        if path.startswith(CORE):
            group = core_group(instance, members[instance]) if instance.startswith(CORE) else "other"
        groups[name] = group
    return groups


def device_densities(plot, netlist):
    """Each device's total noise density, from the onoise vectors of a noise1 plot."""
    densities = {}
    for index, name in enumerate(plot.names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if device in netlist:
            if device in densities:
                raise MeasurementError(f"{plot.path}: two vectors for device {device}")
            densities[device] = plot.values[:, index]
            continue

        # A noise source of a device is named after it, with the source's name behind an underscore
        head = device
        while "_" in head and head not in netlist:
            head = head.rpartition("_")[0]
        if head not in netlist:
            raise MeasurementError(f"{plot.path}: vector {name} belongs to no device of the listing")
    if not densities:
        raise MeasurementError(f"{plot.path}: no device noise vectors (run .noise with pts_per_summary)")
    return densities


def shares(frequency, densities, groups):
    """Mean square of each share over the band."""
    result = {}
    for device, density in densities.items():
        if device not in groups:
            raise MeasurementError(f"device {device} has no share")
        result[groups[device]] = result.get(groups[device], 0.0) + integrate(frequency, density)
    return result


def check_kinds(frequency, densities, netlist):
    """Refuse a run in which a kind of device of the kit is absent or silent."""
    for label, letter, mark in KINDS:
        found = [
            device for device in densities
            if device.startswith(letter + ".") and mark in netlist[device][-1]
        ]
        if not found:
            raise MeasurementError(f"no {label} device among the noise vectors")
        power = sum(integrate(frequency, densities[device]) for device in found)
        if not power > 0:
            raise MeasurementError(f"the {len(found)} {label} devices make no noise")


def check_sum(plot, densities):
    """Refuse device shares that do not add up to ngspice's total, point by point."""
    total = plot.column("onoise_spectrum") ** 2
    summed = sum(density ** 2 for density in densities.values())
    error = np.abs(summed - total) / np.maximum(total, np.finfo(float).tiny)
    worst = int(np.argmax(error))
    if error[worst] > SUM_TOLERANCE:
        raise MeasurementError(
            f"{plot.path}: device shares add up to {np.sqrt(summed[worst]):.4g} V/rtHz "
            f"at {plot.column('frequency')[worst]:.4g} Hz, ngspice's total is {np.sqrt(total[worst]):.4g}"
        )


def bandwidth(frequency, gain):
    """Frequency at which the gain falls 3 dB under its value at the bottom of the band."""
    edge = gain[0] / np.sqrt(2)
    below = np.nonzero(gain < edge)[0]
    if below.size == 0:
        raise MeasurementError(f"gain stays within 3 dB up to {frequency[-1]:.4g} Hz, band too narrow")
    index = below[0]
    low, high = np.log(frequency[index - 1]), np.log(frequency[index])
    fraction = (gain[index - 1] - edge) / (gain[index - 1] - gain[index])
    return float(np.exp(low + fraction * (high - low)))


def breakdown(plot, netlist, groups):
    """Total, shares, gain and band of one noise run."""
    frequency = plot.column("frequency")
    output = plot.column("onoise_spectrum")
    densities = device_densities(plot, netlist)
    check_sum(plot, densities)
    check_kinds(frequency, densities, netlist)

    # Integrate the total and its shares
    total = integrate(frequency, output)
    if not total > 0:
        raise MeasurementError(f"{plot.path}: no output noise")
    parts = shares(frequency, densities, groups)

    # Check that the circuit tracks
    referred = plot.column("inoise_spectrum")
    if not (referred > 0).all():
        raise MeasurementError(f"{plot.path}: input-referred noise is not positive at every point")
    gain = output / referred
    low, high = TRACK_GAIN_RANGE
    if not low <= gain[0] <= high:
        raise MeasurementError(
            f"{plot.path}: gain {gain[0]:.4g} at {frequency[0]:.4g} Hz lies outside {low:g} to {high:g}, "
            "so the switch is not tracking"
        )

    # Judge the band against the track bandwidth
    edge = bandwidth(frequency, gain)
    if frequency[-1] < BANDWIDTH_MARGIN * edge:
        raise MeasurementError(
            f"{plot.path}: band ends at {frequency[-1]:.4g} Hz, under {BANDWIDTH_MARGIN:g} times "
            f"the {edge:.4g} Hz bandwidth"
        )
    top = frequency >= frequency[-1] / 10
    top_share = integrate(frequency[top], output[top]) / total
    if top_share > TOP_DECADE_MAX:
        raise MeasurementError(
            f"{plot.path}: top decade of the band holds {top_share * 100:.3g} % of the noise, "
            f"more than {TOP_DECADE_MAX * 100:g} %"
        )
    largest = sorted(
        ((integrate(frequency, density), device) for device, density in densities.items()), reverse=True
    )
    return {
        "total": total,
        "shares": parts,
        "gain": float(gain[0]),
        "bandwidth": edge,
        "top": top_share,
        "largest": [(device, groups[device], power) for power, device in largest[:LARGEST]],
    }


def corner_checks(path):
    """Hold capacitance, temperature and rppd noise against 4kTR, from the checks file."""
    plot = rawfile.read(path, DENSITY_PLOT, min_points=1)
    capacitance = plot.column("hold_cap")
    temperature = plot.column("temp_c")
    for name, values in (("hold_cap", capacitance), ("temp_c", temperature)):
        if np.ptp(values) != 0:
            raise MeasurementError(f"{path}: {name} is not one value")
    if not capacitance[0] > 0:
        raise MeasurementError(f"{path}: hold capacitance is {capacitance[0]:.4g} F")
    kelvin = temperature[0] + ZERO_CELSIUS
    if not kelvin > 0:
        raise MeasurementError(f"{path}: temperature is {temperature[0]:.4g} C")
    corner = os.environ.get("SIGNOFF_TEMP")
    if corner is not None and abs(float(corner) - temperature[0]) > TEMP_TOLERANCE:
        raise MeasurementError(f"{path}: simulated at {temperature[0]:.4g} C, the corner is at {corner} C")

    # The resistor's own impedance is onoise over inoise, so onoise times inoise is 4kT for a thermal one
    product = plot.column("onoise_spectrum")[0] * plot.column("inoise_spectrum")[0]
    ratio = product / (4 * BOLTZMANN * kelvin)
    return {"capacitance": float(capacitance[0]), "kelvin": float(kelvin), "rppd_ratio": float(ratio)}


def measure(directory):
    """Figures of the noise bench as (name, value) pairs, and notes on its largest devices."""
    directory = Path(directory)
    netlist = read_listing(directory / LISTING_FILE)
    groups = classify(netlist)
    checks = corner_checks(directory / CHECKS_FILE)
    figures = []

    # Hold node, with kT/C of the two hold capacitors
    hold = breakdown(rawfile.read(directory / HOLD_FILE, DENSITY_PLOT, MIN_POINTS), netlist, groups)
    for group in ("inbuf", "rb", "switch"):
        if group not in hold["shares"]:
            raise MeasurementError(f"{HOLD_FILE}: no {group} share found")
    # Add kT/C of both hold capacitors to the track-mode noise, a conservative sum
    ktc = 2 * BOLTZMANN * checks["kelvin"] / checks["capacitance"]
    figures.append(("total_uv", np.sqrt(hold["total"] + ktc) * 1e6))
    figures.append(("track_uv", np.sqrt(hold["total"]) * 1e6))
    figures.append(("ktc_uv", np.sqrt(ktc) * 1e6))
    figures += [(f"{group}_uv", np.sqrt(hold["shares"].get(group, 0.0)) * 1e6) for group in GROUPS]
    figures.append(("track_gain", hold["gain"]))
    figures.append(("track_bw_mhz", hold["bandwidth"] / 1e6))
    figures.append(("top_decade_pct", hold["top"] * 100))
    figures.append(("hold_cap_pf", checks["capacitance"] * 1e12))
    figures.append(("rppd_ratio", checks["rppd_ratio"]))

    # Converter's sampling capacitors, through the output followers
    output = breakdown(rawfile.read(directory / OUTPUT_FILE, DENSITY_PLOT, MIN_POINTS), netlist, groups)
    if "outbuf" not in output["shares"]:
        raise MeasurementError(f"{OUTPUT_FILE}: no outbuf share found")
    figures.append(("out_track_uv", np.sqrt(output["total"]) * 1e6))
    figures += [(f"out_{group}_uv", np.sqrt(output["shares"].get(group, 0.0)) * 1e6) for group in GROUPS]
    figures.append(("out_gain", output["gain"]))

    # Refuse figures that are not numbers
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
    notes = [
        f"{label}: {device} ({group}) {np.sqrt(power) * 1e6:.4g} uV"
        for label, run in (("hold", hold), ("converter", output))
        for device, group, power in run["largest"]
    ]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m shroudhold.noise",
        description="Integrate the noise bench's spectra in $SIGNOFF_DIR and print the total and its shares.",
    )
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    args = parser.parse_args(argv)
    directory = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    print(f"shroudhold.noise: reading {directory}", file=sys.stderr)
    try:
        figures, notes = measure(directory)
    except MeasurementError as error:
        print(f"shroudhold.noise: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    for text in notes:
        print(f"# {text}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
