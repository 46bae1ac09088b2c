# Block simulations of the model

import json
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import clock, tone, waveform
from .errors import MeasurementError
from .post import FEEDTHROUGH_SKIP, FEEDTHROUGH_TONE, FEEDTHROUGH_WINDOW

ROOT = Path(__file__).resolve().parent.parent

# pseudo-transient operating points: the harness's short one, and one long enough for the replica
# strings to settle
QUICK = """.control
optran 1 0 0 1n 300n 50n
.endc
"""
SETTLE = f".include {ROOT / 'benches' / 'settle.inc'}\n"

# a node voltage as ngspice's print all writes it
NODE_VOLTAGE = re.compile(r"^\s*([A-Za-z0-9_.]+) = (\S+)\s*$", re.MULTILINE)
FIXED_NODE = re.compile(r"^v\S*\s+(\S+)\s+0\s", re.IGNORECASE | re.MULTILINE)

# Full scale is 1 Vpp differential
FULL_SCALE = 0.5
INPUT_COMMON_MODE = 1.6

# Frequencies of the small-signal runs
SWEEP = "dec 20 1e6 3e9"
LOW = 1e6
# The buffer's noise is white here, well below the track bandwidth
NOISE_SPOT = 10e6

# Static transfer: a slow ramp of the differential input, read on its rising part
RAMP_SPAN = 0.6
RAMP_START = 20e-9
RAMP_LOW = 120e-9
RAMP_HIGH = 2120e-9

# Junction charge: base levels of the unit devices, from the hold level up to the track level
JUNCTION_POINTS = 16
JUNCTION_FREQUENCY = 10e6
# Above this forward bias the unit's diffusion charge swamps its depletion charge in the ac run,
# so the depletion capacitance is held at its value here up to the track level.
DEPLETION_LIMIT = 0.55

# Full-scale hold: A swings at the tone through eleven clock periods and a 42.6 ns hold, with the
# clock and A drive of the core's feedthrough bench, and the tone is fitted in the window of the
# feedthrough post
SWING_HOLD = 105e-9

# Block runs that need only the track and hold levels run this many at a time, one thread each,
# beside the whole IP's feedthrough run of the model bench
PARALLEL_RUNS = 3

# Hold-edge transient: the clock falls at 5, 15 and 25 ns, and the last edge is measured
EDGE_AT = 25e-9
EDGE_BEFORE = (-1.0e-9, -0.1e-9)
EDGE_AFTER = (1.0e-9, 2.0e-9)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/osdi/psp103.osdi
osdi {kit}/osdi/psp103_nqs.osdi
osdi {kit}/osdi/r3_cmc.osdi
osdi {kit}/osdi/mosvar.osdi
"""

CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

# Bias nets from the reference's own run
# The reference needs the supply-ramp pseudo-transient for its operating point, and an ac run
# after that pseudo-transient comes out wrong in ngspice 45, so every other deck takes the
# reference's levels from sources and finds its operating point by Newton's method.
BIAS_SOURCES = """VNB nb 0 {nb}
VPB pb 0 {pb}
VVCAS vcas 0 {vcas}
"""


class Runner:
    """Writes decks into one folder and runs each in ngspice on one thread."""

    def __init__(self, directory, header, netlist):
        self.directory = Path(directory)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path}: no such file")
        self.directory.mkdir(parents=True, exist_ok=True)
        (self.directory / ".spiceinit").write_text(SPICEINIT.format(kit=kit_folder(self.header)))

    def run(self, name, body, guess=None):
        """Run one deck; with guess, Newton's method starts from a pseudo-transient of it.

        Newton's method alone fails at the fast corner, and an ac analysis after the
        pseudo-transient operating point comes out wrong, so a first run of the same circuit
        takes the pseudo-transient (guess is QUICK or SETTLE) and its node voltages become the
        second run's nodesets.
        """
        if guess:
            circuit = body[: body.index(".control")]
            text = self.simulate(f"{name}_guess", f"{circuit}\n{guess}\n{CONTROL_HEAD}op\nprint all\n.endc\n")
            fixed = {node.lower() for node in FIXED_NODE.findall(circuit)}
            guesses = []
            for node, value in NODE_VOLTAGE.findall(text):
                if node.lower() in fixed:
                    continue
                try:
                    guesses.append(f".nodeset v({node})={float(value):.9g}")
                except ValueError:
                    raise MeasurementError(f"{name}_guess: node {node} printed as {value!r}") from None
            if not guesses:
                raise MeasurementError(f"{name}_guess: no node voltage printed")
            body = circuit + "\n".join(guesses) + "\n" + body[len(circuit):]
        text = self.simulate(name, body)
        notes = (self.directory / f"{name}.err").read_text(errors="replace")
        if guess and "Transient op" in text + notes:
            raise MeasurementError(f"{name}: Newton's method fell back to the pseudo-transient operating point")
        return text

    def simulate(self, name, body):
        deck = self.directory / f"{name}.sp"
        log = self.directory / f"{name}.log"
        deck.write_text(
            f"* model block run, {name}\n\n"
            f".include {self.header}\n.include {self.netlist}\n\n{body}\n.end\n"
        )
        notes = self.directory / f"{name}.err"
        print(f"model: running {name}", flush=True)
        # Keep ngspice's notes apart, because a note written while stdout sits in its buffer
        # lands inside a printed line and hides the value
        with log.open("w") as out, notes.open("w") as err:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory, stdout=out, stderr=err)
        text = log.read_text(errors="replace")
        both = text + notes.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\s*(Error|error):", both, re.MULTILINE):
            raise MeasurementError(f"{deck}: ngspice failed, see {log} and {notes}")
        return text

    def read(self, name, columns, scale):
        return waveform.read(self.directory / name, columns, min_rows=1, scale=scale)


def kit_folder(header):
    """The kit's ngspice folder, from the first model library of the header."""
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() in (".lib", ".include"):
            path = Path(fields[1])
            if path.parent.name == "models":
                return path.parent.parent
    raise MeasurementError(f"{header}: no kit model library found")


def netlist_lines(path, prefixes):
    """Lines of a netlist whose instance names start with one of prefixes."""
    lines = [line for line in path.read_text().splitlines() if line.lower().startswith(prefixes)]
    if not lines:
        raise MeasurementError(f"{path}: no {' or '.join(prefixes)} lines found")
    return lines


def loads():
    """The converter's sampling network of the benches and the top cell's estimated wire loads."""
    network = netlist_lines(ROOT / "benches" / "circuit.inc", ("rlp", "clp", "crp", "rln", "cln", "crn"))
    wires = netlist_lines(ROOT / "top" / "shroudhold.spice", ("cw_",))
    return "\n".join(network + [line.replace(" VSS ", " 0 ") for line in wires]) + "\n"


def printed(text, name):
    """The value ngspice printed as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise MeasurementError(f"ngspice printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"{name} came out as {found[-1]!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} came out as {value}")
    return value


# Reference alone

def bias_deck():
    return """VCC vcc 0 {vdd}
xbias vcc 0 nb pb vcas bloop bloop th_bias

.control
set num_threads=1
optran 1 0 0 1n 300n 50n
op
let nb = v(nb)
let pb = v(pb)
let vcas = v(vcas)
print nb pb vcas
.endc
"""


def watchdog(enabled):
    """Watchdog enable of the clock shifter, tied to VCC or VSS through 1 kohm as in the benches.

    The hold decks keep the core in hold for their whole run, longer than the watchdog allows, so
    they hold it off as the feedthrough benches do.
    """
    tie = f".include {ROOT / 'benches' / 'wden.inc'}\n"
    return tie if enabled else tie + ".param wden=0\n"


# Track: the buffer, loaded by the core in track and the output followers

def tracking(levels, drive):
    """The whole signal path held in track, its input set by the source line drive."""
    bias = BIAS_SOURCES.format(**levels)
    return f"""VCC vcc 0 {{vdd}}
{bias}xclk vcc 0 clk clkb nb pb samp hold wden th_clkshift
{watchdog(True)}VCK clk 0 {{vclk}}
VCKB clkb 0 0
xin vcc 0 vinp vinn nb pb vcas ap an th_inbuf
xcore vcc 0 ap an samp hold nb hp hn th_core
xout vcc 0 hp hn nb voutp voutn th_outbuf
{loads()}
* differential input through 50 ohm per side
VCM cm 0 {INPUT_COMMON_MODE}
{drive}
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp vinp 50
RSN sn vinn 50
"""


def track_deck(levels):
    drive = f"VD vd 0 dc 0 ac 1 pwl(0 0 {RAMP_START} 0 {RAMP_LOW} {-RAMP_SPAN} {RAMP_HIGH} {RAMP_SPAN})"
    return tracking(levels, drive) + f"""

* test current into node A
IAP 0 ap dc 0 ac 0
IAN 0 an dc 0 ac 0

{CONTROL_HEAD}op
let a_mid_p = v(ap)
let a_mid_n = v(an)
let h_mid_p = v(hp)
let h_mid_n = v(hn)
let b5_track_p = v(xcore.b5p)
let samp_track = v(samp)
let tail_track = v(xcore.tailp)
print a_mid_p a_mid_n h_mid_p h_mid_n b5_track_p samp_track tail_track

* buffer and follower responses
ac {SWEEP}
let gin = (v(ap) - v(an)) / (v(vinp) - v(vinn))
let gh = (v(hp) - v(hn)) / (v(ap) - v(an))
let gout = (v(voutp) - v(voutn)) / (v(hp) - v(hn))
let gin_re = real(gin)
let gin_im = imag(gin)
let gh_re = real(gh)
let gh_im = imag(gh)
let gout_re = real(gout)
let gout_im = imag(gout)
wrdata track_ac.txt gin_re gin_im gh_re gh_im gout_re gout_im

* output resistance of the buffer at node A
alter vd acmag = 0
alter iap acmag = 0.5
alter ian acmag = 0.5
alter @ian[acphase] = 180
ac lin 1 {LOW} {LOW}
let r_load = real((v(ap) - v(an)) / 1)
print r_load

* static transfer over 1.2 times full scale
* A dc sweep would redo the pseudo-transient operating point at every step, so the input
* ramps slowly in a transient instead.
tran 1n {RAMP_HIGH} 0 2n
let vin = v(vinp) - v(vinn)
let adiff = v(ap) - v(an)
let hdiff = v(hp) - v(hn)
let outdiff = v(voutp) - v(voutn)
let ap = v(ap)
let an = v(an)
let hp = v(hp)
let hn = v(hn)
wrdata track_dc.txt vin adiff hdiff outdiff ap an hp hn

.endc
"""


# Hold: the core in hold with its nodes A and H held by sources, and the output followers

def holding(levels):
    """The core in hold with its clock shifter and output followers, A and H left to sources."""
    bias = BIAS_SOURCES.format(**levels)
    return f"""VCC vcc 0 {{vdd}}
{bias}xclk vcc 0 clk clkb nb pb samp hold wden th_clkshift
{watchdog(False)}VCK clk 0 0
VCKB clkb 0 {{vclk}}
xcore vcc 0 ap an samp hold nb hp hn th_core
xout vcc 0 hp hn nb voutp voutn th_outbuf
{loads()}"""


def swing_deck(levels):
    """The core clocked into hold while both A nodes swing at full scale in antiphase.

    The core, its reference and its A drive are those of the core's own feedthrough bench: an
    ideal drive or ideal bias sources hide the core's edge currents from A and NB and leave the
    strings' bias in another state than in the whole IP.
    """
    swing = (levels["a_high_p"] - levels["a_low_p"]) / 2
    return f"""VCC vcc 0 {{vdd}}
xbias vcc 0 nb pb vcas bloop bloop th_bias
xclk vcc 0 clk clkb nb pb samp hold wden th_clkshift
{watchdog(False)}xcore vcc 0 ap an samp hold nb hp hn th_core
xout vcc 0 hp hn nb voutp voutn th_outbuf
{loads()}
.param fin={FEEDTHROUGH_TONE:g} amp={swing:.9f} thold={SWING_HOLD:g}
.include {ROOT / 'benches' / 'a_drive.inc'}

* eleven clock periods from track, then held, as in the feedthrough bench
RCK srck clk 50
RCKB srckb clkb 50
.include {ROOT / 'benches' / 'hold_clock.inc'}

{SETTLE}
{CONTROL_HEAD}tran 10p {SWING_HOLD + FEEDTHROUGH_SKIP + FEEDTHROUGH_WINDOW + 1e-9:.6g}
let clk = v(clk)
let adiff = v(ap) - v(an)
let odiff = v(voutp) - v(voutn)
wrdata swing.txt clk adiff odiff
.endc
"""


def swing_ratio(data):
    """Held differential output over differential A at the tone, as a complex ratio."""
    time = data["time"]
    rising, falling = clock.crossings(time, data["clk"])
    if falling.size == 0:
        raise MeasurementError("swing.txt: the clock never falls")
    start = falling[-1] + FEEDTHROUGH_SKIP
    if rising.size and rising[-1] > falling[-1]:
        raise MeasurementError("swing.txt: the clock ends in track")
    held = tone.tone_fit(time, data["odiff"], FEEDTHROUGH_TONE, start, start + FEEDTHROUGH_WINDOW)
    drive = tone.tone_fit(time, data["adiff"], FEEDTHROUGH_TONE, start, start + FEEDTHROUGH_WINDOW)
    inphase, quadrature = tone.residual_parts(drive, held)
    return complex(inphase, quadrature)


def hold_deck(levels, level="mid", driven=None, output=None):
    """The core in hold at one input level, with one port driven in ac or none.

    Every analysis gets a deck of its own: at the fast corner a second operating point in the
    same run started from the first one's state and ran into NaN in the HBT self-heating.
    """
    magnitude = {name: 1 if name == driven else 0 for name in ("vap", "van", "vhp", "vhn")}
    if driven is None:
        analysis = ""
    else:
        analysis = f"""
ac {SWEEP}
let into_hp_re = real(i(vhp))
let into_hp_im = imag(i(vhp))
let into_hn_re = real(i(vhn))
let into_hn_im = imag(i(vhn))
wrdata {output} into_hp_re into_hp_im into_hn_re into_hn_im
"""
    return holding(levels) + f"""
* node A at the buffer's level, node H at its tracked level
VAP ap 0 dc {levels[f'a_{level}_p']} ac {magnitude['vap']}
VAN an 0 dc {levels[f'a_{level}_n']} ac {magnitude['van']}
VHP hp 0 dc {levels[f'h_{level}_p']} ac {magnitude['vhp']}
VHN hn 0 dc {levels[f'h_{level}_n']} ac {magnitude['vhn']}

{CONTROL_HEAD}op
let b5_hold_p = v(xcore.b5p)
let samp_hold = v(samp)
let leak_p = i(vhp)
let leak_n = i(vhn)
print b5_hold_p samp_hold leak_p leak_n
{analysis}.endc
"""


def leak_deck(levels, level):
    """The core in hold, its A and H walked from mid-scale to one full-scale level.

    A fresh operating point at full scale failed at the fast corner, so a dc sweep of one
    control voltage carries the solution there from mid-scale.
    """
    lines = []
    for node in ("ap", "an", "hp", "hn"):
        stem, side = node[0], node[1]
        middle = levels[f"{stem}_mid_{side}"]
        span = levels[f"{stem}_{level}_{side}"] - middle
        lines.append(f"E{node.upper()} {node}x 0 walk 0 {span:.9f}")
        lines.append(f"V{node.upper()} {node} {node}x dc {middle:.9f}")
    sources = "\n".join(lines)
    return holding(levels) + f"""
VWALK walk 0 0
{sources}

{CONTROL_HEAD}dc vwalk 0 1 0.1
let last = length(v(walk)) - 1
let leak_p = i(vhp)[last]
let leak_n = i(vhn)[last]
let reached = v(walk)[last]
print reached leak_p leak_n
.endc
"""


# Hold edge: the core and its clock shifter, fed by the buffer at mid-scale
# A transient alone follows the operating point, so this deck can take the supply-ramp
# pseudo-transient that the whole-IP benches use.

def edge_deck(levels):
    bias = BIAS_SOURCES.format(**levels)
    return f"""VCC vcc 0 {{vdd}}
{bias}xclk vcc 0 clk clkb nb pb samp hold wden th_clkshift
{watchdog(True)}xin vcc 0 vinp vinn nb pb vcas ap an th_inbuf
xcore vcc 0 ap an samp hold nb hp hn th_core
xout vcc 0 hp hn nb voutp voutn th_outbuf
{loads()}
VSP sp 0 {INPUT_COMMON_MODE}
VSN sn 0 {INPUT_COMMON_MODE}
RSP sp vinp 50
RSN sn vinn 50
VCK srck 0 pulse({{vclk}} 0 5n 50p 50p 4.95n 10n)
VCKB srckb 0 pulse(0 {{vclk}} 5n 50p 50p 4.95n 10n)
RCK srck clk 50
RCKB srckb clkb 50

{CONTROL_HEAD}optran 1 0 0 1n 300n 50n
tran 10p 30n
let hp = v(hp)
let hn = v(hn)
let samp = v(samp)
wrdata edge.txt hp hn samp
.endc
"""


# Unit junctions: one Q5 unit and one Q7 unit at a ladder of base levels

def junction_deck(levels):
    lines = []
    q5 = np.linspace(levels["b5_hold_p"], levels["b5_track_p"], JUNCTION_POINTS)
    q7 = np.linspace(levels["samp_hold"], levels["samp_track"], JUNCTION_POINTS)
    for index, (base5, base7) in enumerate(zip(q5, q7)):
        # Q5 unit: collector on A, emitter on H, ac on the base
        lines.append(f"VB5_{index} b5_{index} 0 dc {base5:.6f} ac 1")
        lines.append(f"VE5_{index} e5_{index} 0 dc {levels['h_mid_p']:.6f}")
        lines.append(f"XQ5_{index} a5_{index} b5_{index} e5_{index} 0 npn13G2 Nx=1")
        lines.append(f"VC5_{index} a5_{index} 0 dc {levels['a_mid_p']:.6f}")
        # Q7 unit: collector on H, emitter on the base, ac on the base
        lines.append(f"VB7_{index} b7_{index} 0 dc {base7:.6f} ac 1")
        lines.append(f"VC7_{index} c7_{index} 0 dc {levels['h_mid_p']:.6f}")
        lines.append(f"XQ7_{index} c7_{index} b7_{index} b7_{index} 0 npn13G2v Nx=1 le=1u")
    measures = "\n".join(
        f"let c5_{k} = imag(i(ve5_{k})) / (2 * pi * {JUNCTION_FREQUENCY})\n"
        f"let c7_{k} = imag(i(vc7_{k})) / (2 * pi * {JUNCTION_FREQUENCY})\n"
        f"print c5_{k} c7_{k}"
        for k in range(JUNCTION_POINTS)
    )
    # one base resistor alone, for its resistance
    lines.append("VRB rb 0 1")
    lines.append(resistor_line())
    return "\n".join(lines) + f"""

.control
set num_threads=1
op
let r_base = -1 / i(vrb)
print r_base
ac lin 1 {JUNCTION_FREQUENCY} {JUNCTION_FREQUENCY}
{measures}
.endc
"""


# Track noise: the density at node A and at the holds

def noise_deck(levels):
    return tracking(levels, "VD vd 0 dc 0 ac 1") + f"""

{CONTROL_HEAD}op
noise v(ap, an) vd lin 1 {NOISE_SPOT} {NOISE_SPOT}
setplot noise1
let s_a = onoise_spectrum^2
print s_a
.endc
"""


def resistor_line():
    """R_B of the P side, copied from the core's schematic onto node rb."""
    for line in (ROOT / "cells" / "th_core.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper() == "XRBP":
            return "XRB rb 0 0 " + " ".join(fields[4:])
    raise MeasurementError("cells/th_core.spice: no XRBP line")


def unit_count(prefix):
    """Repeated unit instances of one side of the core's schematic."""
    text = (ROOT / "cells" / "th_core.spice").read_text()
    count = len(re.findall(rf"^{prefix}_\d+\s", text, re.MULTILINE | re.IGNORECASE))
    if count == 0:
        raise MeasurementError(f"cells/th_core.spice: no {prefix}_ instances")
    return count


def at_input(data, column, value):
    """A column of the rising ramp, read where the differential input passes value."""
    rising = data["time"] > RAMP_LOW
    vin = data["vin"][rising]
    if not vin.min() < value < vin.max():
        raise MeasurementError(f"ramp does not reach {value} V")
    return float(np.interp(value, vin, data[column][rising]))


def complex_column(data, stem):
    return data[stem + "_re"] + 1j * data[stem + "_im"]


def simulate(runner):
    """Run every block deck and return the raw figures the model is fitted to."""
    levels = {}

    # Reference
    text = runner.run("bias", bias_deck())
    for name in ("nb", "pb", "vcas"):
        levels[name] = printed(text, name)

    # Track
    text = runner.run("track", track_deck(levels), guess=QUICK)
    for name in ("a_mid_p", "a_mid_n", "h_mid_p", "h_mid_n", "b5_track_p", "samp_track", "r_load"):
        levels[name] = printed(text, name)
    static = runner.read(
        "track_dc.txt", ("vin", "adiff", "hdiff", "outdiff", "ap", "an", "hp", "hn"), "time"
    )
    for name, value in (("high", FULL_SCALE), ("low", -FULL_SCALE)):
        for node in ("a", "h"):
            for side in ("p", "n"):
                levels[f"{node}_{name}_{side}"] = at_input(static, node + side, value)
    track = runner.read(
        "track_ac.txt", ("gin_re", "gin_im", "gh_re", "gh_im", "gout_re", "gout_im"), "frequency"
    )


    # Hold, each port of the core driven in turn
    text = runner.run("hold_ap", hold_deck(levels, driven="vap", output="hold_ap.txt"), guess=SETTLE)
    for name in ("b5_hold_p", "samp_hold"):
        levels[name] = printed(text, name)
    columns = ("into_hp_re", "into_hp_im", "into_hn_re", "into_hn_im")

    # Start the runs that need only these levels, a few at a time and the longest first
    decks = {
        "swing": (swing_deck(levels), None),
        "hold_an": (hold_deck(levels, driven="van", output="hold_an.txt"), SETTLE),
        "hold_hp": (hold_deck(levels, driven="vhp", output="hold_hp.txt"), SETTLE),
        "hold_high": (leak_deck(levels, "high"), SETTLE),
        "hold_low": (leak_deck(levels, "low"), SETTLE),
        "edge": (edge_deck(levels), None),
        "junction": (junction_deck(levels), None),
        "noise": (noise_deck(levels), QUICK),
    }
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        started = {name: pool.submit(runner.run, name, body, guess=guess) for name, (body, guess) in decks.items()}
        texts = {name: future.result() for name, future in started.items()}

    driven = {port: runner.read(f"hold_{port}.txt", columns, "frequency") for port in ("ap", "an", "hp")}

    # Full-scale hold, for what the small-signal couplings leave out
    swing = swing_ratio(runner.read("swing.txt", ("clk", "adiff", "odiff"), "time"))

    leakage = {}
    for level in ("high", "low"):
        text = texts[f"hold_{level}"]
        if abs(printed(text, "reached") - 1) > 1e-6:
            raise MeasurementError(f"hold_{level}: the walk to full scale stopped short")
        leakage[f"leak_{level}_p"] = printed(text, "leak_p")
        leakage[f"leak_{level}_n"] = printed(text, "leak_n")

    # Hold edge
    edge = runner.read("edge.txt", ("hp", "hn"), "time")
    steps = {}
    for side in ("hp", "hn"):
        before = waveform.mean_over(edge["time"], edge[side], EDGE_AT + EDGE_BEFORE[0], EDGE_AT + EDGE_BEFORE[1])
        after = waveform.mean_over(edge["time"], edge[side], EDGE_AT + EDGE_AFTER[0], EDGE_AT + EDGE_AFTER[1])
        steps[side] = after - before

    # Unit junctions
    text = texts["junction"]
    c5 = np.array([printed(text, f"c5_{k}") for k in range(JUNCTION_POINTS)])
    c7 = np.array([printed(text, f"c7_{k}") for k in range(JUNCTION_POINTS)])

    r_base = printed(text, "r_base")

    # Noise
    s_a = printed(texts["noise"], "s_a")

    return {
        "levels": levels,
        "frequency": track["frequency"],
        "g_in": complex_column(track, "gin"),
        "g_h": complex_column(track, "gh"),
        "g_out": complex_column(track, "gout"),
        "swing": swing,
        "static": static,
        "driven": driven,
        "leakage": leakage,
        "steps": steps,
        "c5": c5,
        "c7": c7,
        "r_base": r_base,
        "s_a": s_a,
    }


# Fits of the model's parameters

def near(frequency, target):
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(np.log(frequency[index] / target)) > 0.1:
        raise MeasurementError(f"no sweep point near {target:.4g} Hz")
    return index


def depletion_charge(base, capacitance, emitter, limit):
    """Charge of a junction between the ends of a base ladder, diffusion part left out."""
    forward = base - emitter
    held = np.where(forward > limit, np.interp(limit, forward, capacitance), capacitance)
    return float(np.sum((held[1:] + held[:-1]) * np.diff(base)) / 2)


def fit(raw, corner, temperature, vdd):
    """Model parameters from the raw block figures."""
    levels = raw["levels"]
    frequency = raw["frequency"]
    omega = 2 * np.pi * frequency

    # Coupling into the holds, as capacitances
    # A current into a hold's source is the current the core pushes into that hold.
    driven = raw["driven"]
    for port, values in driven.items():
        if len(values["frequency"]) != len(frequency) or not np.allclose(values["frequency"], frequency):
            raise MeasurementError(f"hold_{port}.txt does not share the track sweep's frequencies")
    c_q5_p = complex_column(driven["ap"], "into_hp") / (1j * omega)
    c_rep_n = complex_column(driven["ap"], "into_hn") / (1j * omega)
    c_rep_p = complex_column(driven["an"], "into_hp") / (1j * omega)
    c_q5_n = complex_column(driven["an"], "into_hn") / (1j * omega)

    # Hold capacitance against a differential hold voltage, Y11 - Y21 with HP driven
    y11 = -complex_column(driven["hp"], "into_hp")
    y21 = -complex_column(driven["hp"], "into_hn")
    c_hold = (y11 - y21) / (1j * omega)

    # What the small-signal couplings leave out at full scale, as a capacitance at the tone
    # The junctions' capacitance changes over the 1 Vpp swing, and with a null near 30 ppm of
    # Q5's coupling that shift is as large as the residual itself.
    def at_tone(values):
        where, grid = np.log(FEEDTHROUGH_TONE), np.log(frequency)
        return complex(np.interp(where, grid, values.real), np.interp(where, grid, values.imag))

    small = at_tone((c_q5_p - c_rep_p + c_q5_n - c_rep_n) / 2)
    c_swing = at_tone(c_hold) * raw["swing"] / at_tone(raw["g_out"]) - small

    # Track bandwidth
    reference = near(frequency, 100e6)
    c_hold_low = float(c_hold[0].real)
    r_emitter = float((1 / raw["g_h"][reference]).imag / (omega[reference] * c_hold_low))

    # Static transfers, on the rising ramp
    static = raw["static"]
    rising = static["time"] > RAMP_LOW
    vin, adiff = static["vin"][rising], static["adiff"][rising]
    hdiff, outdiff = static["hdiff"][rising], static["outdiff"][rising]
    buffer = np.polynomial.polynomial.polyfit(vin, adiff, 7)
    follower = np.polynomial.polynomial.polyfit(adiff, hdiff, 5)
    output = np.polynomial.polynomial.polyfit(hdiff, outdiff, 5)

    # Junction charge of one unit of Q5 and of Q7
    q5_base = np.linspace(levels["b5_hold_p"], levels["b5_track_p"], JUNCTION_POINTS)
    q7_base = np.linspace(levels["samp_hold"], levels["samp_track"], JUNCTION_POINTS)
    q5 = depletion_charge(q5_base, raw["c5"], levels["h_mid_p"], DEPLETION_LIMIT)
    q7 = depletion_charge(q7_base, raw["c7"], q7_base, DEPLETION_LIMIT)

    def pairs(values):
        return [[float(value.real), float(value.imag)] for value in values]

    leakage = raw["leakage"]
    return {
        "corner": corner,
        "temperature_c": float(temperature),
        "vdd_v": float(vdd),
        "frequency_hz": [float(value) for value in frequency],
        "g_in": pairs(raw["g_in"]),
        "g_out": pairs(raw["g_out"]),
        "c_q5_p_f": pairs(c_q5_p),
        "c_q5_n_f": pairs(c_q5_n),
        "c_rep_p_f": pairs(c_rep_p),
        "c_rep_n_f": pairs(c_rep_n),
        "c_hold_f": pairs(c_hold),
        "c_swing_f": [float(c_swing.real), float(c_swing.imag)],
        "r_load_ohm": levels["r_load"],
        "r_emitter_ohm": r_emitter,
        "r_base_ohm": raw["r_base"],
        "leak_high_a": [leakage["leak_high_p"], leakage["leak_high_n"]],
        "leak_low_a": [leakage["leak_low_p"], leakage["leak_low_n"]],
        "hold_step_v": [raw["steps"]["hp"], raw["steps"]["hn"]],
        "q5_unit_c": q5,
        "q7_unit_c": q7,
        "q5_units": unit_count("XQ5P"),
        "q7_units": unit_count("XQ7P"),
        "buffer_poly": [float(value) for value in buffer],
        "follower_poly": [float(value) for value in follower],
        "output_poly": [float(value) for value in output],
        "buffer_noise_v2_hz": raw["s_a"],
    }


def write_parameters(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")
