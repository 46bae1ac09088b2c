# Feedthrough tracking script

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import tracking  # noqa: E402
from tracking import Outcome, TrackingError  # noqa: E402

PRINTED = """\
feedthrough tt temp=-40.0: mid_p1a_track_v=2.2349, atten_db=70.141, tone_out_uv=155.54, inphase_ppm=-45.418, quadrature_ppm=-307.81
feedthrough tt temp=125.0: atten_db=75.74, inphase_ppm=-144.12, quadrature_ppm=-76.772
feedthrough slow: ngspice: measure  mid_p1a_track_v  avg(TRIG) : no such vector as 'v(xdut.xcore.rp1a)'; see build/run.log
feedthrough fast: atten_db=none, inphase_ppm=12.5, quadrature_ppm=none
row feedthrough, met on the schematic: 70.14075 dB (at least 60) at tt temp=-40.0; 2 values from 70.141 to 75.74
Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/temperature/spec
"""

CORE = """\
* th_core sample

.subckt th_core VCC VSS AP AN SAMP HOLD NB HP HN
XRBP AP B5P VSS rppd w=2u l=9.8u
XQ5P_1 AP B5P HP VSS npn13G2 Nx=1
XR1P1 TP TP RP1A VSS npn13G2 Nx=10 selft=0
XR1P2 RP1A RP1A HP VSS
+ npn13G2 Nx=10 selft=0
xr1n1 TN TN RN1A VSS npn13G2 Nx=10 selft=0
XR1N2 RN1A RN1A HN VSS npn13G2 Nx=10 selft=0
XRXP AN TP VSS rppd w=1u l=3u
XRXN AP TN VSS rppd w=1u l=3u
XCHP HP VSS cap_cmim w=25.8u l=25.8u
.ends th_core
"""

CONFIG = """\
include = "signoff/shroudhold.limits.toml"

[library]
cells = ["th_bias", "th_core"]

# the drawn switch core
[[cell]]
name = "th_core"
layout = "build/core/th_core.gds"

[[cell]]
name = "th_bias"
netlist = "other.spice"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "feedthrough"
deck = "benches/feedthrough.sp"
"""


# Printed lines


def test_read_runs_takes_figures_and_failures():
    print("tracking: each printed run, figures or the failure message")
    runs = tracking.read_runs(PRINTED)
    assert set(runs) == {"tt temp=-40.0", "tt temp=125.0", "slow", "fast"}
    assert runs["tt temp=-40.0"].figures["atten_db"] == 70.141
    assert runs["tt temp=-40.0"].figures["inphase_ppm"] == -45.418
    assert runs["tt temp=125.0"].figures["quadrature_ppm"] == -76.772
    assert "no such vector" in runs["slow"].reason
    assert runs["fast"].figures["atten_db"] is None


def test_outcome_keeps_reasons():
    print("tracking: a failed, unprinted or partial run keeps its reason")
    runs = tracking.read_runs(PRINTED)
    good = tracking.outcome_of(runs, "tt temp=-40.0")
    assert good.reason == "" and good.figures["inphase_ppm"] == -45.418
    failed = tracking.outcome_of(runs, "slow")
    assert failed.figures == {name: None for name in tracking.FIGURES} and "rp1a" in failed.reason
    partial = tracking.outcome_of(runs, "fast")
    assert partial.figures["inphase_ppm"] == 12.5
    assert "atten_db" in partial.reason and "quadrature_ppm" in partial.reason
    absent = tracking.outcome_of(runs, "tt temp=27.0", "SIGNOFF ERROR")
    assert "no line" in absent.reason and "SIGNOFF ERROR" in absent.reason


@pytest.mark.parametrize("text", ["", "row feedthrough, met: 70 dB\n", "acquire tt: t_acq_ns=3.1\n"])
def test_read_runs_refuses_output_without_runs(text):
    print(f"tracking: output without a feedthrough run fails: {text!r}")
    with pytest.raises(TrackingError):
        tracking.read_runs(text)


@pytest.mark.parametrize("line", ["feedthrough tt: atten_db=7o.1, inphase_ppm=-45",
                                  "feedthrough tt: atten_db=70.1, inphase_ppm",
                                  "feedthrough tt: atten_db=70.1..71.2(sigma 0.3)"])
def test_read_runs_refuses_garbled_figures(line):
    print(f"tracking: a garbled figure fails: {line}")
    with pytest.raises(TrackingError):
        tracking.read_runs(line + "\n")


def test_schematic_cells_name_the_view():
    print("tracking: the closing line tells the schematic cells")
    assert tracking.CELL not in tracking.schematic_cells(PRINTED)
    fixed = PRINTED.replace("th_inbuf, th_outbuf", "th_inbuf, th_core, th_outbuf")
    assert tracking.CELL in tracking.schematic_cells(fixed)
    assert tracking.schematic_cells("Not a sign-off. Configured netlists; runs in x\n") == set()
    with pytest.raises(TrackingError):
        tracking.schematic_cells("feedthrough tt: atten_db=70\n")


def test_deck_temperature():
    print("tracking: the run's .temp line is read, and a deck without one fails")
    assert tracking.deck_temperature("* run\n.option seed=1\n.temp -40.0\n.param vdd=3.3\n") == -40.0
    with pytest.raises(TrackingError):
        tracking.deck_temperature("* run\n.param vdd=3.3\n")
    with pytest.raises(TrackingError):
        tracking.deck_temperature(".temp cold\n")


def test_run_folders_and_points_match():
    print("tracking: a run folder's name and signoff's point map both ways")
    for point in ("tt temp=-40.0", "tt temp=125.0", "slow", "fast", "tt"):
        assert tracking.point_of(tracking.folder_name(point)) == point
    assert tracking.folder_name("tt temp=-40.0") == "tt_temp_-40.0"


# Null search


def linear_search(null, slope):
    """Runs of the search against an in-phase part linear in w, returned with the chosen width."""
    points = []
    width = tracking.next_width(points)
    while width is not None and len(points) < tracking.NULL_RUNS:
        points.append((width, slope * (width - null)))
        width = tracking.next_width(points)
    return points, tracking.best_width(points)


@pytest.mark.parametrize("null", [2.36, 2.5123, 2.1, 1.9])
@pytest.mark.parametrize("slope", [-7000.0, 7000.0, -3000.0])
def test_search_finds_a_linear_null(null, slope):
    points, width = linear_search(null, slope)
    print(f"tracking: null {null} um, slope {slope:g} ppm/um: {len(points)} runs, w = {width} um")
    assert len(points) <= tracking.NULL_RUNS
    assert abs(width - null) <= tracking.GRID / 2 + 1e-9
    assert all(abs(round(value / tracking.GRID) * tracking.GRID - value) < 1e-9 for value, _ in points)


def test_search_steps_by_the_sign():
    print("tracking: a positive in-phase part widens the capacitor, a negative one narrows it")
    assert tracking.next_width([(2.36, 150.0)]) > 2.36
    assert tracking.next_width([(2.36, -150.0)]) < 2.36
    first = tracking.next_width([(2.36, 150.0)])
    assert first == pytest.approx(2.36 + 150.0 / 7240.0, abs=tracking.GRID)


def test_search_brackets_a_null_inside_one_step():
    print("tracking: a run within half a grid step of the null is bracketed by its neighbour")
    assert tracking.next_width([(2.36, -3.7)]) == 2.355
    assert tracking.next_width([(2.36, 3.7)]) == 2.365
    assert tracking.next_width([(2.36, -3.7), (2.355, 32.0)]) is None
    assert tracking.best_width([(2.36, -3.7), (2.355, 32.0)]) == 2.36


def test_search_ends_on_neighbouring_grid_points():
    print("tracking: a sign change between neighbouring grid points ends the search")
    assert tracking.next_width([(2.36, 10.0), (2.365, -25.0)]) is None
    assert tracking.next_width([(2.365, -25.0), (2.36, 10.0)]) is None
    assert tracking.best_width([(2.36, 10.0), (2.365, -25.0)]) == 2.36
    assert tracking.best_width([(2.365, -25.0), (2.36, 10.0)]) == 2.36
    assert tracking.next_width([(2.36, 0.0)]) is None


def test_search_keeps_to_the_kit_minimum():
    print("tracking: the search never goes under the kit's smallest cap_cmim and stops there")
    width = tracking.next_width([(1.2, -3000.0)])
    assert width == tracking.WIDTH_MIN
    assert tracking.next_width([(1.2, -3000.0), (1.14, -2900.0)]) is None
    assert tracking.snap(2.3624) == 2.36 and tracking.snap(2.3626) == 2.365


# Summary


def outcomes(*values):
    return {f"c{index}": Outcome({"atten_db": atten, "inphase_ppm": inphase, "quadrature_ppm": 0.0})
            for index, (atten, inphase) in enumerate(values)}


def test_summary_picks_the_worst_in_either_order():
    print("tracking: worst attenuation and in-phase range, both orders")
    forward = tracking.summary(outcomes((70.1, -45.4), (64.9, 310.0), (75.7, -144.1)))
    assert forward["worst_db"] == 64.9 and forward["worst_at"] == "c1"
    assert (forward["inphase_low"], forward["inphase_high"]) == (-144.1, 310.0)
    backward = tracking.summary(outcomes((75.7, -144.1), (64.9, 310.0), (70.1, -45.4)))
    assert backward["worst_db"] == 64.9 and backward["worst_at"] == "c1"
    assert (backward["inphase_low"], backward["inphase_high"]) == (-144.1, 310.0)


def test_summary_counts_runs_without_figures():
    print("tracking: a run without a figure is left out of the worst and counted")
    results = outcomes((70.1, -45.4), (75.7, -144.1))
    results["failed"] = Outcome({name: None for name in tracking.FIGURES}, "ngspice stopped")
    found = tracking.summary(results)
    assert found["worst_db"] == 70.1 and (found["counted"], found["total"]) == (2, 3)
    assert "Only 2 of the 3 runs" in tracking.summary_text(results)
    assert tracking.summary({"failed": results["failed"]}) is None


def test_condition_table_shows_missing_figures():
    print("tracking: the table writes 'no figure' for a run that gave none")
    condition = tracking.Condition("slow", "slow", "ss", 3.1, -40.0)
    results = {"slow": Outcome({name: None for name in tracking.FIGURES}, "stopped")}
    lines = tracking.condition_table([condition], results)
    assert lines[-1] == "| slow | ss | 3.1 | -40 | no figure | no figure | no figure |"


def test_conditions_follow_the_locked_corners():
    print("tracking: slow and fast are the locked limits' corners, tt runs at three temperatures")
    limits = tomllib.loads((ROOT / tracking.LIMITS).read_text())
    conditions = tracking.conditions_of(limits)
    assert [condition.point for condition in conditions] == ["tt temp=-40.0", "tt temp=27.0", "tt temp=125.0",
                                                             "slow", "fast"]
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert conditions[3].temp == corners["slow"]["temp"] and conditions[3].vdd == corners["slow"]["vdd"]
    assert conditions[4].temp == corners["fast"]["temp"] and conditions[4].vdd == corners["fast"]["vdd"]
    row, stretch = tracking.row_limits(limits)
    assert row < stretch


# Patch of the copy


def test_patch_core_replaces_the_strings():
    print("tracking: replica junctions and delay resistors go, the fixed capacitors come in")
    text, removed, gone = tracking.patch_core(CORE, 2.36)
    assert sorted(name.upper() for name in removed) == ["XR1N1", "XR1N2", "XR1P1", "XR1P2", "XRXN", "XRXP"]
    assert gone == {"tp", "tn", "rp1a", "rn1a"}
    assert "XRBP AP B5P VSS rppd w=2u l=9.8u" in text
    assert "+ npn13G2" not in text
    assert "XCFP AN HP cap_cmim w=2.360u l=2.360u" in text
    assert "XCFN AP HN cap_cmim w=2.360u l=2.360u" in text
    assert text.index("XCFN") < text.index(".ends th_core")


def test_patch_core_applies_to_the_product(tmp_path):
    print("tracking: the patch applies to cells/th_core.spice as it stands")
    original = (ROOT / tracking.CORE_CELL).read_text()
    text, removed, _ = tracking.patch_core(original, 2.5)
    lines = [line.split()[0] for line in original.splitlines() if line.split()]
    assert len(removed) == sum(1 for word in lines if tracking.REPLICA.match(word)) > 0
    path = tmp_path / "th_core.spice"
    path.write_text(text)
    tracking.check_core(path, 2.5)


def test_patch_core_fails_when_nothing_is_removed():
    print("tracking: a core without replicas fails the patch")
    plain = "\n".join(line for line in CORE.splitlines() if not tracking.REPLICA.match(line)) + "\n"
    with pytest.raises(TrackingError):
        tracking.patch_core(plain, 2.36)
    with pytest.raises(TrackingError):
        tracking.patch_core(CORE.replace(".ends th_core\n", ""), 2.36)


def test_check_core_refuses_a_replica_left(tmp_path):
    print("tracking: a patched core that still holds a replica, or lacks a capacitor, fails")
    text, _, _ = tracking.patch_core(CORE, 2.36)
    path = tmp_path / "th_core.spice"
    path.write_text(text.replace(".ends th_core", "XR9P1 AN AN HP VSS npn13G2 Nx=10\n.ends th_core"))
    with pytest.raises(TrackingError):
        tracking.check_core(path, 2.36)
    path.write_text(text.replace("XCFN AP HN", "XCFN AN HN"))
    with pytest.raises(TrackingError):
        tracking.check_core(path, 2.36)
    path.write_text(text)
    with pytest.raises(TrackingError):
        tracking.check_core(path, 2.4)
    tracking.check_core(path, 2.36)


def test_drop_cell_leaves_the_rest():
    print("tracking: the core's [[cell]] entry goes, nothing else")
    patched = tracking.drop_cell(CONFIG)
    settings = tomllib.loads(patched)
    assert settings["cell"] == [{"name": "th_bias", "netlist": "other.spice"}]
    assert settings["bench"][0]["name"] == "feedthrough"
    assert "drawn switch core" not in patched
    with pytest.raises(TrackingError):
        tracking.drop_cell(patched)


def test_prune_deck_drops_removed_nodes_only():
    print("tracking: deck lines that read a removed node are dropped")
    deck = ("meas tran a avg v(xdut.xcore.rp1a) from=1n to=2n\n"
            "meas tran b avg v(xdut.xcore.b5p) from=1n to=2n\n"
            "let vbe = v(xdut.xcore.b5p)-v(xdut.hp)\n")
    text, dropped = tracking.prune_deck(deck, {"rp1a", "tp"})
    assert dropped == ["meas tran a avg v(xdut.xcore.rp1a) from=1n to=2n"]
    assert "v(xdut.xcore.b5p) from" in text and "let vbe" in text
