import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molvga import compression  # noqa: E402
from molvga.function import TONE  # noqa: E402
from molvga.raw import RawError  # noqa: E402
from rawfile import write_raw  # noqa: E402

STEP = 0.5e-12
END = 3e-9
EARLY = 1e-9
LATE = 2e-9
PERIODS = 30
ARGUMENTS = ["--early", str(EARLY), "--late", str(LATE), "--periods", str(PERIODS)]
REVISION = "0123abcd" * 5
CONFIG = "signoff/runs/molvga_runs.toml"


# SYNTHETIC RUN

def source_amplitude(pin_dbm):
    return np.sqrt(8 * 50 * 10 ** ((pin_dbm - 30) / 10))


def run(folder, pin_dbm=-20.0, gain_db=23.0, early_db=0.0, supply_ma=40.0, output=None):
    """A compression raw file: a source tone at pin_dbm, and an output gain_db above it in the late window
    and early_db above that in the early one, with a phase shift, a third harmonic and a DC level laid on."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, END, STEP)
    phase = 2 * np.pi * TONE * time
    source = source_amplitude(pin_dbm) * np.sin(phase)
    level = np.where(time < LATE - 0.2e-9, 10 ** ((gain_db + early_db) / 20), 10 ** (gain_db / 20))
    out = 0.5 * source_amplitude(pin_dbm) * level * np.sin(phase - 2.1) + 0.05 * np.sin(3 * phase) + 0.3
    if output is not None:
        out = output(time)
    write_raw(folder / compression.RAW, {"time": time, "v(tone_source)": source, "v(rfout)": out,
                                         "i(vsupply)": np.full_like(time, -1e-3 * supply_ma)},
              plotname="Transient Analysis")
    return folder


def script(folder, pin_dbm=-20.0):
    return subprocess.run([sys.executable, "-m", "molvga.compression", "level", "--dir", str(folder), "--pin", str(pin_dbm),
                           *ARGUMENTS], cwd=ROOT, capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


# ONE LEVEL

def test_known_tone(tmp_path):
    found = compression.level(run(tmp_path, -20.0, 23.0, early_db=0.04, supply_ma=39.0) / compression.RAW, -20.0,
                              EARLY, LATE, PERIODS)
    assert found["pin_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert found["gain_db"] == pytest.approx(23.0, abs=0.01)
    assert found["pout_dbm"] == pytest.approx(3.0, abs=0.02)
    assert found["settle_db"] == pytest.approx(-0.04, abs=0.002)
    assert found["supply_ma"] == pytest.approx(39.0)


def test_script_prints_the_figures(tmp_path):
    done = script(run(tmp_path, -30.0, 17.0), -30.0)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert list(figures) == list(compression.FIGURES)
    assert figures["pout_dbm"] == pytest.approx(-13.0, abs=0.02)


def test_missing_file_fails(tmp_path):
    done = script(tmp_path)
    assert done.returncode != 0 and "error:" in done.stderr
    assert printed(done.stdout) == {}


def test_garbled_file_fails(tmp_path):
    path = run(tmp_path) / compression.RAW
    path.write_bytes(path.read_bytes()[:-1000])
    done = script(tmp_path)
    assert done.returncode != 0 and "error:" in done.stderr
    assert printed(done.stdout) == {}


@pytest.mark.parametrize("output", [lambda time: np.zeros_like(time),
                                    lambda time: 0.1 * np.sin(2 * np.pi * 37e9 * time)])
def test_missing_tone_fails(tmp_path, output):
    done = script(run(tmp_path, output=output))
    assert done.returncode != 0 and "no 60 GHz tone on rfout" in done.stderr


def test_source_at_another_level_fails(tmp_path):
    done = script(run(tmp_path, -26.0), -20.0)
    assert done.returncode != 0 and re.search(r"the source tone is -26\.0\d+ dBm, not -20 dBm", done.stderr)


def test_window_outside_the_run_fails(tmp_path):
    with pytest.raises(RawError, match="outside the run"):
        compression.level(run(tmp_path) / compression.RAW, -20.0, EARLY, END - 0.1e-9, PERIODS)


# COMPRESSION POINT

def cubic_gain(levels, small_signal_db, input_dbm):
    """Gain of y = a1·x - a3·x³ driven by a tone, whose fundamental falls as 1 - c·P with the available
    power P, with c set so that the gain is 1 dB down at input_dbm."""
    c = (1 - 10 ** (-1 / 20)) / 10 ** (input_dbm / 10)
    return small_signal_db + 20 * np.log10(1 - c * 10 ** (np.asarray(levels) / 10))


def test_compression_point_of_a_cubic():
    levels = np.concatenate([np.arange(-50, -34, 5.0), np.arange(-24, -8.9, 0.5)])
    point = compression.compression_point(levels, cubic_gain(levels, 23.0, -14.3))
    assert point["small_signal_db"] == pytest.approx(23.0, abs=0.01)
    assert point["input_dbm"] == pytest.approx(-14.3, abs=0.03)
    assert point["output_dbm"] == pytest.approx(-14.3 + 22.0, abs=0.03)
    assert point["between"] == (-14.5, -14.0)


def test_sweep_short_of_one_db_gives_no_point():
    levels = np.arange(-40, -20, 1.0)
    point = compression.compression_point(levels, cubic_gain(levels, 23.0, -10.0))
    assert np.isnan(point["input_dbm"]) and np.isnan(point["output_dbm"]) and point["between"] is None
    assert "never falls" in point["reason"] and "highest level that ran, -21 dBm" in point["reason"]


def test_compressed_lowest_levels_give_no_point():
    levels = np.arange(-20, -15, 1.0)
    point = compression.compression_point(levels, cubic_gain(levels, 23.0, -18.0))
    assert np.isnan(point["output_dbm"]) and "not established" in point["reason"]


# RECORD

def keep_corner(tmp_path, corner, levels, gains, lost=(), broken=()):
    """A corner's signoff sim as the Makefile keeps it, with a run folder for each level not lost."""
    folder = tmp_path / corner
    bench = folder / "spec" / compression.BENCH
    bench.mkdir(parents=True)
    lines = []
    for value, gain in zip(levels, gains):
        if value in lost:
            lines.append(f"compression {corner} pin_dbm={value:.1f}: ngspice: Error: timestep too small")
            continue
        run_folder = bench / f"{corner}_pin_dbm_{value:.1f}"
        run_folder.mkdir()
        (run_folder / "run.log").write_text("Circuit: * run\n")
        (run_folder / "cells.spice").write_text(f"* The cells of bench compression\n{compression.EXTRACTED}\n")
        (run_folder / "post.log.cmd").write_text("python3 -m molvga.compression level\n")
        if value in broken:
            (run_folder / "post.log").write_text(f"error: {compression.RAW}: file ends inside the header\n")
            continue
        figures = {"pin_dbm": value, "pout_dbm": value + gain, "gain_db": gain, "settle_db": 0.01, "supply_ma": 39.0}
        (run_folder / "post.log").write_text("".join(f"{name} = {number:.6g}\n" for name, number in figures.items()))
        lines.append(f"compression {corner} pin_dbm={value:.1f}: " + ", ".join(f"{name}={number:.5g}" for name, number in figures.items()))
    status = 1 if lost or broken else 0
    folder.with_name(f"{corner}.revision").write_text(REVISION + "\n")
    folder.with_name(f"{corner}.command").write_text(f"signoff sim signoff/runs/molvga_runs.toml compression --corner {corner}\n")
    folder.with_name(f"{corner}.log").write_text("\n".join(lines) + "\n")
    folder.with_name(f"{corner}.status").write_text(f"{status}\n")
    (folder / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n")
    return folder


def keep_model(tmp_path, points, lost=()):
    """The model bench's signoff sim over the corners, each printing its output 1 dB point."""
    folder = tmp_path / "model"
    lines = []
    for corner, value in points.items():
        if corner in lost:
            lines.append(f"model {corner}: ngspice: Error: timestep too small")
            continue
        run_folder = folder / "spec" / compression.MODEL_BENCH / corner
        run_folder.mkdir(parents=True)
        (run_folder / "command.log.cmd").write_text("python3 -m molvga.model\n")
        (run_folder / "command.log").write_text(f"gain_high_db = 23\nop1db_dbm = {value:.6g}\n")
        lines.append(f"model {corner}: gain_high_db=23, op1db_dbm={value:.5g}")
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    folder.with_name("model.revision").write_text(REVISION + "\n")
    folder.with_name("model.command").write_text("signoff sim signoff/molvga.toml model --corner tt\n")
    folder.with_name("model.log").write_text("\n".join(lines) + "\n")
    folder.with_name("model.status").write_text(f"{1 if lost else 0}\n")
    (folder / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n")
    return folder


def test_record_of_a_clean_sweep(tmp_path):
    levels = [-50.0, -45.0, -40.0, -20.0, -16.0, -15.0, -14.0, -13.0, -12.0, -10.0]
    folder = keep_corner(tmp_path, "tt", levels, cubic_gain(levels, 23.0, -14.3))
    text, complete = compression.record([folder], levels, CONFIG, keep_model(tmp_path, {folder.name: 8.0}))
    assert complete
    assert "Generated by `make compression`" in text and f"(exit status 0, circuit revision {REVISION})" in text
    assert text.count("\n| -") == len(levels)
    point = re.search(r"output 1 dB compression point is (\S+) dBm", text)
    assert float(point[1]) == pytest.approx(7.7, abs=0.05)
    assert re.search(r"\| tt \| 23\.00 \| -14\.\d\d \| 7\.\d\d \| 8\.00 \| 0\.\d\d \|", text)
    assert "over 60 periods from 8 ns" in text and "over 60 periods from 4 ns" in text
    assert text.rstrip().endswith("None.")


def test_record_lists_lost_and_failed_levels(tmp_path):
    levels = [-40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0]
    folder = keep_corner(tmp_path, "ss_cold", levels, cubic_gain(levels, 17.0, -12.0), lost=(-25.0,), broken=(-15.0,))
    text, complete = compression.record([folder], levels, CONFIG, keep_model(tmp_path, {folder.name: 8.0}))
    assert not complete
    assert "| -25 | failed |" in text and "| -15 | failed |" in text
    failures = text.split("## Failed runs")[1]
    assert "| ss_cold | -25 dBm | no run folder |" in failures
    assert "| ss_cold | -15 dBm | error: compression.raw: file ends inside the header |" in failures
    assert failures.count("| ss_cold |") == 2
    assert "interpolated between -20 and -10 dBm" in text


def test_record_without_one_db_says_so(tmp_path):
    levels = [-40.0, -35.0, -30.0, -25.0, -22.0]
    folder = keep_corner(tmp_path, "tt", levels, cubic_gain(levels, 23.0, -10.0))
    text, complete = compression.record([folder], levels, CONFIG, keep_model(tmp_path, {folder.name: 8.0}))
    assert complete
    assert "No 1 dB compression point is given" in text and "highest level that ran, -22 dBm" in text
    assert "output 1 dB compression point is" not in text
    assert "| tt | 23.00 | n/a | n/a | 8.00 | n/a |" in text


def test_record_refuses_a_source_at_the_wrong_level(tmp_path):
    levels = [-40.0, -35.0, -30.0]
    folder = keep_corner(tmp_path, "tt", levels, [23.0] * 3)
    post = folder / "spec" / compression.BENCH / "tt_pin_dbm_-35.0" / "post.log"
    post.write_text(post.read_text().replace("pin_dbm = -35", "pin_dbm = -29"))
    text, complete = compression.record([folder], levels, CONFIG, keep_model(tmp_path, {folder.name: 8.0}))
    assert not complete and "the run gives its level as -29 dBm, not -35 dBm" in text


def test_record_refuses_a_schematic_output_stage(tmp_path):
    levels = [-40.0, -35.0, -30.0]
    folder = keep_corner(tmp_path, "tt", levels, [23.0] * 3)
    (folder / "spec" / compression.BENCH / "tt_pin_dbm_-40.0" / "cells.spice").write_text("* molvga_out\n")
    text, complete = compression.record([folder], levels, CONFIG, keep_model(tmp_path, {folder.name: 8.0}))
    assert not complete and "| tt | -40 dBm | molvga_out is not extracted in cells.spice |" in text


def test_record_command_exits_nonzero_on_a_failed_run(tmp_path):
    levels = [-40.0, -35.0, -30.0, -25.0]
    folder = keep_corner(tmp_path, "tt", levels, [23.0] * 4, lost=(-30.0,))
    model = keep_model(tmp_path, {"tt": 8.0})
    done = subprocess.run([sys.executable, "-m", "molvga.compression", "record", str(folder),
                           "--levels=" + ",".join(f"{value:g}" for value in levels), "--config", CONFIG,
                           "--model", str(model)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "| tt | -30 dBm | no run folder |" in done.stdout


def test_record_refuses_a_missing_sim(tmp_path):
    done = subprocess.run([sys.executable, "-m", "molvga.compression", "record", str(tmp_path / "tt"), "--levels", "-30",
                           "--config", CONFIG, "--model", str(tmp_path / "model")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "error:" in done.stderr


# BRACKET

def test_bracket_point_inside():
    found = compression.bracket_point([-16, -15, -14], [24.4, 24.2, 23.8], 25.0, 9.0)
    assert found["inside"]
    assert found["input_dbm"] == pytest.approx(-14.5)
    assert found["output_dbm"] == pytest.approx(9.5)
    assert found["error_db"] == pytest.approx(0.5)
    assert compression.bracket_point([-16, -15, -14], [24.4, 24.2, 23.8], 25.0, 10.0)["error_db"] == pytest.approx(0.5)


@pytest.mark.parametrize("gains, beyond", [([24.8, 24.6, 24.4], 2.0),     # 0.6 dB at the top, 0.2 dB more a dB
                                           ([23.8, 23.5, 23.1], 2 / 3)])  # 1.2 dB at the bottom, 0.3 dB less a dB
def test_bracket_point_outside_is_a_miss(gains, beyond):
    found = compression.bracket_point([-16, -15, -14], gains, 25.0, 9.0)
    assert not found["inside"] and not np.isfinite(found["output_dbm"])
    assert found["error_db"] == pytest.approx(1.0 + beyond)
    assert found["error_db"] > 0.5


def test_bracket_point_that_never_compresses_is_still_a_miss():
    found = compression.bracket_point([-16, -15, -14], [25.1, 25.2, 25.3], 25.0, 9.0)
    assert found["error_db"] == pytest.approx(1.0)


@pytest.mark.parametrize("levels, gains, small", [([-16, -15], [24.0], 25.0), ([-15, -16, -14], [24.4, 24.2, 23.8], 25.0),
                                                  ([-16, -15, -14], [24.4, np.nan, 23.8], 25.0),
                                                  ([-16, -15, -14], [24.4, 24.2, 23.8], np.nan)])
def test_bracket_point_garbled_fails(levels, gains, small):
    with pytest.raises(ValueError):
        compression.bracket_point(levels, gains, small, 9.0)


def test_record_sets_the_model_beside_each_corner(tmp_path):
    levels = [-50.0, -45.0, -40.0, -20.0, -16.0, -15.0, -14.0, -13.0, -12.0, -10.0]
    folders = [keep_corner(tmp_path, "tt", levels, cubic_gain(levels, 23.0, -14.3)),
               keep_corner(tmp_path, "ss_hot", levels, cubic_gain(levels, 18.0, -12.0))]
    text, complete = compression.record(folders, levels, CONFIG, keep_model(tmp_path, {"tt": 8.2, "ss_hot": 4.0}))
    assert complete
    rows = {match[0]: (float(match[1]), float(match[2]), float(match[3]))
            for match in re.findall(r"^\| (tt|ss_hot) \| [^|]+ \| [^|]+ \| (\S+) \| (\S+) \| (\S+) \|$", text, re.M)}
    # model less transistors, in both orders of the two
    assert rows["tt"][1] == 8.2 and rows["tt"][2] == pytest.approx(8.2 - rows["tt"][0], abs=0.01) and rows["tt"][2] > 0
    assert rows["ss_hot"][1] == 4.0 and rows["ss_hot"][2] == pytest.approx(4.0 - rows["ss_hot"][0], abs=0.01)
    assert rows["ss_hot"][2] < 0
    assert "signoff sim signoff/molvga.toml model" in text


def test_record_lists_a_lost_model_corner(tmp_path):
    levels = [-50.0, -45.0, -40.0, -20.0, -16.0, -15.0, -14.0, -13.0, -12.0, -10.0]
    folders = [keep_corner(tmp_path, "tt", levels, cubic_gain(levels, 23.0, -14.3)),
               keep_corner(tmp_path, "ff_hot", levels, cubic_gain(levels, 27.0, -16.0))]
    text, complete = compression.record(folders, levels, CONFIG, keep_model(tmp_path, {"tt": 8.2, "ff_hot": 9.0},
                                                                              lost=("ff_hot",)))
    assert not complete
    assert re.search(r"^\| ff_hot \| 27\.00 \| \S+ \| \S+ \| n/a \| n/a \|$", text, re.M)
    failures = text.split("## Failed runs")[1]
    assert "| ff_hot | model | no run folder |" in failures and failures.count("ff_hot") == 1


def test_record_refuses_a_missing_model_sim(tmp_path):
    levels = [-40.0, -35.0, -30.0]
    folder = keep_corner(tmp_path, "tt", levels, [23.0] * 3)
    with pytest.raises(compression.RunsError, match="model"):
        compression.record([folder], levels, CONFIG, tmp_path / "model")
