# Progress lines of long runs

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import progress  # noqa: E402

OUTPUT = """feedthrough tt: atten_db=87.6, tone_out_uv=20.7, tone_in_v=0.499, inphase_ppm=-6.4
row feedthrough, met on the schematic: 86.6 dB (at least 60) at fast; 3 values from 86.6 to 91.5
acquire slow: t_acq_ns=3.58
Not a sign-off. Schematic of th_bias; runs in build/signoff/x/spec
"""


def test_finished_runs_are_shown_short():
    print("one line per finished run, rows and notes left out")
    shown = [progress.progress(line) for line in OUTPUT.splitlines()]
    print("  " + repr(shown))
    assert shown[0] == "feedthrough tt: atten_db=87.6, tone_out_uv=20.7, tone_in_v=0.499 and 1 more"
    assert shown[1] is None
    assert shown[2] == "acquire slow: t_acq_ns=3.58"
    assert shown[3] is None


def test_log_keeps_every_line(tmp_path):
    print("the log holds the whole output and the screen the runs")
    log = tmp_path / "run.log"
    result = subprocess.run([sys.executable, str(ROOT / "scripts/progress.py"), str(log)],
                            input=OUTPUT, capture_output=True, text=True, timeout=30)
    print(result.stdout)
    assert result.returncode == 0
    assert log.read_text() == OUTPUT
    assert result.stdout.count("feedthrough tt:") == 1 and result.stdout.count("acquire slow:") == 1
    assert "2 runs finished" in result.stdout


def test_missing_log_argument_fails():
    print("no log given")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/progress.py")], input="", capture_output=True,
                            text=True, timeout=30)
    assert result.returncode != 0


def test_finished_runs_are_found_once(tmp_path):
    print("a run folder's post logs are reported once each, with their first figure")
    (tmp_path / "feedthrough" / "tt").mkdir(parents=True)
    (tmp_path / "feedthrough" / "slow").mkdir(parents=True)
    (tmp_path / "feedthrough" / "tt" / "post.log").write_text("atten_db = 89.8\ninphase_ppm = -13.5\n")
    (tmp_path / "feedthrough" / "slow" / "post.log").write_text("")
    seen = set()
    first = progress.finished_runs(tmp_path, seen)
    print("  " + repr(first))
    assert first == ["feedthrough/tt: atten_db = 89.8"]
    (tmp_path / "feedthrough" / "slow" / "post.log").write_text("shroudhold.post feedthrough: check failed\n")
    second = progress.finished_runs(tmp_path, seen)
    assert second == ["feedthrough/slow: no figure"]
    assert progress.finished_runs(tmp_path, seen) == []


def test_command_log_waits_for_its_figures(tmp_path):
    print("a command bench's log counts only once it holds a figure")
    (tmp_path / "model" / "tt").mkdir(parents=True)
    log = tmp_path / "model" / "tt" / "command.log"
    log.write_text("model: running bias\n")
    seen = set()
    assert progress.finished_runs(tmp_path, seen) == []
    log.write_text("model: running bias\natten_db = 87.2\n")
    assert progress.finished_runs(tmp_path, seen) == ["model/tt: atten_db = 87.2"]
