import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molvga import runs  # noqa: E402

TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
MISSED_ROW = "row s11, missed on the schematic: -9.06547 dB (at most -10) at tt"


# HELPERS

def table(*statuses):
    return TABLE_HEAD + "".join(f"| row {index} | at most 1 | 2 | dB | tt | 2 | 2 | {status} |\n"
                                for index, status in enumerate(statuses))


def keep_sim(folder, output, status, table_text, command="signoff sim signoff/molvga.toml sparam --corner tt"):
    """A signoff sim as the Makefile keeps it: FOLDER.command, .log and .status beside FOLDER/spec/table.md."""
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    folder.with_name(f"{folder.name}.revision").write_text("0123abcd" * 5 + ", with uncommitted changes in ip/molvga_out.sp\n")
    folder.with_name(f"{folder.name}.command").write_text(command + "\n")
    folder.with_name(f"{folder.name}.log").write_text(output)
    folder.with_name(f"{folder.name}.status").write_text(f"{status}\n")
    if table_text is not None:
        (folder / "spec" / "table.md").write_text(table_text)
    return folder


def keep_run(folder, figures, post_figures=None, log_extra=""):
    """One run folder with the figures echoed by the deck and, if given, printed by the post script."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("Circuit: * run\n" + log_extra + "".join(f"{name} = {value}\n" for name, value in figures.items()))
    if post_figures is not None:
        (folder / "post.log.cmd").write_text("python3 -m molvga.rf\n")
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in post_figures.items()))
    return folder


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "molvga.runs", *arguments], cwd=ROOT, capture_output=True, text=True)


# SIGNOFF SIM OUTPUT

def test_missed_row_is_a_result():
    judged = runs.judge_sim(1, table("met on the schematic", "missed on the schematic"))
    assert judged.failures == []
    assert judged.missed == ["row 1"]


def test_stretch_miss_is_neither_a_miss_nor_a_failure():
    judged = runs.judge_sim(0, table("missed on the schematic (stretch)"))
    assert judged.failures == [] and judged.missed == []


def test_row_with_no_value_is_a_failed_run():
    unmeasured = TABLE_HEAD + "| row 0 | at least 14 |  | dB |  |  |  | not measured |\n"
    judged = runs.judge_sim(1, unmeasured + table("met").split("\n", 2)[2])
    assert judged.failures == ["row row 0: not measured"] and judged.missed == []


@pytest.mark.parametrize("status, text, reason", [
    (2, table("met"), "exited 2"),
    (0, None, "no table.md"),
    (1, TABLE_HEAD + "| row 0 | at most 1 | 2 |\n", "unread row"),
])
def test_failed_sims(status, text, reason):
    judged = runs.judge_sim(status, text)
    assert any(reason in failure for failure in judged.failures), judged.failures


def test_exit_status_and_table_are_taken_as_they_are():
    assert runs.judge_sim(1, table("met")).failures == []
    assert runs.judge_sim(0, table("missed")).missed == ["row 0"]


def test_results_prints_every_table_and_fails_only_for_a_failed_run(tmp_path):
    missed = keep_sim(tmp_path / "sparam", f"sparam tt: gain_high_db=25\n{MISSED_ROW}\n", 1, table("missed"))
    passed = keep_sim(tmp_path / "noise", "noise tt: nf_db=3.9\n", 0, table("met"))
    done = run_module("results", str(missed), str(passed))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count("| Row |") == 2 and "## sparam" in done.stdout and "## noise" in done.stdout

    failed = keep_sim(tmp_path / "function", "function tt: ngspice: Error: timestep too small\n", 1,
                      TABLE_HEAD + "| row 0 | at least 14 |  | dB |  |  |  | not measured |\n")
    done = run_module("results", str(failed), str(missed), str(passed))
    assert done.returncode == 1
    assert done.stdout.count("| Row |") == 3 and "function: row row 0: not measured" in done.stdout


@pytest.mark.parametrize("damage", ["no status", "garbled status", "no log", "no revision", "empty revision"])
def test_results_refuse_a_missing_or_garbled_record(tmp_path, damage):
    folder = keep_sim(tmp_path / "sparam", "sparam tt: gain_high_db=25\n", 0, table("met"))
    if damage == "no status":
        folder.with_name("sparam.status").unlink()
    elif damage == "garbled status":
        folder.with_name("sparam.status").write_text("done\n")
    elif damage == "no revision":
        folder.with_name("sparam.revision").unlink()
    elif damage == "empty revision":
        folder.with_name("sparam.revision").write_text("")
    else:
        folder.with_name("sparam.log").unlink()
    done = run_module("results", str(folder))
    assert done.returncode == 1 and "Failed runs" in done.stdout


# RUN FOLDERS

def test_run_figures_from_deck_and_post(tmp_path):
    meas = "vhi_loaded          =  2.070000e+00 from=  5.000000e-06 to=  6.000000e-06\nCircuit: * run at tt, 2.5 v\n"
    run = runs.read_run(keep_run(tmp_path / "tt", {"ce_out_ma": 23.8}, {"gain_high_db": -3.5e-1}, log_extra=meas))
    assert run.failure == ""
    assert run.figures == {"vhi_loaded": 2.07, "ce_out_ma": 23.8, "gain_high_db": -0.35}


@pytest.mark.parametrize("fault, reason", [
    ("error line", "Transient op failed"),
    ("no post", "post script did not run"),
    ("post refused", "error: sp_high_p2.raw and sp_low_p1.raw"),
    ("no log", "no run.log"),
    ("nothing printed", "no figure printed"),
    ("nan", "not finite"),
])
def test_failed_run_folders(tmp_path, fault, reason):
    folder = keep_run(tmp_path / "tt", {"ce_out_ma": 23.8}, {"gain_high_db": 25.0})
    if fault == "error line":
        keep_run(folder, {"ce_out_ma": 23.8}, log_extra="Error: Transient op failed, timestep too small\n")
    elif fault == "no post":
        (folder / "post.log").unlink()
    elif fault == "post refused":
        (folder / "post.log").write_text("error: sp_high_p2.raw and sp_low_p1.raw hold the same sweep\n")
    elif fault == "no log":
        (folder / "run.log").unlink()
    elif fault == "nothing printed":
        (folder / "run.log").write_text("Circuit: * run\n")
        (folder / "post.log.cmd").unlink()
    else:
        (folder / "run.log").write_text("ce_out_ma = nan\n")
    assert reason in runs.read_run(folder).failure


def test_command_bench_prints_into_its_command_log(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "command.log.cmd").write_text("python3 -m molvga.model\n")
    (folder / "command.log").write_text("op1db_dbm = 6.2\nmodel_gain_high_db = 23.1\n")
    run = runs.read_run(folder)
    assert run.failure == "" and run.figures == {"op1db_dbm": 6.2, "model_gain_high_db": 23.1}
    (folder / "command.log").write_text("op1db_dbm = 6.2\nerror: stages_tran.raw: the tone is 0.01584 V, not 0.01589 V\n")
    assert "the tone is 0.01584 V" in runs.read_run(folder).failure
    (folder / "command.log").unlink()
    assert runs.read_run(folder).failure == "no command.log"


# MISMATCH RECORD

def sparam_figures(gain, step, ce_out, s11=-12.0):
    deck = {"ce_out_ma": ce_out, "ce_in_ma": 9.0, "supply_ma": 38.6, "dump_ripple": 0.03}
    post = {"gain_high_db": gain, "band_low_ghz": 47.0, "band_high_ghz": 80.0, "step_db": step, "phase_change_deg": 5.0,
            "k_min_high": 30.0, "delta_max_high": 0.9, "k_min_low": 120.0, "delta_max_low": 0.9, "s11_max_db": s11}
    return deck, post


def mismatch_folder(tmp_path, samples, failed=(), status=1):
    folder = keep_sim(tmp_path / "mismatch", "sparam tt: gain_high_db=25\nsparam tt mismatch: 1 of 4 runs failed\n",
                      status, table("met"))
    keep_run(folder / "spec" / "sparam" / "tt", *sparam_figures(25.0, 12.0, 24.0))
    for sample, values in enumerate(samples, start=1):
        keep_run(folder / "spec" / "sparam" / f"tt_sample_{sample}", *sparam_figures(*values))
    for sample in failed:
        keep_run(folder / "spec" / "sparam" / f"tt_sample_{sample}", {}, log_extra="Error: Transient op failed\n")
    return folder


def statistic(text, label):
    line = next(line for line in text.splitlines() if line.startswith(f"| {label} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][2:]


@pytest.mark.parametrize("low_first", [True, False])
def test_mismatch_statistics_and_misses(tmp_path, low_first):
    # Gains 13, 15, 17 and 19 dB: mean 16, sample sigma sqrt(20/3) = 2.582; the 13 dB sample misses gain
    values = [(13.0, 12.7, 22.0), (15.0, 12.0, 23.0), (17.0, 11.9, 25.0), (19.0, 12.1, -26.0)]
    values = values if low_first else values[::-1]
    text, complete = runs.mismatch(mismatch_folder(tmp_path, values), "signoff/molvga.toml", "sparam", 4)
    assert complete

    assert statistic(text, "Gain at 60 GHz, high range") == ["25", "16", "2.58", "13", "19"]
    assert statistic(text, "Output CE collector current") == ["24", "11", "24.7", "-26", "25"]
    gain_sample = 1 if low_first else 4
    step_sample = 1 if low_first else 4
    misses = text.split("## Samples outside a limit\n")[1].split("##")[0]
    assert f"| {gain_sample} | gain | 13 | at least 14 dB |" in misses
    assert f"| {step_sample} | step | 12.7 | at least 11.4 and at most 12.6 dB |" in misses
    assert misses.count("| step |") == 1
    assert "| gain | at least 14 dB | 1 | 13 | 19 |" in text
    assert "| step | at least 11.4 and at most 12.6 dB | 1 | 11.9 | 12.7 |" in text
    assert "| s11 (stretch) | at most -10 dB | 0 | -12 | -12 |" in text
    assert "Samples outside a stretch limit\n\nNone." in text
    assert "## Failed runs\n\nNone." in text


def test_mismatch_lists_failed_and_missing_samples(tmp_path):
    folder = mismatch_folder(tmp_path, [(15.0, 12.0, 24.0), (16.0, 12.1, 24.0, -8.0)], failed=[3])
    text, complete = runs.mismatch(folder, "signoff/molvga.toml", "sparam", 4)
    assert not complete
    assert "2 of 4 samples ran; 2 failed." in text
    assert "| 3 | Error: Transient op failed |" in text
    assert "| 4 | no run folder |" in text
    assert "| 2 | s11 | -8 | at most -10 dB |" in text.split("outside a stretch limit")[1]


def test_mismatch_sample_with_a_garbled_figure_fails(tmp_path):
    folder = mismatch_folder(tmp_path, [(15.0, 12.0, 24.0), (16.0, 12.1, 24.0)])
    post = folder / "spec" / "sparam" / "tt_sample_2" / "post.log"
    post.write_text(post.read_text().replace("step_db = 12.1", "step_db = 12.1.0"))
    text, complete = runs.mismatch(folder, "signoff/molvga.toml", "sparam", 2)
    assert not complete and "| 2 | no step_db |" in text


def test_mismatch_lists_every_sample(tmp_path):
    values = [(13.0, 12.7, 22.0), (15.0, 12.0, 23.5)]
    folder = mismatch_folder(tmp_path, values, failed=[3])
    text, _ = runs.mismatch(folder, "signoff/molvga.toml", "sparam", 4)
    table = text.split("## Every sample\n")[1]
    rows = [line for line in table.splitlines() if re.match(r"^\| \d", line)]
    assert "| Sample | step_db | phase_change_deg | gain_high_db | ce_out_ma | ce_in_ma |" in table
    assert rows == ["| 1 | 12.7 | 5 | 13 | 22 | 9 |", "| 2 | 12 | 5 | 15 | 23.5 | 9 |",
                    "| 3 | n/a | n/a | n/a | n/a | n/a |", "| 4 | n/a | n/a | n/a | n/a | n/a |"]


def test_mismatch_refuses_a_missing_record(tmp_path):
    folder = mismatch_folder(tmp_path, [(15.0, 12.0, 24.0)])
    folder.with_name("mismatch.log").unlink()
    done = run_module("mismatch", str(folder), "--config", "signoff/molvga.toml", "--samples", "1")
    assert done.returncode == 2 and done.stdout == "" and "mismatch.log is missing" in done.stderr


def test_rows_come_from_the_configuration():
    rows = {row.name: row for row in runs.load_rows("signoff/molvga.toml", "sparam")}
    assert (rows["gain"].minimum, rows["gain"].maximum) == (14, None)
    assert (rows["step"].minimum, rows["step"].maximum) == (11.4, 12.6)
    assert rows["s11"].stretch and not rows["k_low"].stretch
    assert "step_mismatch" not in rows
    with pytest.raises(runs.RunsError):
        runs.load_rows("signoff/molvga.toml", "nokit")


# SWEEPS

def test_sweep_orders_runs_by_the_swept_value(tmp_path):
    folder = keep_sim(tmp_path / "selfheating", "selfheating tt temp=-20.0: ce_out_ma=23.5\n", 0, table(),
                      command="signoff sim signoff/runs/molvga_runs.toml selfheating --corner tt --at temp=-20,85")
    for temperature, current in ((85, 23.9), (-20, 23.5), (10, 23.7)):
        keep_run(folder / "spec" / "selfheating" / f"tt_temp_{temperature}.0", {"ce_out_ma": current})
    text, complete = runs.sweep(folder, "selfheating", "selfheating", "Self-heating", note="Currents in mA.")
    assert complete and "\nCurrents in mA.\n" in text
    assert re.findall(r"\| tt_temp_(-?\d+)\.0 \| (\S+) \|", text) == [("-20", "23.5"), ("10", "23.7"), ("85", "23.9")]
    assert "--at temp=-20,85    (exit status 0, circuit revision 0123abcd0123abcd" in text
    assert np.isclose(runs.run_order("tt_temp_-5.0")[0], -5.0)


# CROSSINGS

def crossing_point(tmp_path, corner, gain, bias_output):
    output = f"sparam {corner}: gain_high_db={gain}\n{bias_output}"
    folder = keep_sim(tmp_path / corner, output, 1 if "Error" in bias_output else 0, table("met"))
    keep_run(folder / "spec" / "sparam" / corner, {"ce_out_ma": 24.0}, {"gain_high_db": gain})
    if "Error" in bias_output:
        keep_run(folder / "spec" / "bias" / corner, {}, log_extra="Error: Too few parameters\n")
    else:
        keep_run(folder / "spec" / "bias" / corner, {"ib_out_ma": 1.0})
    return folder


def test_crossings_record(tmp_path):
    folders = [crossing_point(tmp_path, "ff_hot_2v375", 25.9, "bias ff_hot_2v375: ngspice: Error: Too few parameters\n"),
               crossing_point(tmp_path, "ss_hot_passives_bcs", 18.4, "bias ss_hot_passives_bcs: ib_out_ma=1\n")]
    text, complete = runs.crossings(folders, ["bias", "sparam"], "signoff/runs/molvga_runs.toml")
    assert not complete
    assert "| ff_hot_2v375 | ff | bcs | bcs | bcs | 2.375 | 1.14 | 85 |" in text
    assert "| ss_hot_passives_bcs | ss | wcs | bcs | bcs | 2.375 | 1.08 | 85 |" in text
    assert "| gain_high_db | 25.9 | 18.4 |" in text
    assert "| ib_out_ma | n/a | 1 |" in text
    failures = text.split("## Failed runs")[1]
    assert failures.count("| ff_hot_2v375 |") == 1 and "ss_hot_passives_bcs" not in failures

    with pytest.raises(runs.RunsError, match="no corner"):
        runs.crossings([crossing_point(tmp_path, "nokit", 20.0, "")], ["sparam"], "signoff/runs/molvga_runs.toml")
