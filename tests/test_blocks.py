# Block runs of the model

import os
import sys

import numpy as np
import pytest

from shroudhold import MeasurementError, blocks, modelbench, post


def test_printed_takes_the_last_value():
    text = "r_load = 1.0e+02\nnoise\nr_load = 1.4956e+02\n"
    assert blocks.printed(text, "r_load") == pytest.approx(149.56)


@pytest.mark.parametrize("text", ["r_load_p = 3\n", "r_load = nan\n", "r_load = 1.5e+0x2\n", ""])
def test_printed_refuses_a_missing_or_bad_value(text):
    with pytest.raises(MeasurementError):
        blocks.printed(text, "r_load")


def test_depletion_charge_of_a_constant_capacitance():
    print("junction: 2 fF over 1.5 V is 3 fC")
    base = np.linspace(1.0, 2.5, 16)
    charge = blocks.depletion_charge(base, np.full(16, 2e-15), emitter=2.0, limit=0.55)
    assert charge == pytest.approx(3e-15, rel=1e-9)


def test_depletion_charge_holds_the_capacitance_past_the_limit():
    print("junction: diffusion above the limit is replaced by the value at the limit")
    base = np.linspace(0.0, 1.0, 101)
    capacitance = np.where(base > 0.5, 1e-12, 1e-15)
    charge = blocks.depletion_charge(base, capacitance, emitter=0.0, limit=0.5)
    assert charge == pytest.approx(1e-15, rel=0.02)


def ramp(values):
    time = np.linspace(0, 2.2e-6, len(values))
    return {"time": time, "vin": np.asarray(values, dtype=float), "ap": 2.7 + np.asarray(values) / 2}


def test_at_input_reads_the_rising_ramp():
    vin = np.concatenate((np.zeros(5), np.linspace(0, -0.6, 10), np.linspace(-0.6, 0.6, 200)))
    data = ramp(vin)
    data["time"] = np.concatenate((np.linspace(0, 20e-9, 5), np.linspace(21e-9, 120e-9, 10), np.linspace(121e-9, 2.12e-6, 200)))
    assert blocks.at_input(data, "ap", 0.5) == pytest.approx(2.95, abs=1e-9)
    assert blocks.at_input(data, "ap", -0.5) == pytest.approx(2.45, abs=1e-9)


def test_at_input_refuses_a_ramp_short_of_full_scale():
    data = ramp(np.linspace(-0.3, 0.3, 50))
    with pytest.raises(MeasurementError, match="does not reach"):
        blocks.at_input(data, "ap", 0.5)


def test_kit_folder_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/libs.tech/ngspice/models/cornerHBT.lib hbt_typ\n")
    assert str(blocks.kit_folder(header)) == "/kit/libs.tech/ngspice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(MeasurementError, match="no kit model library"):
        blocks.kit_folder(header)


def test_runner_refuses_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/libs.tech/ngspice/models/cornerHBT.lib hbt_typ\n")
    with pytest.raises(MeasurementError, match="no such file"):
        blocks.Runner(tmp_path / "run", header, tmp_path / "cells.spice")


def test_flatten_takes_the_cells_from_the_netlist():
    print("model bench: the feedthrough deck is written out with the signoff netlist")
    text = modelbench.flatten(modelbench.TRANSISTOR_BENCH, "/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in text
    assert ".include /run/cells.spice" in text
    assert ".subckt shroudhold" in text
    assert "../cells/" not in text
    assert "optran" in text
    assert text.count(".include") == 2


def test_model_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main() == 1


def swing_data(ratio, ends_in_track=False):
    """A clock that stops in hold at 105 ns, A swinging at the tone, the output carrying ratio times A."""
    time = np.linspace(0, 150e-9, 30001)
    clk = np.where(((time // 5e-9) % 2 == 0) & (time < 105e-9), 1.2, 0.0)
    if ends_in_track:
        clk = np.where(time > 140e-9, 1.2, clk)
    omega = 2 * np.pi * post.FEEDTHROUGH_TONE
    adiff = 0.5 * np.sin(omega * time)
    held = 0.5 * (ratio.real * np.sin(omega * time) + ratio.imag * np.cos(omega * time))
    odiff = 0.2 - 1e-3 * (time - 105e-9) / 40e-9 + held
    return {"time": time, "clk": clk, "adiff": adiff, "odiff": odiff}


@pytest.mark.parametrize("ratio", [complex(30e-6, -20e-6), complex(-20e-6, 30e-6), complex(0, 5e-6)])
def test_swing_ratio_reads_both_parts(ratio):
    print(f"swing: the output carries {ratio.real * 1e6:+.0f} and {ratio.imag * 1e6:+.0f} ppm of A")
    found = blocks.swing_ratio(swing_data(ratio))
    assert found.real == pytest.approx(ratio.real, abs=0.5e-6)
    assert found.imag == pytest.approx(ratio.imag, abs=0.5e-6)


def test_swing_ratio_refuses_a_clock_back_in_track():
    print("swing: a clock that rises again after the hold edge")
    with pytest.raises(MeasurementError, match="ends in track"):
        blocks.swing_ratio(swing_data(complex(1e-5, 0), ends_in_track=True))


def fake_ngspice(folder, script):
    """An ngspice stand-in on PATH that runs a short Python script."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir(parents=True, exist_ok=True)
    tool.write_text(f"#!{sys.executable}\nimport sys\n{script}\n")
    tool.chmod(0o755)
    return f"{tool.parent}{os.pathsep}{os.environ['PATH']}"


def runner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/libs.tech/ngspice/models/cornerHBT.lib hbt_typ\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return blocks.Runner(tmp_path / "run", header, netlist)


def test_runner_keeps_notes_out_of_printed_values(tmp_path, monkeypatch):
    print("model runner: a note written in the middle of a printed line leaves its value readable")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, (
        "sys.stdout.write('a_mid_n'); sys.stdout.flush()\n"
        "sys.stderr.write('Note: Starting dynamic gmin stepping\\n'); sys.stderr.flush()\n"
        "sys.stdout.write(' = 2.8768696255e+00\\n')")))
    text = runner(tmp_path).simulate("track", "* body\n")
    assert blocks.printed(text, "a_mid_n") == pytest.approx(2.8768696255)


def test_runner_fails_on_an_error_in_the_notes(tmp_path, monkeypatch):
    print("model runner: an error that ngspice writes to stderr fails the run")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, (
        "print('a_mid_n = 1.0')\nsys.stderr.write('Error: unknown subckt th_core\\n')")))
    with pytest.raises(MeasurementError, match="ngspice failed"):
        runner(tmp_path).simulate("track", "* body\n")


def test_runner_sees_the_pseudo_transient_fallback_in_the_notes(tmp_path, monkeypatch):
    print("model runner: a Newton run that fell back to the pseudo-transient is refused")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, (
        "print('n1 = 1.0')\nsys.stderr.write('Note: Transient op started\\n')")))
    with pytest.raises(MeasurementError, match="fell back"):
        runner(tmp_path).run("hold_ap", "V1 v1 0 1\n.control\nop\n.endc\n", guess=blocks.QUICK)
