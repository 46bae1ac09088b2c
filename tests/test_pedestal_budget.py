# Pedestal mismatch budget

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import pedestal_budget as budget  # noqa: E402
from shroudhold.errors import MeasurementError  # noqa: E402

SCRIPT = ROOT / "scripts" / "pedestal_budget.py"
PRINTED = "pedestal tt: ped_mv=-0.32749, vce_max_v=1.0078, vce_max_hv_v=1.447\n"
RECORD = """# make mc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pedestal | at least -2, at most 2 | -3.6542 | mV | tt, 3sigma of 30 samples | -3.6542 | 3.3274 | missed |

- pedestal tt mismatch: ped_mv=-2.5007..1.9045(sigma 1.15), vce_max_v=1.0553..1.077(sigma 0.00534)
- pedestal slow mismatch: ped_mv=-2.4644..1.495(sigma 1.07), vce_max_v=1.0971..1.113(sigma 0.00418)
- Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/x/spec
"""


def test_shares_known_answer():
    print("pedestal-budget: shares and their root sum of squares")
    shares, total = budget.shares([(-0.3, 1.0, 8), (0.4, 2.0, 4), (0.0, 1.0, 2)])
    print(f"  shares {shares}, total {total:.6f}")
    assert shares == pytest.approx([0.3 * math.sqrt(8), 0.4, 0.0])
    assert total == pytest.approx(math.sqrt(0.72 + 0.16))


@pytest.mark.parametrize("row", [(0.1, 0.0, 8), (0.1, 1.0, 0)])
def test_shares_refuse_an_empty_step(row):
    print(f"pedestal-budget: {row} is refused")
    with pytest.raises(MeasurementError):
        budget.shares([row])


def test_printed_figure_is_read():
    print("pedestal-budget: ped_mv from a run's printed line")
    text = "Not a sign-off. Schematic of th_core\n" + PRINTED
    assert budget.parse_printed(text) == pytest.approx(-0.32749)


@pytest.mark.parametrize("text", [
    "",
    "pedestal tt: vce_max_v=1.0078\n",
    "pedestal tt: ped_mv=nan, vce_max_v=1.0078\n",
    "pedestal tt: ped_mv=-0.32.7, vce_max_v=1.0078\n",
    "pedestal tt: ped_mv=0.1, ped_mv=0.2\n",
    PRINTED + PRINTED,
    "pedestal slow: ped_mv=0.1\n",
])
def test_garbled_output_is_refused(text):
    print(f"pedestal-budget: refused {text!r}")
    with pytest.raises(MeasurementError):
        budget.parse_printed(text)


def test_resistor_sigma_known_answer():
    print("pedestal-budget: rppd body sigma at 2 um x 9.8 um")
    sheet, narrow, long = budget.resistor_sigmas(2e-6, 9.8e-6, 0.006e-6, 0.006, 0.0, 1.5, 0.01, 0.01)
    print(f"  rsh {sheet:.6f}, w {narrow:.6f}, l {long:.6f}")
    assert sheet == pytest.approx(0.0033888, abs=2e-7)
    assert narrow == pytest.approx(-0.0015877, abs=2e-7)
    assert long == pytest.approx(0.00072046, abs=2e-7)
    assert math.sqrt(sheet**2 + narrow**2 + long**2) == pytest.approx(0.0038110, abs=2e-7)


def test_sigma_from_the_record(tmp_path):
    print("pedestal-budget: sigma from doc/results/mc.md when the run folder is gone")
    record = tmp_path / "mc.md"
    record.write_text(RECORD)
    sigma, count, source = budget.measured_sigma(tmp_path / "missing", record)
    print(f"  {sigma} over {count}, {source}")
    assert (sigma, count) == (1.15, 30)
    assert "extracted core" in source and "record" in source


def test_sigma_from_a_record_whose_worst_is_at_another_corner(tmp_path):
    print("pedestal-budget: the record's row names fast as its worst corner")
    record = tmp_path / "mc.md"
    record.write_text(RECORD.replace("| tt, 3sigma of 30 samples |", "| fast, 3sigma of 29 samples |"))
    sigma, count, _ = budget.measured_sigma(tmp_path / "missing", record)
    print(f"  {sigma} over {count}")
    assert (sigma, count) == (1.15, 29)


def test_sigma_from_the_run_folder(tmp_path):
    print("pedestal-budget: sigma from the samples of a run folder")
    spec = tmp_path / "run" / "spec"
    for number, value in enumerate((1.0, 2.0, 3.0), start=1):
        folder = spec / "pedestal" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"ped_mv = {value}\n# ped_mv: hold at 105 ns\n")
    (spec.parent / "netlists").mkdir()
    (spec.parent / "netlists" / "th_core.spice").write_text("* th_core\n")
    sigma, count, source = budget.measured_sigma(spec, tmp_path / "missing.md")
    assert (sigma, count) == (pytest.approx(1.0), 3)
    assert "extracted core" in source

    print("  a garbled sample is refused")
    (spec / "pedestal" / "tt_sample_2" / "post.log").write_text("ped_mv = 2..0\n")
    with pytest.raises(MeasurementError):
        budget.measured_sigma(spec, tmp_path / "missing.md")


def fake_signoff(tmp_path, figure):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "signoff"
    tool.write_text(
        "#!/bin/sh\n"
        'case "$2" in *nominal*) echo "pedestal tt: ped_mv=0, vce_max_v=1" ;;\n'
        f'*) echo "pedestal tt: ped_mv={figure}, vce_max_v=1" ;; esac\n'
    )
    tool.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_script_prints_the_budget(tmp_path):
    print("pedestal-budget: whole script on a stand-in signoff")
    out = tmp_path / "budget"
    result = subprocess.run([sys.executable, str(SCRIPT), "--group", "q5", "--out", str(out)],
                            env=fake_signoff(tmp_path, "0.25"), capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "0.7071" in result.stdout
    assert "Root sum of squares of the shares: 0.707 mV" in result.stdout
    assert "not rerun" in result.stdout
    cell = (out / "q5" / "cells" / "th_core.spice").read_text()
    assert "XQ5P_1 AP B5P HP VSS budget_bipolar Nx=1" in cell
    assert ".param qarea=1.1" in cell
    assert 'schematic = "' + (out / "q5" / "cells").as_posix() in (out / "q5.toml").read_text()


def test_script_refuses_a_garbled_run(tmp_path):
    print("pedestal-budget: a garbled figure stops the script")
    result = subprocess.run([sys.executable, str(SCRIPT), "--group", "q5", "--out", str(tmp_path / "budget")],
                            env=fake_signoff(tmp_path, "0.2.5"), capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "Root sum of squares" not in result.stdout
    assert "q5" in result.stderr
