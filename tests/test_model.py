import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from molvga import model  # noqa: E402
from molvga.raw import RawError  # noqa: E402
from rawfile import write_raw  # noqa: E402

Z0 = 50.0


# KNOWN TWO-PORTS

def series(impedance):
    return np.array([[1, impedance], [0, 1]], complex)


def shunt(admittance):
    return np.array([[1, 0], [admittance, 1]], complex)


def t_attenuator(loss_db, z0=Z0):
    """Matched T pad: two series arms and a shunt arm of the textbook values."""
    k = 10 ** (loss_db / 20)
    arm = z0 * (k - 1) / (k + 1)
    leg = 2 * z0 * k / (k * k - 1)
    return series(arm) @ shunt(1 / leg) @ series(arm)


def runs_through(abcd, loads, sources):
    """Port variables of a block driven from either side: forward into a load, reverse from a source."""
    (a, b), (c, d) = abcd
    forward_out = np.array([1.0 + 0j, 1 / loads[0]])  # V2 = 1 across the load, I2 out of port 2
    forward_in = abcd @ forward_out
    # reverse: port 1 ends in a source impedance, so V1 = -Z I1; solve for the port-2 variables
    voltage2 = 1.0 + 0j
    current2 = -(a + sources[1] * c) / (b + sources[1] * d) * voltage2
    reverse_in = abcd @ np.array([voltage2, current2])
    forward = (forward_in[0], forward_in[1], forward_out[0], forward_out[1])
    reverse = (reverse_in[0], reverse_in[1], voltage2, current2)
    return tuple(np.array([value]) for value in forward), tuple(np.array([value]) for value in reverse)


def test_two_attenuators_cascade_to_their_sum():
    six, ten = t_attenuator(6.0), t_attenuator(10.0)
    total = model.cascade(six, ten)
    assert abs(model.db(model.s21(total)) + 16.0) < 1e-9
    assert abs(model.input_impedance(total, Z0) - Z0) < 1e-9
    assert abs(model.output_impedance(total, Z0) - Z0) < 1e-9
    # a matched pad's available gain is its loss
    assert abs(10 * np.log10(model.available_gain(total, Z0)) + 16.0) < 1e-9


def test_block_matrix_from_two_runs():
    block = t_attenuator(6.0) @ series(10 - 20j) @ shunt(0.004 + 0.01j)
    forward, reverse = runs_through(block, (Z0, Z0), (Z0, 30 + 5j))
    found = model.abcd_from_runs(forward, reverse)[0]
    assert np.allclose(found, block, rtol=1e-12, atol=1e-15)


def test_two_runs_that_are_one_fail():
    block = t_attenuator(6.0)
    forward, _ = runs_through(block, (Z0, Z0), (Z0, Z0))
    with pytest.raises(model.ModelError, match="independently"):
        model.abcd_from_runs(forward, forward)


def test_unilateral_gain_order_matters_not_for_linear_cascade():
    first, second = t_attenuator(3.0) @ series(5j), shunt(0.02j) @ t_attenuator(1.0)
    assert not np.allclose(model.cascade(first, second), model.cascade(second, first))
    assert abs(model.s21(model.cascade(first, second)) - model.s21(model.cascade(second, first))) > 1e-3


def test_friis_adds_the_second_stage_over_the_first_gain():
    assert model.friis([2.0, 11.0], [10.0]) == pytest.approx(3.0)
    assert model.friis([11.0, 2.0], [10.0]) == pytest.approx(11.1)
    with pytest.raises(model.ModelError):
        model.friis([2.0, 3.0], [])


def test_noise_factor_of_a_source_alone_is_one():
    assert model.noise_factor(0.0, Z0) == 1.0
    assert model.noise_factor(4 * model.BOLTZMANN * model.T0 * Z0, Z0) == pytest.approx(2.0)


# COMPRESSION

def cubic(linear, cubic_term):
    """Describing-function gain of y = a1 x + a3 x³ for a sine of amplitude A."""
    return lambda amplitude: linear + 0.75 * cubic_term * np.asarray(amplitude) ** 2


def sampled(gain, highest, count=20):
    # the lowest level stands for small signal, so it sits far below compression
    amplitudes = np.geomspace(highest / 3000, highest, count)
    return model.Stage(amplitudes, gain(amplitudes))


def test_cubic_stage_one_db_point_is_closed_form():
    linear, cubic_term = 8.0, -3.0
    stage = sampled(cubic(linear, cubic_term), 0.8)
    expected = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * linear / abs(cubic_term))
    found = model.one_db_input([(stage, linear)], [])
    assert found == pytest.approx(expected, rel=1e-6)
    assert abs(expected ** 2 - 0.145 * linear / abs(cubic_term)) < 1e-3  # the usual 0.145·a1/a3


def test_two_stages_in_both_orders():
    strong = (10.0, -40.0)   # gain 10, compresses early
    weak = (1.0, -0.2)       # unity gain, compresses late
    results = {}
    for name, (first, second) in {"strong_first": (strong, weak), "weak_first": (weak, strong)}.items():
        gain_first, gain_second = cubic(*first), cubic(*second)
        stages = [(sampled(gain_first, 0.3), first[0]), (sampled(gain_second, 3.0), second[0])]

        def exact(amplitude):
            inner = amplitude * gain_first(amplitude)
            total = gain_first(amplitude) * gain_second(abs(inner)) / (first[0] * second[0])
            return 20 * np.log10(abs(total)) + 1

        expected = brentq(exact, 1e-6, 0.29)
        results[name] = model.one_db_input(stages, [1.0])
        assert results[name] == pytest.approx(expected, rel=1e-4)
    # behind the gain of 10, the late-compressing stage sees ten times the drive and limits first
    assert results["strong_first"] < results["weak_first"]


def test_coupling_between_stages_scales_the_second_drive():
    first, second = cubic(2.0, 0.0), cubic(1.0, -1.0)
    stages = [(sampled(first, 1.0), 2.0), (sampled(second, 2.0), 1.0)]
    plain = model.one_db_input(stages, [1.0])
    halved = model.one_db_input(stages, [0.5])
    assert halved == pytest.approx(2 * plain, rel=1e-4)


def test_expanding_first_stage_ends_the_search_where_the_second_leaves_its_levels():
    # the first stage's gain rises by 20% at full drive, so the second stage leaves its levels
    # before the small-signal reach; its 1 dB point lies inside them and is still found
    first, second = cubic(1.0, 0.4), cubic(1.0, -1.0)
    stages = [(sampled(first, 1.0), 1.0), (sampled(second, 1.0), 1.0)]

    def exact(amplitude):
        inner = amplitude * first(amplitude)
        return 20 * np.log10(abs(first(amplitude) * second(inner))) + 1

    expected = brentq(exact, 1e-3, 0.6)
    assert model.one_db_input(stages, [1.0]) == pytest.approx(expected, rel=1e-4)

    # with the second stage run to a lower level, the 1 dB point lies beyond it and the search fails
    short = [(sampled(first, 1.0), 1.0), (sampled(second, 0.4), 1.0)]
    with pytest.raises(model.ModelError, match="at most"):
        model.one_db_input(short, [1.0])


def test_compression_not_reached_within_the_levels_fails():
    stage = sampled(cubic(1.0, -0.01), 1.0)
    with pytest.raises(model.ModelError, match="at most"):
        model.one_db_input([(stage, 1.0)], [])


def test_drive_beyond_the_levels_run_fails():
    stage = sampled(cubic(1.0, -1.0), 0.5)
    with pytest.raises(model.ModelError, match="beyond"):
        stage.compression(0.6)


def test_lowest_level_already_compressing_fails():
    with pytest.raises(model.ModelError, match="small signal"):
        model.Stage([0.5, 0.6, 0.7], [1.0, 0.9, 0.8])


def test_power_units():
    assert model.available_dbm(np.sqrt(8 * Z0 * 1e-3)) == pytest.approx(0.0)


# BLOCK RUNS

NETS = ["rfin", "b1", "c1_load", "c1", "b2", "c2", "rfout"]


def block_folder(folder, skip=()):
    names = list(NETS)
    names += [f"i(vsense_{net})" for net in names]
    frequency = model.FREQUENCIES
    rng = np.random.default_rng(1)
    for run in ("high_in", "high_load", "high_drive", "high_out", "low_drive", "low_out"):
        if run in skip:
            continue
        vectors = {"frequency": frequency.astype(complex)}
        for name in names:
            vectors[name] = rng.normal(size=len(frequency)) + 1j * rng.normal(size=len(frequency))
        write_raw(folder / f"blocks_{run}.raw", vectors)


def test_block_runs_give_every_matrix(tmp_path):
    block_folder(tmp_path)
    matrices = model.block_matrices(tmp_path)
    assert sorted(matrices) == ["in", "mn_in", "mn_mid_high", "mn_mid_low", "mn_out_high", "mn_out_low", "out_high",
                                "out_low"]


def test_missing_block_run_fails(tmp_path):
    block_folder(tmp_path, skip=("low_out",))
    with pytest.raises(model.ModelError, match="block runs found"):
        model.block_matrices(tmp_path)


def test_garbled_block_run_fails(tmp_path):
    block_folder(tmp_path)
    (tmp_path / "blocks_high_in.raw").write_bytes(b"Title: x\nPlotname: AC Analysis\ngarbage\n")
    with pytest.raises(RawError):
        model.block_matrices(tmp_path)


def test_block_run_with_nan_fails(tmp_path):
    block_folder(tmp_path)
    path = tmp_path / "blocks_high_in.raw"
    vectors = {"frequency": model.FREQUENCIES.astype(complex)}
    for name in NETS:
        vectors[name] = np.full(9, np.nan + 0j)
        vectors[f"i(vsense_{name})"] = np.ones(9, complex)
    write_raw(path, vectors)
    with pytest.raises(RawError, match="NaN"):
        model.block_matrices(tmp_path)


def test_equal_ranges_of_the_whole_amplifier_fail(tmp_path):
    for name in ("high", "low"):
        write_raw(tmp_path / f"amp_{name}.raw", {"frequency": model.FREQUENCIES.astype(complex),
                                                 "rfin": np.ones(9, complex), "rfout": np.full(9, 3 + 1j)})
    with pytest.raises(model.ModelError, match="same run"):
        model.amplifier_s21(tmp_path)


def fake_ngspice(folder, text, status):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{text}'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("text, status", [("Error: Transient op failed, timestep too small", 0),
                                          ("op simulation(s) aborted", 0), ("all fine", 1)])
def test_failed_simulation_fails(tmp_path, monkeypatch, text, status):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_ngspice(tools, text, status)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    runs = model.Runs(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(model.ModelError):
        runs.simulate("amp", "amp.inc")


def test_clean_simulation_passes(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_ngspice(tools, "Note: Simulation executed from .control section", 0)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    runs = model.Runs(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert runs.simulate("amp", "amp.inc").exists()


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.ModelError, match="command bench"):
        model.Runs.from_environment()


def test_missing_echoed_figure_fails(tmp_path):
    log = tmp_path / "stages.log"
    log.write_text("rsil_noise_ratio = 1.001\nnoise_input_half = nan\n")
    with pytest.raises(model.ModelError, match="noise_input_half"):
        model.echoed(log, ("rsil_noise_ratio", "noise_input_half"))
    assert model.echoed(log, ("rsil_noise_ratio",)) == {"rsil_noise_ratio": 1.001}


# OPENED AMPLIFIER

def test_opened_amplifier_senses_every_block_port():
    lines = model.opened_amplifier().splitlines()
    senses = {line.split()[0] for line in lines if line.startswith("vsense_")}
    assert senses == {f"vsense_{net}" for net in NETS}
    words = {line.split()[0]: line.split() for line in lines if line.startswith(("x", "v"))}
    assert words["xin"][2] == "c1_load_x" and words["vsense_c1_load"][1:3] == ["c1_load_x", "c1_load"]
    assert words["vsense_c1"][1:3] == ["c1_port", "c1"] and words["xmnmid"][1] == "c1"
    assert words["xmnmid"][2] == "b2_x" and words["xout"][1] == "b2"
    assert words["xin"][1] == "b1" and words["xmnin"][2] == "b1_x"
    # the two sides of the opening share no net
    assert "c1_load" not in words["xmnmid"] and "c1" not in words["xin"][1:3]
    # everything off the signal path is kept as the top level has it
    assert words["xbias"][1:4] == ["iref", "vcc", "0"]


def test_opened_amplifier_refuses_a_broken_chain(tmp_path):
    text = (ROOT / "ip" / "molvga.sp").read_text().replace("xmnmid c1 b2", "xmnmid c1x b2")
    path = tmp_path / "molvga.sp"
    path.write_text(text)
    with pytest.raises(model.ModelError, match="signal path"):
        model.opened_amplifier(path)


def test_reactance_lines():
    assert model.reactance("x", "a", "b", -10.0).startswith("cx a b")
    capacitor = float(model.reactance("x", "a", "b", -10.0).split()[-1])
    assert capacitor == pytest.approx(1 / (2 * np.pi * 60e9 * 10))
    inductor = float(model.reactance("x", "a", "b", 20.0).split()[-1])
    assert inductor == pytest.approx(20 / (2 * np.pi * 60e9))


def test_supply_current_from_the_operating_point(tmp_path):
    path = tmp_path / "amp_op_high.raw"
    write_raw(path, {"v(vcc)": np.array([2.5]), "i(vsupply)": np.array([-0.04])}, plotname="Operating Point")
    assert model.supply_current(path) == pytest.approx(40.0)
    write_raw(path, {"v(vcc)": np.array([2.5])}, plotname="Operating Point")
    with pytest.raises(RawError):
        model.supply_current(path)


def test_halves_leave_out_each_other():
    input_half = {line.split()[0] for line in model.opened_amplifier(half="input").splitlines()[1:]}
    output_half = {line.split()[0] for line in model.opened_amplifier(half="output").splitlines()[1:]}
    assert {"xmnin", "xin", "xmnmid", "xmnout"} <= input_half and "xout" not in input_half
    assert {"xmnmid", "xout", "xmnout"} <= output_half and not {"xmnin", "xin", "vsense_c1_load"} & output_half


def test_opening_elsewhere_fails(tmp_path):
    text = (ROOT / "ip" / "molvga.sp").read_text()
    path = tmp_path / "molvga.sp"
    path.write_text(text.replace(" c1 ", " cx1 "))
    with pytest.raises(model.ModelError, match="c1 into the interstage"):
        model.opened_amplifier(path)


def test_collector_feed_holds_the_operating_point(tmp_path):
    path = tmp_path / "amp_op_high.raw"
    write_raw(path, {"v(xdut.c1)": np.array([2.409]), "v(xdut.b2)": np.array([0.875])}, plotname="Operating Point")
    lines = model.collector_feed(path).splitlines()
    source = next(line.split() for line in lines if line.startswith("vfeed_c1"))
    choke = next(line.split() for line in lines if line.startswith("lfeed_c1"))
    assert float(source[-1]) == pytest.approx(2.409) and source[1] == choke[1] and choke[2] == "c1_load"
    write_raw(path, {"v(xdut.b2)": np.array([0.875])}, plotname="Operating Point")
    with pytest.raises(RawError, match="xdut.c1"):
        model.collector_feed(path)


def test_norton_source_lines():
    admittance = 1.43e-3 + 11.4e-3j
    lines = {line.split()[0]: line.split() for line in model.shunt_admittance("s", "c1_port", admittance)}
    assert float(lines["rs"][3]) == pytest.approx(1 / 1.43e-3)
    assert float(lines["cs_shunt"][3]) == pytest.approx(11.4e-3 / (2 * np.pi * 60e9))
    assert lines["rs"][2] == lines["cs_block"][1]  # the resistor returns through the DC block
    coil = {line.split()[0]: line.split() for line in model.shunt_admittance("s", "n", 2e-3 - 5e-3j)}
    assert float(coil["ls_shunt"][3]) == pytest.approx(1 / (2 * np.pi * 60e9 * 5e-3))
    with pytest.raises(model.ModelError, match="conductance"):
        model.shunt_admittance("s", "n", -1e-3 + 1e-3j)


def test_current_noise_factor_matches_the_voltage_form():
    source = 30 - 80j
    current = 3e-24
    voltage = current * abs(source) ** 2
    assert model.current_noise_factor(current, (1 / source).real) == pytest.approx(model.noise_factor(voltage, source.real))
    assert model.current_noise_factor(4 * model.BOLTZMANN * model.T0 * 2e-3, 2e-3) == pytest.approx(2.0)


def test_split_at_the_opening_multiplies_to_the_cascade():
    first = t_attenuator(3.0) @ series(10 + 40j) @ shunt(0.002 + 0.01j)
    second = shunt(0.03 - 0.02j) @ series(5 + 20j) @ t_attenuator(6.0)
    split = model.Split.at_opening(first, second)
    whole = model.s21(model.cascade(first, second))
    assert 2 * split.first_gain * split.coupling * split.second_gain == pytest.approx(whole, rel=1e-12)
    # the Norton current of the input half, split between its own admittance and the load
    assert split.coupling == pytest.approx(split.source + 1 / split.load)
    assert split.load == pytest.approx(model.input_impedance(second, Z0))


# TRANSISTOR BRACKET

def bracket_raw(path, levels, gains_db, step=0.5e-12, source_scale=1.0):
    """A bracket run: the source tone at each level and the output at the given transducer gain."""
    emf = np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.array(levels) / 10))
    windows, stop = model.schedule(len(levels), model.START, model.BRACKET_DWELL)
    time = np.arange(0, stop + model.GAP, step)
    # the envelope and the gain step where the deck's PWL source ramps, after each level's window
    corners = [0.0] + [time for begin, end in windows for time in (begin + model.RAMP, end)] + [stop]
    envelope = np.interp(time, corners, [0.0] + [value * source_scale for value in emf for _ in range(2)] + [0.0])
    gain = np.interp(time, corners[1:-1], [10 ** (value / 20) / 2 for value in gains_db for _ in range(2)])
    tone = np.sin(2 * np.pi * 60e9 * time)
    write_raw(path, {"time": time, "v(tone_in)": envelope * tone, "v(rfout)": envelope * gain * np.sin(2 * np.pi * 60e9 * time - 1.0)},
              plotname="Transient Analysis")


def test_bracket_reads_the_transistor_point(tmp_path):
    levels = model.bracket_levels(-15.0)
    assert levels == [model.BRACKET_SMALL_DBM, -16.0, -15.0, -14.0]
    path = tmp_path / "bracket.raw"
    bracket_raw(path, levels, [25.0, 24.4, 24.2, 23.8])
    found = model.bracket_figures(path, levels, 9.0)
    # compression 0.6, 0.8, 1.2 dB: 1 dB is reached half way from -15 to -14 dBm, so at 9.5 dBm out
    assert found["bracket_gain_db"] == pytest.approx(25.0, abs=0.01)
    assert found["tran_op1db_dbm"] == pytest.approx(9.5, abs=0.03)
    assert found["op1db_error_db"] == pytest.approx(0.5, abs=0.03)
    swapped = model.bracket_figures(path, levels, 10.0)
    assert swapped["op1db_error_db"] == pytest.approx(0.5, abs=0.03)
    assert found["bracket_drift_db"] < 1e-3


def test_bracket_missing_or_garbled_run_fails(tmp_path):
    levels = model.bracket_levels(-15.0)
    with pytest.raises(RawError):
        model.bracket_figures(tmp_path / "bracket.raw", levels, 9.0)
    path = tmp_path / "bracket.raw"
    path.write_bytes(b"Title: x\nPlotname: Transient Analysis\ngarbage\n")
    with pytest.raises(RawError):
        model.bracket_figures(path, levels, 9.0)
    bracket_raw(path, levels, [25.0, 24.4, 24.2, 23.8], source_scale=0.5)
    with pytest.raises(RawError, match="not"):
        model.bracket_figures(path, levels, 9.0)


def test_settling_reads_the_levels_up_to_the_one_db_point():
    amplitudes = [0.01, 0.02, 0.05, 0.1, 0.2]
    assert model.settling([0.001, 0.004, 0.002, 0.9, 0.5], amplitudes, 0.04) == pytest.approx(0.004)
    assert model.settling([0.001, 0.002, 0.006, 0.9, 0.5], amplitudes, 0.04) == pytest.approx(0.006)
    assert model.settling([0.001, 0.002, 0.006, 0.9, 0.5], amplitudes, 0.06) == pytest.approx(0.9)
    # a point beyond every level reads them all
    assert model.settling([0.3, 0.002, 0.006, 0.01, 0.02], amplitudes, 1.0) == pytest.approx(0.3)
