import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molvga import raw, rf  # noqa: E402
from rawfile import write_raw  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = ["gain_high_db", "band_low_ghz", "band_high_ghz", "step_db", "phase_change_deg",
         "k_min_high", "delta_max_high", "k_min_low", "delta_max_low", "s11_max_db"]
FIGURE_LINE = re.compile(r"(?m)^\s*\w+\s*=")

# Pi pads from their resistor values, worked through by hand with 50 ohm ports
PAD10_S21 = 0.31623486
PAD10_S11 = 4.4536e-6
PAD10_K = 5.049778
PAD20_S21 = 0.09999851


# HELPERS

def simulate(folder, *decks, ascii=False):
    """Run the decks with plain ngspice in folder, where they write their raw files."""
    folder.mkdir(parents=True, exist_ok=True)
    for deck in decks:
        text = (CASES / deck).read_text()
        if ascii:
            text = text.replace(".control\n", ".control\nset filetype=ascii\n", 1)
        (folder / deck).write_text(text)
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0 and "error" not in done.stdout.lower() + done.stderr.lower(), done.stdout + done.stderr
    return folder


def write_range(folder, name, frequency, s, amplitude=1.0, binary=True):
    """The port 1 and port 2 runs of one range whose S-parameters are s[point, i, j]."""
    folder.mkdir(parents=True, exist_ok=True)
    for driven in range(2):
        voltages = [amplitude / 2 * (s[:, port, driven] + (port == driven)) for port in range(2)]
        write_raw(folder / f"sp_{name}_p{driven + 1}.raw",
                  {"frequency": frequency + 0j, "v(rfin)": voltages[0], "v(rfout)": voltages[1]}, binary)


def two_port(s11, s12, s21, s22, points):
    s = np.empty((points, 2, 2), complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = (np.broadcast_to(value, points) for value in (s11, s12, s21, s22))
    return s


def plain(points, s21=2.0):
    """A matched, stable range that leaves every figure but the one under test alone.

    S12 follows S21, so that two ranges of different gain differ in their port 2 runs as well.
    """
    return two_port(0.01, np.asarray(s21) / 200, s21, 0.01, points)


def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "molvga.rf", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


def range_s(folder, name):
    runs = [rf.port_run(folder / f"sp_{name}_p{port}.raw") for port in (1, 2)]
    return rf.s_parameters(*runs)


@pytest.fixture(scope="module")
def pads(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("pads"), "pads.cir")


@pytest.fixture(scope="module")
def ells(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("ells"), "ell_forward.cir", "ell_reverse.cir")


@pytest.fixture(scope="module")
def stages(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("stages"), "transconductor.cir")


# NGSPICE CIRCUITS

def test_pad_loss_and_stability(pads):
    frequency, s = range_s(pads, "high")
    assert len(frequency) == 200
    assert np.allclose(s[:, 1, 0], PAD10_S21, rtol=1e-6, atol=0)
    assert np.allclose(s[:, 0, 1], PAD10_S21, rtol=1e-6, atol=0)
    assert np.all(np.abs(rf.db(s[:, 1, 0]) + 10.0) < 0.05)
    assert np.allclose(s[:, 0, 0], PAD10_S11, rtol=1e-3, atol=0)
    assert np.allclose(s[:, 1, 1], PAD10_S11, rtol=1e-3, atol=0)
    assert np.allclose(rf.rollett_k(s), PAD10_K, rtol=1e-6) and np.all(rf.rollett_k(s) > 1)
    assert np.allclose(np.abs(rf.delta(s)), PAD10_S21 ** 2 - PAD10_S11 ** 2, rtol=1e-6) and np.all(np.abs(rf.delta(s)) < 1)

    _, s = range_s(pads, "low")
    assert np.allclose(s[:, 1, 0], PAD20_S21, rtol=1e-6, atol=0)


def test_ascii_file_reads_as_binary(pads, tmp_path):
    simulate(tmp_path, "pads.cir", ascii=True)
    assert (tmp_path / "sp_low_p2.raw").read_bytes().find(b"\nValues:\n") > 0
    for name in rf.RANGES:
        binary, ascii = range_s(pads, name), range_s(tmp_path, name)
        assert np.allclose(binary[0], ascii[0], rtol=1e-14, atol=0)
        assert np.allclose(binary[1], ascii[1], rtol=1e-13, atol=1e-15)


def test_script_prints_pad_figures(pads):
    done = run_script(environment={"SIGNOFF_DIR": str(pads), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == NAMES
    found = printed(done.stdout)
    assert found["gain_high_db"] == pytest.approx(-10.0, abs=0.05)
    assert found["step_db"] == pytest.approx(10.0, abs=0.05)
    assert found["phase_change_deg"] == pytest.approx(0.0, abs=1e-9)
    assert (found["band_low_ghz"], found["band_high_ghz"]) == (1.0, 110.0)
    assert found["k_min_high"] == pytest.approx(PAD10_K, rel=1e-5)
    assert found["delta_max_low"] == pytest.approx(PAD20_S21 ** 2, rel=1e-4)
    assert found["s11_max_db"] < -80

    assert printed(run_script("--dir", str(pads)).stdout) == found


def test_ports_in_both_orders(ells):
    _, forward = range_s(ells, "high")
    assert np.allclose(forward, [[0.2, 0.4], [0.4, -0.2]], atol=1e-9)

    _, reverse = range_s(ells, "low")
    assert np.allclose(reverse, [[-0.2, 0.4], [0.4, 0.2]], atol=1e-9)

    swapped = rf.s_parameters(rf.port_run(ells / "sp_high_p2.raw"), rf.port_run(ells / "sp_high_p1.raw"))[1]
    assert np.allclose(swapped, [[-0.6, 1.2], [0.8, -0.6]], atol=1e-9)


def test_forward_and_reverse_transmission_differ(stages):
    _, high = range_s(stages, "high")
    assert np.allclose(high, [[1 / 8, 1 / 12], [-2, 1 / 3]], atol=1e-9)
    assert np.allclose(rf.rollett_k(high), 2.75, rtol=1e-9)
    assert np.allclose(np.abs(rf.delta(high)), 5 / 24, rtol=1e-9)

    _, low = range_s(stages, "low")
    assert np.allclose(low, [[5 / 22, 1 / 11], [-4 / 11, 5 / 11]], atol=1e-9)
    assert np.allclose(rf.rollett_k(low), 11.5, rtol=1e-9)
    assert np.allclose(np.abs(rf.delta(low)), 3 / 22, rtol=1e-9)

    found = rf.figures(stages)
    assert found["gain_high_db"] == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert found["step_db"] == pytest.approx(20 * np.log10(5.5), abs=1e-9)
    assert found["phase_change_deg"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("case, name", [("pads", "high"), ("pads", "low"), ("stages", "high"), ("stages", "low")])
def test_stability_matches_scikit_rf(case, name, request):
    frequency, s = range_s(request.getfixturevalue(case), name)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    assert np.allclose(rf.rollett_k(s), network.stability, rtol=1e-9, atol=0)
    assert np.allclose(np.abs(rf.delta(s)), np.abs(np.linalg.det(network.s)), rtol=1e-9, atol=0)


# SYNTHETIC DATA

def test_stability_matches_scikit_rf_over_a_sweep():
    frequency = np.linspace(1e9, 110e9, 300)
    random = np.random.default_rng(7)
    s = random.normal(size=(300, 2, 2)) + 1j * random.normal(size=(300, 2, 2))
    s[:, 1, 0] *= 5
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    assert np.allclose(rf.rollett_k(s), network.stability, rtol=1e-9, atol=0)
    assert np.allclose(np.abs(rf.delta(s)), np.abs(np.linalg.det(network.s)), rtol=1e-9, atol=0)


def test_unilateral_k_is_large_and_finite():
    s = two_port([0.1, 1.5], 0.0, 3.0, 0.2, 2)
    assert list(rf.rollett_k(s)) == [rf.UNILATERAL_K, -rf.UNILATERAL_K]


@pytest.mark.parametrize("high_deg, low_deg", [(175, -178), (-178, 175)])
def test_phase_change_across_the_wrap(tmp_path, high_deg, low_deg):
    frequency = np.linspace(1e9, 110e9, 250)
    assert not np.any(np.isclose(frequency, 60e9, rtol=1e-6))
    for name, phase in (("high", high_deg), ("low", low_deg)):
        delay = np.exp(1j * np.radians(phase - 2.0 * (frequency - 60e9) / 1e9))
        write_range(tmp_path, name, frequency, plain(250, 4 * delay))
    assert rf.figures(tmp_path)["phase_change_deg"] == pytest.approx(7.0, abs=1e-3)


def test_phase_change_without_wrap():
    assert rf.phase_change_deg(10.0, 3.0) == pytest.approx(7.0)
    assert rf.phase_change_deg(3.0, 10.0) == pytest.approx(7.0)
    assert rf.phase_change_deg(-90.0, 90.0) == pytest.approx(180.0)


def test_gain_interpolated_at_60_ghz(tmp_path):
    frequency = np.linspace(1e9, 110e9, 250)
    slope = 2.0 + 0.01 * (frequency - 1e9) / 1e9
    write_range(tmp_path, "high", frequency, plain(250, slope))
    write_range(tmp_path, "low", frequency, plain(250, 0.5))
    found = rf.figures(tmp_path)
    assert found["gain_high_db"] == pytest.approx(20 * np.log10(2.59), abs=1e-9)
    assert found["step_db"] == pytest.approx(20 * np.log10(2.59 / 0.5), abs=1e-9)


def test_amplitude_of_the_source(tmp_path):
    frequency = np.linspace(1e9, 110e9, 12)
    s = two_port(0.3, 0.05, 4.0, -0.2, 12)
    write_range(tmp_path, "high", frequency, s, amplitude=0.5)
    runs = [rf.port_run(tmp_path / f"sp_high_p{port}.raw") for port in (1, 2)]
    assert np.allclose(rf.s_parameters(*runs, amplitude=0.5)[1], s, atol=1e-12)
    assert np.allclose(rf.s_parameters(*runs)[1][:, 1, 0], 2.0, atol=1e-12)


def ramp(worst, best, worst_at_start, points=110):
    values = np.linspace(worst, best, points)
    return values if worst_at_start else values[::-1]


@pytest.mark.parametrize("worst_at_start", [True, False])
def test_least_k_and_greatest_delta(tmp_path, worst_at_start):
    # S11 = S22 = 0.1j and S12*S21 = p, so |delta| = p + 0.01 and K = (0.98 + (p + 0.01)**2) / (2 p)
    frequency = np.linspace(1e9, 110e9, 110)
    for name, worst, start, gain in (("high", 0.5, worst_at_start, 10), ("low", 0.4, not worst_at_start, 5)):
        write_range(tmp_path, name, frequency, two_port(0.1j, 1 / gain, gain * ramp(worst, 0.1, start), 0.1j, 110))
    found = rf.figures(tmp_path)
    assert found["k_min_high"] == pytest.approx(1.2401, rel=1e-9)
    assert found["delta_max_high"] == pytest.approx(0.51, rel=1e-9)
    assert found["k_min_low"] == pytest.approx(1.435125, rel=1e-9)
    assert found["delta_max_low"] == pytest.approx(0.41, rel=1e-9)


@pytest.mark.parametrize("worst_range, worst_ghz", [("high", 56.0), ("high", 64.0), ("low", 56.0), ("low", 64.0)])
def test_greatest_s11_in_the_match_band(tmp_path, worst_range, worst_ghz):
    frequency = np.linspace(1e9, 110e9, 219)
    ghz = frequency / 1e9
    for name, gain in zip(rf.RANGES, (2.0, 0.5)):
        s11_db = np.full(219, -30.0)
        s11_db[(ghz > 56.2) & (ghz < 63.8)] = -20.0
        s11_db[np.isin(ghz, [55.5, 64.5])] = -3.0
        s11_db[ghz == (worst_ghz if name == worst_range else 120 - worst_ghz)] = -12.0 if name == worst_range else -15.0
        write_range(tmp_path, name, frequency, two_port(10 ** (s11_db / 20), gain / 200, gain, 0.01, 219))
    assert rf.figures(tmp_path)["s11_max_db"] == pytest.approx(-12.0, abs=1e-9)


def test_band_of_a_resonance(tmp_path):
    frequency = np.linspace(1e9, 110e9, 10901)
    resonance = 5.0 / (1 + 5j * (frequency / 60e9 - 60e9 / frequency))
    write_range(tmp_path, "high", frequency, plain(10901, resonance))
    write_range(tmp_path, "low", frequency, plain(10901, 1.0))
    found = rf.figures(tmp_path)
    assert found["gain_high_db"] == pytest.approx(13.9794, abs=1e-4)
    assert found["band_low_ghz"] == pytest.approx(54.3121, abs=2e-3)
    assert found["band_high_ghz"] == pytest.approx(66.2836, abs=2e-3)


def test_band_edges_interpolate_in_db():
    # Peak 20 dB at 60 GHz, 0.8 dB/GHz below, 0.4 dB/GHz above, and a second lobe at 80 GHz
    frequency = np.arange(1.0, 111.0)
    gain = np.interp(frequency, [1, 60, 70, 80, 110], [20 - 0.8 * 59, 20, 16, 19, 0])
    assert rf.band(frequency, gain) == pytest.approx((56.25, 67.5), abs=1e-9)


def test_band_running_into_the_sweep_ends():
    frequency = np.arange(1.0, 111.0)
    assert rf.band(frequency, 0.5 * frequency) == pytest.approx((104.0, 110.0), abs=1e-9)
    assert rf.band(frequency, -0.5 * frequency) == pytest.approx((1.0, 7.0), abs=1e-9)


def test_several_plots_and_names(tmp_path):
    frequency = np.linspace(1e9, 110e9, 5)
    for binary in (True, False):
        path = tmp_path / f"mixed_{binary}.raw"
        write_raw(path, {"v(rfin)": [0.7], "v(rfout)": [0.1]}, binary, "Operating Point")
        write_raw(path, {"frequency": frequency + 0j, "RFIN": np.full(5, 0.6 + 0.1j), "V(RfOut)": np.full(5, 0.2j)},
                  binary, append=True)
        plots = raw.read_raw(path)
        assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis"]
        found, port1, port2 = rf.port_run(path)
        assert np.array_equal(found, frequency)
        assert np.allclose(port1, 0.6 + 0.1j, atol=1e-15) and np.allclose(port2, 0.2j, atol=1e-15)


# FAULTS

def garble(folder, change):
    """Apply change to the bytes of sp_high_p1.raw in folder, or delete the file when change is None."""
    target = folder / "sp_high_p1.raw"
    if change is None:
        target.unlink()
    else:
        target.write_bytes(change(target.read_bytes()))
    return target


def copy_runs(folder, tmp_path):
    for path in folder.glob("sp_*.raw"):
        (tmp_path / path.name).write_bytes(path.read_bytes())
    return tmp_path


FAULTS = {
    "missing file": None,
    "truncated data": lambda data: data[:-7],
    "header claims more points": lambda data: data.replace(b"No. Points: 200", b"No. Points: 201", 1),
    "header claims fewer points": lambda data: data.replace(b"No. Points: 200", b"No. Points: 199", 1),
    "header cut short": lambda data: data[:data.index(b"Variables:")],
    "missing vector": lambda data: data.replace(b"v(rfout)", b"v(other)", 1),
    "no plot name": lambda data: data.replace(b"Plotname:", b"Plot name:", 1),
    "stray header line": lambda data: data.replace(b"\nPlotname:", b"\nsee notes\nPlotname:", 1),
    "not a raw file": lambda data: b"\x00\x17garbage\n" * 20,
    "empty file": lambda data: b"",
}


@pytest.mark.parametrize("fault", FAULTS)
def test_garbled_binary_file(pads, tmp_path, fault):
    target = garble(copy_runs(pads, tmp_path), FAULTS[fault])
    with pytest.raises(raw.RawError):
        rf.port_run(target)
    assert_script_refuses(target.parent)


ASCII_FAULTS = {
    "truncated values": lambda data: data[:len(data) // 2],
    "unparsable number": lambda data: data.replace(b"e+10,", b"e+1x,", 1),
    "points out of order": lambda data: data.replace(b"\n 3\t", b"\n 4\t", 1),
    "header claims more points": lambda data: data.replace(b"No. Points: 200", b"No. Points: 201", 1),
    "header claims fewer points": lambda data: data.replace(b"No. Points: 200", b"No. Points: 199", 1),
}


@pytest.mark.parametrize("fault", ASCII_FAULTS)
def test_garbled_ascii_file(tmp_path, fault):
    target = garble(simulate(tmp_path, "pads.cir", ascii=True), ASCII_FAULTS[fault])
    with pytest.raises(raw.RawError):
        rf.port_run(target)
    assert_script_refuses(target.parent)


SWEEP_FAULTS = {
    "nan": "NaN",
    "empty sweep": "empty sweep",
    "frequency out of order": "does not rise",
    "sweeps differ": "different frequencies",
    "two AC plots": "2 plots",
    "short sweep": "does not cover",
}


@pytest.mark.parametrize("fault", SWEEP_FAULTS)
def test_unusable_sweeps(tmp_path, fault):
    frequency = np.linspace(1e9, 110e9, 12)
    write_range(tmp_path, "high", frequency, plain(12))
    write_range(tmp_path, "low", frequency, plain(12, 0.5))
    target = tmp_path / "sp_low_p2.raw"
    voltages = {"frequency": frequency + 0j, "v(rfin)": np.full(12, 0.005 + 0j), "v(rfout)": np.full(12, 0.505 + 0j)}
    if fault == "nan":
        voltages["v(rfout)"][4] = np.nan
    elif fault == "empty sweep":
        voltages = {name: values[:0] for name, values in voltages.items()}
    elif fault == "sweeps differ":
        voltages["frequency"] = voltages["frequency"] * 1.001
    write_raw(target, voltages)
    if fault == "short sweep":
        write_range(tmp_path, "low", frequency[:6], plain(6))
    if fault == "frequency out of order":
        write_range(tmp_path, "low", frequency[[0, 1, 3, 2, *range(4, 12)]], plain(12))
    if fault == "two AC plots":
        write_raw(target, voltages, append=True)
    with pytest.raises(raw.RawError, match=SWEEP_FAULTS[fault]):
        rf.figures(tmp_path)
    assert_script_refuses(tmp_path)


# STALE RUNS

def simulate_aborted(folder, deck):
    """Run a deck whose analyses are made to abort, and check that they did and still left raw files."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text((CASES / deck).read_text())
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert "simulation(s) aborted" in done.stdout + done.stderr, done.stdout + done.stderr
    assert len(list(folder.glob("sp_*.raw"))) == 4
    return folder


@pytest.mark.parametrize("deck, pair", [("stale_low.cir", "sp_high_p2.raw and sp_low_p1.raw"),
                                        ("stale_port.cir", "sp_low_p1.raw and sp_low_p2.raw")])
def test_stale_runs_from_aborted_analyses(tmp_path, deck, pair):
    folder = simulate_aborted(tmp_path, deck)
    with pytest.raises(raw.RawError, match=pair):
        rf.figures(folder)
    assert_script_refuses(folder)


RUN_FILES = [f"sp_{name}_p{port}.raw" for name in rf.RANGES for port in (1, 2)]


@pytest.mark.parametrize("copied", RUN_FILES)
@pytest.mark.parametrize("replaced", RUN_FILES)
def test_every_copied_run_is_refused(tmp_path, copied, replaced):
    frequency = np.linspace(1e9, 110e9, 12)
    write_range(tmp_path, "high", frequency, two_port(0.1, 0.02, 4.0, 0.2, 12))
    write_range(tmp_path, "low", frequency, two_port(0.1, 0.02, 1.0, 0.3, 12))
    if copied == replaced:
        assert rf.figures(tmp_path)["step_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-9)
        return
    (tmp_path / replaced).write_bytes((tmp_path / copied).read_bytes())
    with pytest.raises(raw.RawError, match="same sweep"):
        rf.figures(tmp_path)
    assert_script_refuses(tmp_path)


def test_nearly_equal_runs_are_kept(tmp_path):
    frequency = np.linspace(1e9, 110e9, 12)
    write_range(tmp_path, "high", frequency, plain(12))
    low = plain(12)
    low[5, 1, 0] *= 1 + 1e-9
    low[5, 0, 1] *= 1 + 1e-9
    write_range(tmp_path, "low", frequency, low)
    assert rf.figures(tmp_path)["step_db"] == pytest.approx(0.0, abs=1e-6)


def test_script_needs_a_folder():
    done = run_script(environment={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and done.stdout == "" and "SIGNOFF_DIR" in done.stderr


def assert_script_refuses(folder):
    done = run_script("--dir", str(folder))
    assert done.returncode != 0
    assert not FIGURE_LINE.search(done.stdout), done.stdout
    assert done.stderr.startswith("error: ")


# OPERATING POINT

CELLS = """* The cells of bench sparam
.subckt molvga_out IN OUT VCC GND IB IB_SENSE VHI VLO RSEL RSELB
X203 cc IN GND GND npn13g2 nx=3
X204 cc IN GND GND npn13g2
+ nx=3
X17 dump bd4 e4 GND npn13g2 nx=1
X18 refc refb GND GND npn13g2 nx=1
X19 cc IN vbb GND rsil w=1u l=188u
.ends molvga_out
.subckt molvga_in IN OUT VCC GND IB VCB
xqce1 cc IN GND GND npn13G2 Nx=3 ; 1 mA per Nx
xqcb1 OUT bcb cc GND npn13G2 Nx=3
.ends molvga_in
"""


def write_op(folder, currents, rises, supply=0.0386, cells=CELLS):
    """An operating point of ngspice's savecurrents form and its cells.spice."""
    vectors = {"v(rfin)": [0.0]}
    for device, current in currents.items():
        vectors[f"i(@q.{device}.qnpn13g2[ic])"] = [current]
    for device, rise in rises.items():
        vectors[f"v({device}.t)"] = [rise]
    vectors["i(lbond_vcc)"] = [supply]
    write_raw(folder / "sp_op.raw", vectors, plotname="Operating Point")
    (folder / "cells.spice").write_text(cells)
    return folder


OP_CURRENTS = {"xdut.xout.x203": 0.010, "xdut.xout.x204": 0.014, "xdut.xout.x17": 0.5, "xdut.xout.x18": 0.7,
               "xdut.xin.xqce1": 0.009, "xdut.xin.xqcb1": 0.3}
OP_RISES = {"xdut.xout.x203": 12.0, "xdut.xout.x204": 16.0, "xdut.xout.x17": 90.0, "xdut.xout.x18": 90.0,
            "xdut.xin.xqce1": 14.5, "xdut.xin.xqcb1": 90.0}


def test_ce_currents_by_their_ports(tmp_path):
    found = rf.operating_point(write_op(tmp_path, OP_CURRENTS, OP_RISES, supply=0.0386), "sp_op.raw")
    assert found["ce_out_ma"] == pytest.approx(24.0, abs=1e-9)
    assert found["ce_in_ma"] == pytest.approx(9.0, abs=1e-9)
    assert found["rise_out_k"] == pytest.approx(14.0, abs=1e-9)
    assert found["rise_in_k"] == pytest.approx(14.5, abs=1e-9)
    assert found["supply_ma"] == pytest.approx(38.6, abs=1e-9)


def test_script_adds_the_operating_point(pads, tmp_path):
    folder = write_op(copy_runs(pads, tmp_path), OP_CURRENTS, OP_RISES, supply=-0.002)
    done = run_script("--dir", str(folder), "--op", "sp_op.raw")
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert list(found)[:len(NAMES)] == NAMES
    assert (found["ce_out_ma"], found["supply_ma"]) == (pytest.approx(24.0), pytest.approx(-2.0))

    done = run_script("--dir", str(folder), "--op", "sp_op.raw", "--op-only")
    assert list(printed(done.stdout)) == ["ce_out_ma", "rise_out_k", "ce_in_ma", "rise_in_k", "supply_ma"]


OP_FAULTS = {
    "no cells.spice": lambda folder: (folder / "cells.spice").unlink(),
    "cell missing": lambda folder: (folder / "cells.spice").write_text(CELLS.split(".subckt molvga_in")[0]),
    "no CE device": lambda folder: (folder / "cells.spice").write_text(CELLS.replace("X203 cc IN GND", "X203 cc IN e1")
                                                                       .replace("X204 cc IN GND", "X204 cc IN e2")),
    "current missing": lambda folder: write_op(folder, {name: value for name, value in OP_CURRENTS.items()
                                                        if name != "xdut.xout.x203"}, OP_RISES),
    "no operating point": lambda folder: (folder / "sp_op.raw").write_bytes(
        (folder / "sp_op.raw").read_bytes().replace(b"Operating Point", b"AC Analysis")),
    "garbled file": lambda folder: (folder / "sp_op.raw").write_bytes(b"\x00garbage\n"),
}


@pytest.mark.parametrize("fault", OP_FAULTS)
def test_unusable_operating_point(tmp_path, fault):
    write_op(tmp_path, OP_CURRENTS, OP_RISES)
    OP_FAULTS[fault](tmp_path)
    with pytest.raises(raw.RawError):
        rf.operating_point(tmp_path, "sp_op.raw")
    done = run_script("--dir", str(tmp_path), "--op", "sp_op.raw", "--op-only")
    assert done.returncode != 0 and not FIGURE_LINE.search(done.stdout)
