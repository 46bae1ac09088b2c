# Sweep records

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "record.py"


def record(tmp_path, status, table=True, log=None):
    spec = tmp_path / "spec"
    spec.mkdir()
    if table:
        (spec / "table.md").write_text("| Row | Limit |\n|---|---|\n| droop | at most 1 |\n")
    text = log or "row droop, met on the schematic: 0.71 mV (at most 1) at tt\nerror: deck stopped\n"
    log = tmp_path / "run.log"
    log.write_text(text)
    out = tmp_path / "results"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "corners", "signoff sim x", str(log), str(status), str(spec), "--out", str(out)],
        capture_output=True,
        text=True,
    )
    return result, out / "corners.md"


def test_record_keeps_table_and_rows(tmp_path):
    print("record: a passing run keeps its table and each row")
    result, path = record(tmp_path, 0)
    assert result.returncode == 0
    text = path.read_text()
    assert "| droop | at most 1 |" in text
    assert "- row droop, met on the schematic: 0.71 mV (at most 1) at tt" in text
    assert "incomplete" not in text


def test_record_keeps_a_failure(tmp_path):
    print("record: a failed run is written down with the end of its output, and fails")
    result, path = record(tmp_path, 3, table=False)
    assert result.returncode == 1
    text = path.read_text()
    assert "status 3" in text
    assert "incomplete" in text
    assert "error: deck stopped" in text


def test_record_passes_a_complete_run_with_missed_rows(tmp_path):
    print("record: missed rows of a complete run are results")
    result, path = record(tmp_path, 1)
    assert result.returncode == 0
    assert "reports the missed rows" in path.read_text()


def test_record_fails_a_row_not_measured(tmp_path):
    result, path = record(tmp_path, 1, log="row droop, not measured: 1 of 3 runs gave no value\n")
    assert result.returncode == 1
    assert "incomplete" in path.read_text()
