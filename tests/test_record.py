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


CROSSINGS = Path(__file__).resolve().parent / "cases" / "crossings"


def crossings(tmp_path, case, status=1, log=None):
    out = tmp_path / "doc"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "crossings", "signoff sim crossings.toml bias acquire -j 3",
         str(log or CROSSINGS / case / "run.log"), str(status), str(CROSSINGS / case / "tables"),
         "--config", str(CROSSINGS / "crossings.toml"), "--out", str(out)],
        capture_output=True,
        text=True,
    )
    return result, out / "crossings.md"


def test_crossings_keeps_every_figure_and_the_misses(tmp_path):
    print("record: a complete crossings run gives each figure at each crossing and lists its misses")
    result, path = crossings(tmp_path, "complete")
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    assert "| cold | ss | wcs | wcs | wcs | 3.5 | -40 | 1.26 |" in text
    assert "| acquire.t_acq_ns | at most 4 | ns | 3.119 | 4.21 (missed) |" in text
    assert "| bias.ir_spread_pct | at most 10 | % | 0.283 | 0.5645 |" in text
    assert "- acquire.t_acq_ns is 4.21 ns at hot, against at most 4 ns." in text
    assert "th_core is the drawn core as extracted by signoff" in text
    assert "signoff sim crossings.toml bias acquire -j 3" in text
    assert "status 1" in text and "reports the missed figures" in text
    assert "meets its limit at every crossing" not in text


def test_crossings_shows_a_failed_run_as_not_run(tmp_path):
    print("record: a crossing whose bench stopped reads not run, keeps the others' figures, and fails")
    result, path = crossings(tmp_path, "broken")
    assert result.returncode == 1
    text = path.read_text()
    assert "| acquire.t_acq_ns | at most 4 | ns | 3.119 | not run |" in text
    assert "- acquire.t_acq_ns at hot: ngspice: doAnalyses: TRAN:  Timestep too small" in text
    assert "| bias.ir_spread_pct | at most 10 | % | 0.283 | 0.5645 |" in text
    assert "The run is incomplete." in text
    assert "meets its limit" not in text


def test_crossings_ignores_tables_of_an_earlier_run(tmp_path):
    print("record: a run that stopped before its tables does not take an older run's figures")
    log = tmp_path / "run.log"
    log.write_text("error: there is no corner slow_hgh\n")
    result, path = crossings(tmp_path, "complete", status=2, log=log)
    assert result.returncode == 1
    text = path.read_text()
    assert "| acquire.t_acq_ns | at most 4 | ns | not run | not run |" in text
    assert "- bias.ir_spread_pct at cold: no run of this bench in the log" in text
    assert "error: there is no corner slow_hgh" in text
