# Sweep records

import shutil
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
    assert "th_core is drawn and simulated as extracted by signoff" in text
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


# Feedthrough under mismatch in the mc page

HEADROOM = "check failed: sink headroom 0.2457 V on head_samp, below 0.25 V"
FEEDTHROUGH_COMMAND = "signoff sim signoff/mismatch/feedthrough.toml feedthrough --corner tt,slow --samples 4"

# tt rises to its best sample and slow falls to its worst, with slow's sample 2 voided by its post
FEEDTHROUGH_SAMPLES = {
    "tt": [(62.0, -100.0, 10.0), (64.0, -200.0, 20.0), (66.0, -300.0, 30.0), (68.0, -400.0, 40.0)],
    "slow": [(67.0, -500.0, -250.0), None, (63.0, -700.0, -260.0), (59.5, -900.0, -270.0)],
}
FEEDTHROUGH_LOG = f"""\
feedthrough tt: atten_db=71.5, inphase_ppm=-56.866, quadrature_ppm=-259.92
feedthrough slow: atten_db=64.948, inphase_ppm=-500.1, quadrature_ppm=-264.5
feedthrough tt mismatch: atten_db=62..68(sigma 2.58), inphase_ppm=-400..-100(sigma 129)
feedthrough slow mismatch: 1 of 4 runs failed: the post of bench feedthrough exited with 1: shroudhold.post feedthrough: {HEADROOM}; see x/slow_sample_2/post.log
row feedthrough, met on the schematic: 64.94769 dB (at least 60) at slow
row feedthrough_mc, not measured: 1 of 8 runs gave no value: at slow sample 2, the post of bench feedthrough exited with 1
Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/feedthrough.sim.feedthrough/spec
"""
PEDESTAL_LOG = """\
pedestal tt mismatch: ped_mv=-2.5007..1.9045(sigma 1.15)
row pedestal, missed on the schematic: -3.654197 mV (at least -2, at most 2) at tt, 3sigma of 30 samples
Not a sign-off. Schematic of th_bias, th_clkshift, th_inbuf, th_outbuf; runs in build/signoff/shroudhold.sim.pedestal/spec
"""


def feedthrough_run(tmp_path):
    spec = tmp_path / "feedthrough.sim.feedthrough" / "spec"
    (spec.parent / "netlists").mkdir(parents=True)
    (spec.parent / "netlists" / "th_core.spice").write_text("* extracted th_core\n")
    (spec / "table.md").parent.mkdir(parents=True)
    (spec / "table.md").write_text("| Row | Limit |\n|---|---|\n| feedthrough_mc | at least 60 |\n")
    for corner, samples in FEEDTHROUGH_SAMPLES.items():
        for number, parts in enumerate(samples, start=1):
            folder = spec / "feedthrough" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            attenuation, inphase, quadrature = parts or (63.1, -650.7, -261.0)
            text = f"atten_db = {attenuation}\ninphase_ppm = {inphase}\nquadrature_ppm = {quadrature}\n# sink_headroom_v: head_samp\n"
            if parts is None:
                text += f"shroudhold.post feedthrough: {HEADROOM}\n"
            (folder / "post.log").write_text(text)
    return spec


def mc_record(tmp_path, spec, log=FEEDTHROUGH_LOG, feedthrough=True):
    pedestal = tmp_path / "shroudhold.sim.pedestal" / "spec"
    pedestal.mkdir(parents=True)
    (pedestal / "table.md").write_text("| Row | Limit |\n|---|---|\n| pedestal | at least -2, at most 2 |\n")
    (tmp_path / "mc.log").write_text(PEDESTAL_LOG)
    (tmp_path / "mc_feedthrough.log").write_text(log)
    out = tmp_path / "results"
    command = [sys.executable, str(SCRIPT), "mc", "signoff sim x pedestal", str(tmp_path / "mc.log"), "1", str(pedestal), "--out", str(out)]
    if feedthrough:
        command += ["--feedthrough", FEEDTHROUGH_COMMAND, str(tmp_path / "mc_feedthrough.log"), "1", str(spec),
                    "--corners", "tt,slow", "--samples", "4"]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result, out / "mc.md"


def test_mc_records_the_feedthrough_samples(tmp_path):
    print("record: the feedthrough samples are counted, summarized and kept with their reasons")
    spec = feedthrough_run(tmp_path)
    result, path = mc_record(tmp_path, spec)
    assert result.returncode == 0, result.stderr
    text = path.read_text()

    # tt: deviations of -3, -1, 1 and 3 dB give a sigma of the square root of 20/3
    assert "| tt | 4 | 4 | 65.00 | 2.58 | 62.00 (sample 1) | 0 | 2 | -250.0 | 129.1 | 25.0 | 12.9 |" in text
    # slow: 67, 63 and 59.5 dB, deviations of 3.83, -0.17 and -3.67 dB
    assert "| slow | 4 | 3 | 63.17 | 3.75 | 59.50 (sample 4) | 1 | 2 | -700.0 | 200.0 | -260.0 | 10.0 |" in text
    assert f"- slow sample 2: {HEADROOM} (`{spec}/feedthrough/slow_sample_2/post.log`)" in text
    assert FEEDTHROUGH_COMMAND in text
    assert "The run simulated the extracted core" in text
    assert "- row feedthrough_mc, not measured" in text
    assert "Incomplete" not in text

    # Keep the pedestal section
    assert "- row pedestal, missed on the schematic" in text
    assert "| pedestal | at least -2, at most 2 |" in text
    assert text.index("- row pedestal") < text.index("## Feedthrough under mismatch")


def test_mc_fails_a_sample_without_post_log(tmp_path):
    print("record: a sample whose post.log is missing is listed and leaves the record incomplete")
    spec = feedthrough_run(tmp_path)
    (spec / "feedthrough" / "tt_sample_3" / "post.log").unlink()
    result, path = mc_record(tmp_path, spec)
    assert result.returncode == 1
    text = path.read_text()
    assert "- tt sample 3: not read," in text and "post.log: no such file" in text
    assert "| tt | 4 | 3 |" in text
    assert "The feedthrough run is incomplete" in text


def test_mc_fails_a_garbled_post_log(tmp_path):
    spec = feedthrough_run(tmp_path)
    (spec / "feedthrough" / "slow_sample_4" / "post.log").write_text("atten_db = 59.5.1\n")
    result, path = mc_record(tmp_path, spec)
    assert result.returncode == 1
    text = path.read_text()
    assert "- slow sample 4: not read," in text and "not a number" in text


def test_mc_fails_a_missing_sample_folder(tmp_path):
    spec = feedthrough_run(tmp_path)
    shutil.rmtree(spec / "feedthrough" / "slow_sample_3")
    result, path = mc_record(tmp_path, spec)
    assert result.returncode == 1
    text = path.read_text()
    assert "slow lacks sample 3 of 4" in text
    assert "| slow | 4 | not read |" in text


def test_mc_fails_folders_that_disagree_with_signoff(tmp_path):
    print("record: folders whose least attenuation is not signoff's belong to another run")
    spec = feedthrough_run(tmp_path)
    result, path = mc_record(tmp_path, spec, log=FEEDTHROUGH_LOG.replace("atten_db=62..68", "atten_db=61..68"))
    assert result.returncode == 1
    assert "signoff's least atten_db at tt is 61 dB" in path.read_text()

    result, path = mc_record(tmp_path / "count", feedthrough_run(tmp_path / "count"),
                             log=FEEDTHROUGH_LOG.replace("1 of 4 runs failed", "2 of 4 runs failed"))
    assert result.returncode == 1
    assert "signoff counts 2 of 4 runs failed at slow" in path.read_text()


def test_mc_fails_a_run_that_stopped(tmp_path):
    print("record: without signoff's closing line the folders are not trusted")
    spec = feedthrough_run(tmp_path)
    result, path = mc_record(tmp_path, spec, log="feedthrough tt: atten_db=71.5\nerror: ngspice was stopped\n")
    assert result.returncode == 1
    text = path.read_text()
    assert "| tt | 4 | not read |" in text
    assert "- every sample of tt, slow: not read" in text and "Every sample gave a figure" not in text
    assert "closing line" in text and "error: ngspice was stopped" in text


def test_mc_needs_the_feedthrough_run(tmp_path):
    result, _ = mc_record(tmp_path, tmp_path / "absent", feedthrough=False)
    assert result.returncode == 2
    assert "mc needs --feedthrough" in result.stderr
