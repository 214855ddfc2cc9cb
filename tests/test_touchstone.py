import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molvga import touchstone  # noqa: E402
from molvga.raw import RawError  # noqa: E402
from rawfile import write_raw  # noqa: E402

FREQUENCY = np.linspace(1e9, 110e9, 219)


# HELPERS

def known_two_port(frequency, gain, delay):
    """A two-port with S21 of the given magnitude and delay, small reflections of opposite sign and weak S12."""
    turn = np.exp(-2j * np.pi * frequency * delay)
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0] = 0.3 * np.exp(1j * np.pi * frequency / 110e9)
    s[:, 0, 1] = 1e-4 * turn
    s[:, 1, 0] = gain * turn
    s[:, 1, 1] = -0.5 + 0.1j
    return s


def write_run(folder, ranges, failed=False):
    """One sparam run folder, the port voltages of each range driven by a 1 V source behind 50 ohm."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, s in ranges.items():
        for driven in range(2):
            voltages = [0.5 * (s[:, port, driven] + (port == driven)) for port in range(2)]
            write_raw(folder / f"sp_{name}_p{driven + 1}.raw",
                      {"frequency": FREQUENCY + 0j, "v(rfin)": voltages[0], "v(rfout)": voltages[1]})
    (folder / "run.log").write_text("Circuit: * run\nce_out_ma = 24\n" + ("Error: Transient op failed\n" if failed else ""))


def keep_sim(folder, corners, status=0):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    folder.with_name(f"{folder.name}.revision").write_text("0123abcd" * 5 + "\n")
    folder.with_name(f"{folder.name}.command").write_text(f"signoff sim signoff/molvga.toml sparam --corner {','.join(corners)}\n")
    folder.with_name(f"{folder.name}.log").write_text("".join(f"sparam {corner}: gain_high_db=23\n" for corner in corners))
    folder.with_name(f"{folder.name}.status").write_text(f"{status}\n")
    (folder / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                              "|---|---|---|---|---|---|---|---|\n"
                                              "| gain | at least 14 | 22.9 | dB | tt | 16.9 | 22.9 | met |\n")
    return folder


def ranges(gain):
    return {"high": known_two_port(FREQUENCY, gain, 20e-12), "low": known_two_port(FREQUENCY, gain / 4, 19e-12)}


# WRITER

def test_written_file_reads_back_with_scikit_rf(tmp_path):
    s = known_two_port(FREQUENCY, 14.0, 20e-12)
    path = touchstone.write(tmp_path / "molvga_tt_high.s2p", FREQUENCY, s, ["molvga at tt", "from a test"])
    network = skrf.Network(str(path))
    assert np.allclose(network.f, FREQUENCY, rtol=1e-12)
    assert np.allclose(network.s, s, rtol=1e-9, atol=1e-12)
    assert np.allclose(network.z0, 50.0)
    text = path.read_text()
    assert "# GHz S MA R 50" in text and "!from a test" in text


def test_writer_refuses_a_non_finite_two_port(tmp_path):
    s = known_two_port(FREQUENCY, 14.0, 20e-12)
    s[5, 1, 0] = np.nan
    with pytest.raises(RawError):
        touchstone.write(tmp_path / "bad.s2p", FREQUENCY, s, [])


def test_summary_at_the_centre():
    figures = touchstone.summary(FREQUENCY, known_two_port(FREQUENCY, 14.0, 20e-12))
    assert np.isclose(figures["s21_db"], 20 * np.log10(14.0), atol=1e-6)
    assert np.isclose(figures["s21_deg"], -72.0, atol=1e-6)  # 60 GHz over 20 ps is 1.2 turns
    assert np.isclose(figures["s12_db"], -80.0, atol=1e-6)
    assert np.isclose(figures["s11_max_db"], 20 * np.log10(0.3), atol=1e-6)
    assert np.isclose(figures["s22_max_db"], 20 * np.log10(abs(-0.5 + 0.1j)), atol=1e-6)


# COMMAND LINE

def test_every_corner_and_range_is_written(tmp_path):
    folder = keep_sim(tmp_path / "sparam", ["tt", "ss_hot"])
    write_run(folder / "spec" / "sparam" / "tt", ranges(14.0))
    write_run(folder / "spec" / "sparam" / "ss_hot", ranges(7.0))
    assert touchstone.main([str(folder), "--corners", "tt,ss_hot", "--out", str(tmp_path / "out")]) == 0
    for corner, gain in (("tt", 14.0), ("ss_hot", 7.0)):
        for name, expected in ranges(gain).items():
            network = skrf.Network(str(tmp_path / "out" / f"molvga_{corner}_{name}.s2p"))
            assert np.allclose(network.s, expected, rtol=1e-6, atol=1e-9)


def test_failed_corner_fails_and_the_others_are_written(tmp_path, capsys):
    folder = keep_sim(tmp_path / "sparam", ["tt", "ss_hot"])
    write_run(folder / "spec" / "sparam" / "tt", ranges(14.0))
    write_run(folder / "spec" / "sparam" / "ss_hot", ranges(7.0), failed=True)
    assert touchstone.main([str(folder), "--corners", "tt,ss_hot", "--out", str(tmp_path / "out")]) == 1
    assert "ss_hot" in capsys.readouterr().err
    assert (tmp_path / "out" / "molvga_tt_low.s2p").is_file()
    assert not (tmp_path / "out" / "molvga_ss_hot_low.s2p").exists()
    with pytest.raises(touchstone.RunFailed, match="Transient op failed"):
        touchstone.corner_sparameters(folder, ["tt", "ss_hot"])


def test_missing_corner_or_raw_file_fails(tmp_path):
    folder = keep_sim(tmp_path / "sparam", ["tt", "ss_hot"])
    write_run(folder / "spec" / "sparam" / "tt", ranges(14.0))
    assert touchstone.main([str(folder), "--corners", "tt,ss_hot", "--out", str(tmp_path / "out")]) == 1
    write_run(folder / "spec" / "sparam" / "ss_hot", ranges(7.0))
    (folder / "spec" / "sparam" / "ss_hot" / "sp_low_p2.raw").unlink()
    assert touchstone.main([str(folder), "--corners", "tt,ss_hot", "--out", str(tmp_path / "out")]) == 1
    folder.with_name("sparam.status").unlink()
    assert touchstone.main([str(folder), "--corners", "tt", "--out", str(tmp_path / "out")]) == 2
