# Replica mid-node script: the lone npn13G2 cell it extracts to part a mid-node's capacitance

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import midnodes  # noqa: E402
from shroudhold.errors import MeasurementError  # noqa: E402

ONE_DEVICE = """\
* lone cell
.subckt lone3 C B E S
X0 C B E S npn13G2 Nx=3
C0 E S 1.2f
C1 B S 0.8f
C2 C S 0.4f
.ends
"""


def test_cell_shares_parts_emitter_and_base_collector(tmp_path):
    path = tmp_path / "lone3.spice"
    path.write_text(ONE_DEVICE)
    shares = midnodes.cell_shares(path)
    assert shares["emitter"] == pytest.approx(1.2e-15)
    assert shares["base"] == pytest.approx(1.2e-15)


def test_cell_shares_refuses_two_devices(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(ONE_DEVICE.replace("C0 E S", "X1 C B E S npn13G2 Nx=3\nC0 E S"))
    with pytest.raises(MeasurementError, match="2 npn13G2 devices"):
        midnodes.cell_shares(path)


def test_extract_cell_builds_and_extracts_a_lone_cell(tmp_path):
    # the lone cell comes from the kit's PCell through the drawing module that the block scripts share
    shares = midnodes.extract_cell(3, tmp_path)
    assert 0.5e-15 < shares["emitter"] < 20e-15
    assert 0.5e-15 < shares["base"] < 20e-15
    assert (tmp_path / "lone3.gds").is_file()
