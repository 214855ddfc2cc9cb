import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molvga import function  # noqa: E402
from molvga.raw import RawError  # noqa: E402
from rawfile import write_raw  # noqa: E402

SOURCE = 35.57e-3
WINDOWS = {"off": 1e-9, "high": 2e-9, "low": 3.4e-9, "again": 4.8e-9}
FALL = 2.6e-9
RISE = 4.0e-9
SPAN = 0.5e-9
END = 5.4e-9
ARGUMENTS = ["--off", "1e-9", "--high", "2e-9", "--low", "3.4e-9", "--again", "4.8e-9", "--periods", "30",
             "--source", str(SOURCE), "--settle", "0.5e-9"]
STEP = 0.25e-12
PERIOD = 1 / function.TONE
SETTLED = 1e-3
# two CE devices, two references and a steering device, in the order extraction might leave them
NETLIST = """.subckt molvga_out IN OUT VCC GND IB IB_SENSE VHI VLO RSEL RSELB
X3 refc refb GND GND npn13g2 nx=1
X7 OUT bs1 e1 GND npn13g2 nx=1
X12 cc IN GND GND npn13g2 nx=3
X4 refc refb GND GND npn13g2 nx=1
X15 cc IN GND GND npn13g2 nx=3
X20 refc GND cap_cmim l=8u w=8u
.ends molvga_out
"""


# SYNTHETIC RUN

def segments(time, values):
    """A waveform that holds values['off'], ['high'], ['low'] and ['again'] through the phases of the run."""
    out = np.full_like(time, values["off"])
    out[time >= 1.6e-9] = values["high"]
    out[time >= FALL] = values["low"]
    out[time >= RISE] = values.get("again", values["high"])
    return out


def settling_tone(time, settle):
    """Complex tone factor that sits 0.5 dB high or 5 deg late for a known time after each edge."""
    factor = np.ones_like(time, dtype=complex)
    for edge, name in ((FALL, "fall"), (RISE, "rise")):
        gain_time, phase_time = settle.get(name, (0.0, 0.0))
        factor[(time >= edge) & (time < edge + gain_time)] *= 10 ** (0.5 / 20)
        factor[(time >= edge) & (time < edge + phase_time)] *= np.exp(-1j * np.radians(5))
    return factor


def range_wave(time):
    """RANGE high from the start, falling at FALL and rising at RISE with 20 ps ramps."""
    return np.interp(time, [0, FALL - 10e-12, FALL + 10e-12, RISE - 10e-12, RISE + 10e-12, END],
                     [1.2, 1.2, 0.0, 0.0, 1.2, 1.2])


def run(folder, amplitudes=None, vce=None, bases=None, supply_ma=40.0, drop=(), settle=None, power_up=None,
        range_values=None):
    """A transient raw file like the function bench's, with known tones, settling, Vce, currents and bases.

    power_up maps a device to (start, end, vce, current) pieces laid over the first nanosecond.
    """
    time = np.arange(0, END, STEP)
    amplitudes = amplitudes or {"off": 0.05, "high": 0.8, "low": 0.2}
    settle = settle or {"fall": (0.2e-9, 0.1e-9), "rise": (0.05e-9, 0.3e-9)}
    phase = 2 * np.pi * function.TONE * time + 0.3
    tone = np.sin(phase)
    envelope = segments(time, amplitudes) * settling_tone(time, settle)
    waves = {"time": time, "v(rfout)": np.imag(envelope * np.exp(1j * phase))}
    waves["v(range)"] = range_wave(time) if range_values is None else range_values(time)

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
        waves[f"vce_{name}"] = segments(time, levels) + 0.3 * tone * (time >= WINDOWS["off"])
        # currents taken from devices come out of ngspice as i(ic_NAME)
        waves[f"i(ic_{name})" if name == "ce_in" else f"ic_{name}"] = np.full_like(time, SETTLED)
    for name, pieces in (power_up or {}).items():
        for start, end, level, current in pieces:
            inside = (time >= start) & (time < end)
            waves[f"vce_{name}"][inside] = level
            waves[f"i(ic_{name})" if name == "ce_in" else f"ic_{name}"][inside] = current
    bases = bases or {}
    bases = {**{f"signal{pair}": 2.07 for pair in range(1, 9)}, **{f"dump{pair}": 1.77 for pair in range(1, 9)}, **bases}
    for name, level in bases.items():
        waves[f"base_{name}"] = np.full_like(time, level)

    for name in drop:
        waves.pop(name)
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / function.RAW, waves, plotname="Transient Analysis")
    operating_point(folder)
    return folder


def operating_point(folder, rises=None, netlist=NETLIST):
    """The all-node operating point and the netlist the post script reads the junction temperatures from."""
    rises = rises or {"x12": 10.0, "x15": 14.0, "x3": 11.0, "x4": 13.0, "x7": 40.0}
    waves = {"v(vcc)": np.array([2.5]), **{f"v(xdut.xout.{name}.t)": np.array([rise]) for name, rise in rises.items()}}
    write_raw(folder / function.OPERATING_POINT, waves, plotname="Operating Point")
    (folder / function.NETLIST).write_text(netlist)


def script(folder):
    return subprocess.run([sys.executable, "-m", "molvga.function", "--dir", str(folder), *ARGUMENTS],
                          cwd=ROOT, capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


def figures(folder):
    found, _, _, _ = function.figures(folder, WINDOWS["off"], WINDOWS["high"], WINDOWS["low"], WINDOWS["again"], 30,
                                   SOURCE, SPAN)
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
    assert found["supply_high_ma"] == pytest.approx(40.0, rel=1e-4)
    assert found["supply_low_ma"] == pytest.approx(40.0, rel=1e-4)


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


def test_settling_after_each_edge(tmp_path):
    found = figures(run(tmp_path, settle={"fall": (0.2e-9, 0.1e-9), "rise": (0.05e-9, 0.3e-9)}))
    # each edge sits on a period boundary, so the answers are exact to a period
    assert found["settle_gain_fall_ns"] == pytest.approx(0.2, abs=0.5 * PERIOD * 1e9)
    assert found["settle_phase_fall_ns"] == pytest.approx(0.1, abs=0.5 * PERIOD * 1e9)
    assert found["settle_gain_rise_ns"] == pytest.approx(0.05, abs=0.5 * PERIOD * 1e9)
    assert found["settle_phase_rise_ns"] == pytest.approx(0.3, abs=0.5 * PERIOD * 1e9)


@pytest.mark.parametrize("slow", ["fall", "rise"])
def test_settling_takes_the_slower_edge(tmp_path, slow):
    fast = "rise" if slow == "fall" else "fall"
    found = figures(run(tmp_path, settle={slow: (0.3e-9, 0.25e-9), fast: (0.1e-9, 0.05e-9)}))
    assert found["settle_gain_ns"] == pytest.approx(0.3, abs=0.5 * PERIOD * 1e9)
    assert found["settle_phase_ns"] == pytest.approx(0.25, abs=0.5 * PERIOD * 1e9)


def test_settled_at_once_reads_zero(tmp_path):
    found = figures(run(tmp_path, settle={"fall": (0.0, 0.0), "rise": (0.0, 0.0)}))
    assert found["settle_gain_ns"] == 0
    assert found["settle_phase_ns"] == 0


def test_tone_still_moving_at_the_end_of_the_span_reads_the_span(tmp_path):
    # the gain still moves 0.6 ns after the fall, beyond the 0.5 ns span: its figure is the span, a lower
    # bound that misses any limit shorter than the span, and the script says so
    run(tmp_path, settle={"fall": (0.6e-9, 0.1e-9), "rise": (0.1e-9, 0.1e-9)})
    found, _, _, notes = function.figures(tmp_path, WINDOWS["off"], WINDOWS["high"], WINDOWS["low"],
                                          WINDOWS["again"], 30, SOURCE, SPAN)
    assert found["settle_gain_fall_ns"] == pytest.approx(1e9 * SPAN, abs=0.5 * PERIOD * 1e9)
    assert found["settle_gain_ns"] == found["settle_gain_fall_ns"]
    assert found["settle_phase_fall_ns"] == pytest.approx(0.1, abs=0.5 * PERIOD * 1e9)
    assert notes == ["gain not settled 0.5 ns after the RANGE fall; settle_gain_fall_ns is the span, a lower bound"]
    done = script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "# gain not settled 0.5 ns after the RANGE fall" in done.stdout


def test_rail_gap_after_each_edge(tmp_path):
    found = figures(run(tmp_path))
    assert found["rail_gap_fall_mv"] == pytest.approx(300.0, abs=1e-6)
    assert found["rail_gap_rise_mv"] == pytest.approx(300.0, abs=1e-6)


def test_power_up_vce_counts_only_devices_carrying_current(tmp_path):
    # "first" sits at 1.8 V while it carries 5% of its settled current, then 1.45 V at half of it;
    # "second" reaches 1.6 V at 15%, which counts
    pieces = {"first": [(0.1e-9, 0.3e-9, 1.8, 0.05 * SETTLED), (0.3e-9, 0.5e-9, 1.45, 0.5 * SETTLED)],
              "second": [(0.4e-9, 0.6e-9, 1.6, 0.15 * SETTLED)]}
    quiet = {"off": 1.0, "high": 1.0, "low": 1.0}
    found = figures(run(tmp_path, vce={"first": quiet, "second": quiet}, power_up=pieces))
    assert found["power_up_vce_v"] == pytest.approx(1.6, abs=1e-9)

    swapped = {"first": pieces["second"], "second": pieces["first"]}
    found = figures(run(tmp_path / "swapped", vce={"first": quiet, "second": quiet}, power_up=swapped))
    assert found["power_up_vce_v"] == pytest.approx(1.6, abs=1e-9)


def test_power_up_ends_where_the_off_window_starts(tmp_path):
    quiet = {"off": 1.0, "high": 1.0, "low": 1.0}
    pieces = {"first": [(0.2e-9, 0.4e-9, 1.3, SETTLED)], "second": [(1.2e-9, 1.4e-9, 1.9, SETTLED)]}
    found = figures(run(tmp_path, vce={"first": quiet, "second": quiet}, power_up=pieces))
    assert found["power_up_vce_v"] == pytest.approx(1.3, abs=1e-9)


def test_junction_heating_of_the_output_stage(tmp_path):
    found = figures(run(tmp_path))
    assert found["heating_ce_out_k"] == pytest.approx(12.0, abs=1e-9)
    assert found["heating_ref_out_k"] == pytest.approx(12.0, abs=1e-9)


def test_junction_heating_follows_the_ports_not_the_names(tmp_path):
    run(tmp_path)
    operating_point(tmp_path, rises={"x12": 30.0, "x15": 14.0, "x3": 11.0, "x4": 13.0, "x7": 2.0})
    found = figures(tmp_path)
    assert found["heating_ce_out_k"] == pytest.approx(22.0, abs=1e-9)
    assert found["heating_ref_out_k"] == pytest.approx(12.0, abs=1e-9)


def test_script_prints_the_figures(tmp_path):
    done = script(run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["step_db"] == pytest.approx(12.0412, abs=1e-3)
    assert set(found) >= {"gain_high_db", "gain_low_db", "gain_off_db", "pdc_mw", "vce_max_v", "base_error_off_mv",
                          "settle_gain_ns", "settle_phase_ns", "power_up_vce_v", "heating_ce_out_k"}


# BAD INPUT

def test_window_outside_the_run_fails(tmp_path):
    run(tmp_path)
    with pytest.raises(RawError):
        function.figures(tmp_path, 1e-9, 2e-9, 3.4e-9, 5.2e-9, 30, SOURCE, SPAN)


def test_span_reaching_the_reference_window_fails(tmp_path):
    run(tmp_path)
    with pytest.raises(RawError, match="overlaps"):
        function.figures(tmp_path, 1e-9, 2e-9, 3.4e-9, 4.8e-9, 30, SOURCE, 0.9e-9)


def test_missing_edge_fails(tmp_path):
    run(tmp_path, range_values=lambda time: np.interp(time, [0, FALL - 10e-12, FALL + 10e-12, END], [1.2, 1.2, 0, 0]))
    with pytest.raises(RawError, match="RANGE edges"):
        figures(tmp_path)


def test_device_without_current_fails(tmp_path):
    run(tmp_path, drop=("i(ic_ce_in)",))
    with pytest.raises(RawError, match="no collector current"):
        figures(tmp_path)


@pytest.mark.parametrize("missing", ["v(rfout)", "i(vsupply)", "vce_ce_out", "base_signal1", "base_dump8", "v(range)"])
def test_missing_vector_fails(tmp_path, missing):
    done = script(run(tmp_path, drop=(missing,)))
    assert done.returncode != 0
    assert printed(done.stdout) == {}


def test_missing_thermal_node_fails(tmp_path):
    run(tmp_path)
    operating_point(tmp_path, rises={"x12": 10.0, "x3": 11.0, "x4": 13.0})
    with pytest.raises(RawError):
        figures(tmp_path)


def test_netlist_without_the_output_stage_fails(tmp_path):
    run(tmp_path)
    operating_point(tmp_path, netlist=NETLIST.replace("molvga_out", "molvga_other"))
    with pytest.raises(RawError, match="no subcircuit"):
        figures(tmp_path)


def test_missing_operating_point_fails(tmp_path):
    run(tmp_path)
    (tmp_path / function.OPERATING_POINT).unlink()
    done = script(tmp_path)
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
