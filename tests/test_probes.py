# Device probes

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "probes"
sys.path.insert(0, str(ROOT / "scripts"))

import probes  # noqa: E402

BIPOLAR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(npn13G2[lv]?)\b", re.I)


def committed_lets():
    text = (ROOT / "benches" / "probes.inc").read_text()
    return dict(re.findall(r"^let (\S+) = (.+)$", text, re.M))


def bipolar_instances():
    """Every bipolar instance of the cells, read line by line."""
    found = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for line in path.read_text().splitlines():
            match = BIPOLAR.match(line)
            if match:
                found.append((path.stem, match[1].lower(), match[5]))
    return found


def test_every_bipolar_of_the_cells_has_one_probe():
    lets = committed_lets()
    devices = bipolar_instances()
    print(f"{len(devices)} bipolar instances in cells/, {len(lets)} probes in benches/probes.inc")
    assert len(devices) > 50
    probed = [name for name in lets if name.startswith(("vce_", "vcehv_"))]
    assert len(probed) == len(devices)
    for cell, instance, model in devices:
        prefix = "vcehv_" if model == "npn13G2v" else "vce_"
        matches = [name for name in probed if name.startswith(prefix) and name.endswith("_" + instance[1:])]
        assert len(matches) >= 1, f"{cell} {instance} has no {prefix} probe"


def test_committed_probes_are_current(tmp_path):
    out = tmp_path / "probes.inc"
    count = probes.write(out)
    print(f"regenerated {count} probes")
    assert out.read_text() == (ROOT / "benches" / "probes.inc").read_text(), \
        "benches/probes.inc is stale: run python3 scripts/probes.py"


def test_known_case():
    lets, _, names, nodes = probes.probes(CASES / "top.spice")
    text = "\n".join(lets)
    print(text)
    # collector on the supply, emitter inside the block
    assert "let vce_pair_q1 = v(vcc)-v(xdut.xpair.tail)" in text
    # high-voltage device on a net of the top cell
    assert "let vcehv_pair_q2 = v(xdut.mid)-v(xdut.xpair.tail)" in text
    # emitter on ground
    assert "let vce_pair_q3 = v(xdut.xpair.sense)" in text
    # replica junctions of the core, down to a top port
    assert "let rep_rep_r1p2 = v(xdut.xrep.middle)-v(voutp)" in text
    assert "xdut.xpair.tail" in nodes and "0" not in nodes
    assert not any(name.endswith("_m1") for name in names)


def test_collector_and_emitter_not_swapped():
    lets, _, _, _ = probes.probes(CASES / "top.spice")
    line = next(item for item in lets if item.startswith("let vce_rep_r1p1 "))
    print(line)
    assert line.endswith("= v(xdut.mid)-v(xdut.xrep.middle)")


def test_refuses_a_device_with_missing_nodes():
    print("npn13G2v with two nodes")
    with pytest.raises(probes.NetlistError, match="has 2 nodes"):
        probes.probes(CASES / "top_short_device.spice")


def test_refuses_an_undefined_cell():
    print("top instance of a cell that no file defines")
    with pytest.raises(probes.NetlistError, match="nocell"):
        probes.probes(CASES / "top_unknown_cell.spice")


def test_refuses_a_missing_file(tmp_path):
    print("top netlist that does not exist")
    with pytest.raises(OSError):
        probes.probes(tmp_path / "absent.spice")
