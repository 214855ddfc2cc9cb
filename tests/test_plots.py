import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molvga import plots, runs  # noqa: E402
from molvga.raw import RawError  # noqa: E402
from rawfile import write_raw  # noqa: E402
from test_runs import keep_run, keep_sim, mismatch_folder, table  # noqa: E402

CASES = ROOT / "tests" / "cases"
TONE = 60e9
PERIOD = 1 / TONE
SOURCE = 35.57e-3
STEP = 0.25e-12
FALL, RISE, END = 2.6e-9, 4.0e-9, 5.4e-9
POST = ("python3 -m molvga.function --off 1e-9 --high 2e-9 --low 3.4e-9 --again 4.8e-9 --periods 30 "
        f"--source {SOURCE} --settle 0.5e-9")
HIGH = (20.0, 30.0)  # gain (dB) and phase (deg) of each range
LOW = (8.0, 36.0)


# MISMATCH RECORD

def test_samples_come_back_from_the_record(tmp_path):
    values = [(13.0, 12.7, 22.0), (15.0, 12.0, 23.5), (17.0, 11.9, 25.0)]
    text, _ = runs.mismatch(mismatch_folder(tmp_path, values, failed=[4]), "signoff/molvga.toml", "sparam", 4)
    (tmp_path / "mismatch.txt").write_text(text)
    commands, samples, failed = plots.mismatch_samples(tmp_path / "mismatch.txt")
    assert commands[0].startswith("signoff sim signoff/molvga.toml sparam --corner tt")
    assert np.array_equal(samples["step_db"], [12.7, 12.0, 11.9])
    assert np.array_equal(samples["gain_high_db"], [13.0, 15.0, 17.0])
    assert np.array_equal(samples["ce_out_ma"], [22.0, 23.5, 25.0])
    assert failed == [4]


@pytest.mark.parametrize("damage", ["missing", "no section", "garbled value", "sample left out", "column renamed"])
def test_damaged_mismatch_record_fails(tmp_path, damage):
    text, _ = runs.mismatch(mismatch_folder(tmp_path, [(15.0, 12.0, 24.0), (16.0, 12.1, 24.0)]), "signoff/molvga.toml",
                            "sparam", 2)
    path = tmp_path / "mismatch.txt"
    if damage == "no section":
        text = text.split(plots.SAMPLE_SECTION)[0]
    elif damage == "garbled value":
        text = text.replace("| 2 | 12.1 |", "| 2 | 12.1.1 |")
    elif damage == "sample left out":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("| 2 | 12.1 |"))
    elif damage == "column renamed":
        text = text.replace("| Sample | step_db |", "| Sample | step |")
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.mismatch_samples(path)


# COMPRESSION

def test_model_levels():
    levels = plots.compression_model(CASES / "model_compression.csv")
    assert len(levels["pin_dbm"]) == 11
    assert levels["pin_dbm"][5] == -15.0 and levels["pout_dbm"][5] == 7.0 and levels["gain_db"][5] == 22.0
    assert np.isclose(levels["gain_db"][0] - levels["gain_db"][5], 0.9646)


@pytest.mark.parametrize("text", [None, "pin,pout,gain\n-30,-7,23\n-20,3,23\n", "pin_dbm,pout_dbm,gain_db\n-30,-7,23\n-20,x,23\n",
                                  "pin_dbm,pout_dbm,gain_db\n-30,-7,23\n-20,-3,23\n", "pin_dbm,pout_dbm,gain_db\n-30,-7,23\n",
                                  "pin_dbm,pout_dbm,gain_db\n-20,3,23\n-30,-7,23\n", "pin_dbm,pout_dbm,gain_db\n-30,-7,23\n-20,nan,nan\n"])
def test_damaged_model_levels_fail(tmp_path, text):
    path = tmp_path / "model_compression.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.compression_model(path)


def test_record_levels_of_each_corner():
    commands, corners, failed = plots.compression_record(CASES / "compression_record.txt")
    assert commands[0].startswith("signoff sim signoff/runs/molvga_runs.toml compression")
    assert list(corners) == ["tt", "ss_hot"] and failed == []
    assert np.array_equal(corners["tt"]["pin_dbm"], [-30, -20, -10])
    assert np.array_equal(corners["ss_hot"]["pout_dbm"], [-13, -3.1, 5.5])
    assert np.array_equal(corners["ss_hot"]["gain_db"], [17, 16.9, 15.5])


def test_failed_levels_are_left_out(tmp_path):
    text = (CASES / "compression_record.txt").read_text()
    text = text.replace("| -20 | 3.0 | 23 |", "| -20 | failed |  |")
    text = text.replace("| -30 | -13 | 17 |", "| -30 | failed |  |").replace("| -20 | -3.1 | 16.9 |", "| -20 | failed |  |")
    path = tmp_path / "compression.txt"
    path.write_text(text)
    _, corners, failed = plots.compression_record(path)
    assert list(corners) == ["tt"] and np.array_equal(corners["tt"]["pin_dbm"], [-30, -10])
    assert failed == [("tt", -20.0), ("ss_hot", -30.0), ("ss_hot", -20.0)]


@pytest.mark.parametrize("damage", ["missing", "garbled row", "no corner", "gain column lost"])
def test_damaged_record_fails(tmp_path, damage):
    text = (CASES / "compression_record.txt").read_text()
    path = tmp_path / "compression.txt"
    if damage == "garbled row":
        text = text.replace("| -20 | 3.0 | 23 |", "| -20 | 3.0 |  |")
    elif damage == "no corner":
        text = text.replace("## tt", "## Levels").replace("## ss_hot", "## More")
    elif damage == "gain column lost":
        text = text.replace("Gain (dB)", "Ratio")
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.compression_record(path)


# SETTLING

def test_post_options_come_from_the_configuration():
    options = plots.post_options("signoff/molvga.toml")
    assert options.source == 35.57e-3 and options.low == 500.5e-9 and options.again == 600e-9 and options.periods == 30


def tone_run(tmp_path, settle=0.05e-9, gap=None, left=0.0):
    """A function run whose output steps from HIGH to LOW at FALL and back at RISE, settling with time constant settle."""
    time = np.arange(0, END + STEP / 2, STEP)
    selected = np.where((time > FALL) & (time < RISE), 0.0, 1.2)
    after_fall = np.clip((time - FALL) / settle, 0, None)
    after_rise = np.clip((time - RISE) / settle, 0, None)
    share = np.where(time < RISE, np.exp(-after_fall) * (time > FALL) + (time <= FALL), 1 - np.exp(-after_rise))
    gain = LOW[0] + (HIGH[0] - LOW[0]) * np.where(time <= FALL, 1, share)
    phase = LOW[1] + (HIGH[1] - LOW[1]) * np.where(time <= FALL, 1, share)
    output = 10 ** (gain / 20) * SOURCE / 2 * np.sin(2 * np.pi * TONE * time + np.radians(phase))
    if gap:
        output[(time > gap[0]) & (time < gap[1])] *= left

    sim = keep_sim(tmp_path / "tt", "function tt: gain_high_db=20\n", 0, table("met"),
                   command="signoff sim signoff/molvga.toml function --corner tt")
    folder = keep_run(sim / "spec" / "function" / "tt", {"pdc_mw": 98.0},
                      {"settle_gain_fall_ns": 0.3, "settle_phase_fall_ns": 0.25, "settle_gain_rise_ns": 0.35,
                       "settle_phase_rise_ns": 0.2})
    write_raw(folder / "function.raw", {"time": time, "v(rfout)": output, "v(range)": selected}, plotname="Transient Analysis")
    config = tmp_path / "function.toml"
    config.write_text(f'[[bench]]\nname = "function"\ndeck = "benches/function.sp"\npost = "{POST}"\n')
    return sim, config


def test_tone_gives_gain_and_phase_against_the_source():
    time = np.arange(0, 1e-9, STEP)
    output = 2.5 * SOURCE * np.sin(2 * np.pi * TONE * time - np.radians(40))
    gain, phase = plots.tone(time, output, np.array([0.5e-9, 0.9e-9]), SOURCE)
    assert np.allclose(gain, 20 * np.log10(5.0), atol=0.01)
    assert np.allclose(phase, -40.0, atol=0.05)

    # over 30 periods, 15 at the amplitude above and 15 at twice it
    output *= np.where(time > 0.5e-9, 2.0, 1.0)
    gain, _ = plots.tone(time, output, np.array([0.75e-9]), SOURCE, periods=30)
    assert np.isclose(gain[0], 20 * np.log10(7.5), atol=0.01)


def test_settling_waves_around_each_edge(tmp_path):
    sim, config = tone_run(tmp_path)
    command, edges = plots.settling_waves(sim, config, before=0.2e-9, after=0.6e-9)
    assert "function --corner tt" in command
    fall, rise = edges
    assert fall["name"] == "fall" and np.isclose(fall["edge"], FALL, atol=STEP)
    assert np.isclose(rise["edge"], RISE, atol=STEP)
    assert np.isclose(fall["settled_gain"], LOW[0], atol=0.01) and np.isclose(fall["settled_phase"], LOW[1], atol=0.1)
    assert np.isclose(rise["settled_gain"], HIGH[0], atol=0.01) and np.isclose(rise["settled_phase"], HIGH[1], atol=0.1)
    before = fall["time"] < -PERIOD
    assert np.allclose(fall["gain"][before], HIGH[0], atol=0.01) and np.allclose(fall["phase"][before], HIGH[1], atol=0.1)
    assert np.allclose(fall["gain"][-10:], LOW[0], atol=0.02) and np.allclose(fall["phase"][-10:], LOW[1], atol=0.1)
    assert np.isclose(fall["time"][0], -0.2e-9 + PERIOD) and np.isclose(fall["time"][-1], 0.6e-9, atol=PERIOD / 10)
    assert fall["settle_ns"] == {"gain": 0.3, "phase": 0.25}


@pytest.mark.parametrize("damage", ["missing raw", "nan", "one edge", "no tone", "weak tone", "failed run", "no settle figure"])
def test_damaged_function_run_fails(tmp_path, damage):
    gap = (FALL + 0.3e-9, FALL + 0.4e-9) if damage.endswith("tone") else None
    sim, config = tone_run(tmp_path, gap=gap, left=1e-3 if damage == "weak tone" else 0.0)
    folder = sim / "spec" / "function" / "tt"
    if damage == "missing raw":
        (folder / "function.raw").unlink()
    elif damage == "nan":
        time = np.arange(0, END, STEP)
        write_raw(folder / "function.raw", {"time": time, "v(rfout)": np.full_like(time, np.nan), "v(range)": time * 0},
                  plotname="Transient Analysis")
    elif damage == "one edge":
        time = np.arange(0, END, STEP)
        write_raw(folder / "function.raw", {"time": time, "v(rfout)": np.sin(2 * np.pi * TONE * time),
                                            "v(range)": np.where(time > FALL, 0.0, 1.2)}, plotname="Transient Analysis")
    elif damage == "failed run":
        (folder / "post.log").write_text("error: settling span after the edge runs past the end of the run\n")
    elif damage == "no settle figure":
        (folder / "post.log").write_text("settle_gain_fall_ns = 0.3\n")
    with pytest.raises((plots.PlotError, plots.RunFailed, RawError)):
        plots.settling_waves(sim, config, before=0.2e-9, after=0.6e-9)


def test_revision_is_cut_in_the_footer():
    command = "signoff sim x    (exit status 0, circuit revision " + "0123abcd" * 5 + ", with uncommitted changes in ip/a.sp, ip/b.sp)"
    assert plots.short(command) == "signoff sim x    (exit status 0, circuit revision 0123abc, with uncommitted changes in 2 circuit files)"


# COMMAND LINE

def test_figure_names_its_command_and_source(tmp_path):
    text, _ = runs.mismatch(mismatch_folder(tmp_path, [(15.0, 12.0, 24.0), (16.0, 12.1, 24.0)]), "signoff/molvga.toml",
                            "sparam", 2)
    (tmp_path / "mismatch.txt").write_text(text)
    arguments = ["mismatch", str(tmp_path / "mismatch.txt"), "--out", str(tmp_path / "mismatch.png")]
    assert plots.main(arguments) == 0
    info = Image.open(tmp_path / "mismatch.png").info
    assert info["Software"] == "python3 -m molvga.plots " + " ".join(arguments)
    assert "extracted" in info["Description"] and "signoff sim signoff/molvga.toml sparam" in info["Description"]


def test_missing_inputs_fail_or_are_noted(tmp_path, capsys):
    assert plots.main(["mismatch", str(tmp_path / "none.txt"), "--out", str(tmp_path / "mismatch.png")]) == 2
    assert plots.main(["compression", "--record", str(tmp_path / "none.txt"), "--out", str(tmp_path / "c.png")]) == 0
    assert "is not drawn" in capsys.readouterr().out and not (tmp_path / "c.png").exists()
    assert plots.main(["compression", "--model", str(tmp_path / "model"), "--out", str(tmp_path / "c.png")]) == 2
