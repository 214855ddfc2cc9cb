import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molvga import function  # noqa: E402
from molvga.rf import RawError  # noqa: E402
from rawfile import write_raw  # noqa: E402

SOURCE = 35.57e-3
WINDOWS = {"off": 1e-9, "high": 2e-9, "low": 3e-9}
ARGUMENTS = ["--off", "1e-9", "--high", "2e-9", "--low", "3e-9", "--periods", "30", "--source", str(SOURCE)]
STEP = 0.25e-12


# SYNTHETIC RUN

def segments(time, values):
    """A waveform that holds values['off'], ['high'] and ['low'] from the start of each window on."""
    out = np.full_like(time, values["off"])
    out[time >= WINDOWS["high"]] = values["high"]
    out[time >= WINDOWS["low"]] = values["low"]
    return out


def run(folder, amplitudes=None, vce=None, bases=None, supply_ma=40.0, drop=()):
    """A transient raw file like the function bench's, with known tone amplitudes, Vce and base levels."""
    time = np.arange(0, 3.6e-9, STEP)
    tone = np.sin(2 * np.pi * function.TONE * time + 0.3)
    amplitudes = amplitudes or {"off": 0.05, "high": 0.8, "low": 0.2}
    waves = {"time": time, "v(rfout)": segments(time, amplitudes) * tone}

    # supply current with a ripple at the tone, which whole periods must cancel
    waves["i(vsupply)"] = -supply_ma * 1e-3 * (1 + 0.2 * tone)
    waves["i(vlogic)"] = np.full_like(time, -1e-6)
    waves["v(vcc_pad)"] = np.full_like(time, 2.5)
    waves["v(vddd_pad)"] = np.full_like(time, 1.2)
    waves["v(xdut.vhi)"] = np.full_like(time, 2.07)
    waves["v(xdut.vlo)"] = np.full_like(time, 1.77)
    waves["v(xdut.vcb1)"] = np.full_like(time, 2.06)
    waves["v(xdut.xout.e1)"] = np.full_like(time, 1.2)
    waves["v(xdut.xin.cc)"] = np.full_like(time, 1.19)

    quiet = {"off": 1.1, "high": 1.1, "low": 1.1}
    vce = {"ce_out": quiet, "ce_in": quiet, **(vce or {})}
    for name, levels in vce.items():
        waves[f"vce_{name}"] = segments(time, levels) + 0.3 * tone
    bases = bases or {}
    bases = {**{f"signal{pair}": 2.07 for pair in range(1, 9)}, **{f"dump{pair}": 1.77 for pair in range(1, 9)}, **bases}
    for name, level in bases.items():
        waves[f"base_{name}"] = np.full_like(time, level)

    for name in drop:
        waves.pop(name)
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / function.RAW, waves, plotname="Transient Analysis")
    return folder


def script(folder):
    return subprocess.run([sys.executable, "-m", "molvga.function", "--dir", str(folder), *ARGUMENTS],
                          cwd=ROOT, capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


def figures(folder):
    found, _ = function.figures(folder, WINDOWS["off"], WINDOWS["high"], WINDOWS["low"], 30, SOURCE)
    return found


# KNOWN ANSWERS

def test_gain_and_step_from_known_tones(tmp_path):
    found = figures(run(tmp_path))
    # linear interpolation of 0.25 ps samples reads the tone about 0.006 dB low
    assert found["gain_high_db"] == pytest.approx(20 * np.log10(2 * 0.8 / SOURCE), abs=0.01)
    assert found["gain_low_db"] == pytest.approx(20 * np.log10(2 * 0.2 / SOURCE), abs=0.01)
    assert found["step_db"] == pytest.approx(20 * np.log10(4), abs=1e-3)
    assert found["off_vs_low_db"] == pytest.approx(20 * np.log10(0.05 / 0.2), abs=1e-3)


def test_step_sign_follows_the_ranges(tmp_path):
    found = figures(run(tmp_path, amplitudes={"off": 0.05, "high": 0.2, "low": 0.8}))
    assert found["step_db"] == pytest.approx(-20 * np.log10(4), abs=1e-3)


def test_power_is_a_mean_over_whole_periods(tmp_path):
    found = figures(run(tmp_path, supply_ma=40.0))
    assert found["pdc_mw"] == pytest.approx(100.0 + 1.2e-3, rel=1e-4)


def test_vce_is_a_mean_and_not_a_peak(tmp_path):
    found = figures(run(tmp_path))
    assert found["vce_max_v"] == pytest.approx(1.1, abs=1e-4)
    assert found["vce_ce_out_v"] == pytest.approx(1.1, abs=1e-4)


@pytest.mark.parametrize("worst_in", ["high", "low"])
def test_highest_vce_over_devices_and_ranges(tmp_path, worst_in):
    other = "low" if worst_in == "high" else "high"
    vce = {"first": {"off": 1.6, worst_in: 1.45, other: 1.0},
           "second": {"off": 0.2, worst_in: 1.2, other: 1.3}}
    found = figures(run(tmp_path, vce=vce))
    assert found["vce_max_v"] == pytest.approx(1.45, abs=1e-4)

    swapped = {"first": vce["second"], "second": vce["first"]}
    found = figures(run(tmp_path / "swapped", vce=swapped))
    assert found["vce_max_v"] == pytest.approx(1.45, abs=1e-4)


def test_base_error_with_vddd_absent(tmp_path):
    bases = {"signal2": 1.80, "dump2": 2.06}
    found = figures(run(tmp_path, bases=bases))
    assert found["base_error_off_mv"] == pytest.approx(30.0, abs=1e-3)

    bases = {"signal8": 2.04}
    found = figures(run(tmp_path / "other", bases=bases))
    assert found["base_error_off_mv"] == pytest.approx(30.0, abs=1e-3)


def test_script_prints_the_figures(tmp_path):
    done = script(run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["step_db"] == pytest.approx(12.0412, abs=1e-3)
    assert set(found) >= {"gain_high_db", "gain_low_db", "gain_off_db", "pdc_mw", "vce_max_v", "base_error_off_mv"}


# BAD INPUT

def test_window_outside_the_run_fails(tmp_path):
    run(tmp_path)
    with pytest.raises(RawError):
        function.figures(tmp_path, 1e-9, 2e-9, 3.5e-9, 30, SOURCE)


@pytest.mark.parametrize("missing", ["v(rfout)", "i(vsupply)", "vce_ce_out", "base_signal1", "base_dump8"])
def test_missing_vector_fails(tmp_path, missing):
    done = script(run(tmp_path, drop=(missing,)))
    assert done.returncode != 0
    assert printed(done.stdout) == {}


def test_missing_file_fails(tmp_path):
    done = script(tmp_path)
    assert done.returncode != 0
    assert printed(done.stdout) == {}


def test_garbled_file_fails(tmp_path):
    path = run(tmp_path) / function.RAW
    path.write_bytes(path.read_bytes()[:-1000])
    done = script(tmp_path)
    assert done.returncode != 0
    assert printed(done.stdout) == {}
