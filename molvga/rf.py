import argparse
import os
import sys
from pathlib import Path

import numpy as np

from molvga.raw import RawError, bare_name, read_raw, vector

CENTRE = 60e9
SWEEP = (1e9, 110e9)
MATCH_BAND = (56e9, 64e9)
UNILATERAL_K = 1e9
RANGES = ("high", "low")
# CE devices of each stage, found by their ports in the run's netlist, and where the stage sits in the bench
CE_STAGES = (("out", "molvga_out", "xdut.xout"), ("in", "molvga_in", "xdut.xin"))


# S-PARAMETERS

def port_run(path):
    """Frequency and the two port voltages of one AC run, from its raw file."""
    wanted = ("frequency", "rfin", "rfout")
    plots = [plot for plot in read_raw(path) if _holds(plot, wanted)]
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots hold frequency, v(rfin) and v(rfout), not one")
    frequency, port1, port2 = (vector(plots[0], name) for name in wanted)

    frequency = frequency.real
    if len(frequency) == 0:
        raise RawError(f"{path}: empty sweep")
    if not all(np.isfinite(values).all() for values in (frequency, port1, port2)):
        raise RawError(f"{path}: NaN or infinite values")
    if np.any(np.diff(frequency) <= 0):
        raise RawError(f"{path}: frequency does not rise")
    return frequency, port1.astype(complex), port2.astype(complex)


def _holds(plot, names):
    written = [bare_name(name) for name in plot.vectors]
    return all(written.count(bare_name(name)) == 1 for name in names)


def power_waves(voltage, current, z0):
    """Incident and reflected waves (a, b) at a port, current flowing into the two-port."""
    return (voltage + z0 * current) / (2 * np.sqrt(z0)), (voltage - z0 * current) / (2 * np.sqrt(z0))


def s_parameters(port1_run, port2_run, amplitude=1.0, z0=50.0):
    """Frequency and S[point, i, j] from the run with port 1 driven and the run with port 2 driven.

    Every port is a source behind z0 ohm, and the undriven source is shorted.
    """
    frequency = port1_run[0]
    if len(port2_run[0]) != len(frequency) or not np.allclose(port2_run[0], frequency, rtol=1e-12, atol=0):
        raise RawError("the two runs of a range sweep different frequencies")

    s = np.empty((len(frequency), 2, 2), complex)
    for driven, (_, *voltages) in enumerate((port1_run, port2_run)):
        waves = [power_waves(voltage, (amplitude * (port == driven) - voltage) / z0, z0) for port, voltage in enumerate(voltages)]
        for port, (_, reflected) in enumerate(waves):
            s[:, port, driven] = reflected / waves[driven][0]
    return frequency, s


def delta(s):
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s):
    """Rollett's K at every point.

    Where S12*S21 is exactly zero the two-port is unilateral and K is infinite. K is then
    given as plus or minus UNILATERAL_K (1e9), with the sign of its numerator, so that it
    prints as a finite number and still fails K > 1 when the numerator is negative.
    """
    loop = np.abs(s[:, 0, 1] * s[:, 1, 0])
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta(s)) ** 2
    return np.where(loop > 0, numerator / (2 * np.where(loop > 0, loop, 1)), np.copysign(UNILATERAL_K, numerator))


# FIGURES

def _check_covers(frequency, low, high):
    margin = 1e-9 * high
    if frequency[0] > low + margin or frequency[-1] < high - margin:
        raise RawError(f"the sweep runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
                       f"and does not cover {low / 1e9:g} to {high / 1e9:g} GHz")


def at(frequency, values, point):
    """Complex values at one frequency, interpolated linearly between the two sweep points around it."""
    _check_covers(frequency, point, point)
    return np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag)


def window(frequency, values, low, high):
    """Real values at the sweep points from low to high, and interpolated at low and high themselves."""
    _check_covers(frequency, low, high)
    margin = 1e-9 * high
    inside = (frequency >= low - margin) & (frequency <= high + margin)
    return np.concatenate([values[inside], np.interp([low, high], frequency, values)])


def db(values):
    return 20 * np.log10(np.abs(values))


def phase_deg(values):
    return np.degrees(np.angle(values))


def step_db(high_db, low_db):
    return high_db - low_db


def phase_change_deg(high_deg, low_deg):
    return abs((high_deg - low_deg + 180) % 360 - 180)


def band(frequency, gain_db, drop=3.0):
    """Lower and upper edge of the contiguous range around the gain peak within drop dB of it."""
    peak = int(np.argmax(gain_db))
    floor = gain_db[peak] - drop
    low, high = peak, peak
    while low > 0 and gain_db[low - 1] >= floor:
        low -= 1
    while high < len(gain_db) - 1 and gain_db[high + 1] >= floor:
        high += 1
    return _crossing(frequency, gain_db, low, low - 1, floor), _crossing(frequency, gain_db, high, high + 1, floor)


def _crossing(frequency, gain_db, inside, outside, floor):
    if outside < 0 or outside >= len(gain_db):
        return frequency[inside]
    share = (gain_db[inside] - floor) / (gain_db[inside] - gain_db[outside])
    return frequency[inside] + share * (frequency[outside] - frequency[inside])


def check_distinct(runs):
    """Refuse any two runs with the same sweep and port voltages.

    When an analysis fails, ngspice's write saves the plot before it again, so a stale file is an
    exact copy of another run and would pass for a plausible sweep.
    """
    names = list(runs)
    for first, name in enumerate(names):
        for other in names[first + 1:]:
            if all(np.array_equal(mine, theirs) for mine, theirs in zip(runs[name], runs[other])):
                raise RawError(f"{name} and {other} hold the same sweep and voltages; an analysis that failed "
                               "leaves the plot before it, which write saves again")


def figures(folder, amplitude=1.0, z0=50.0):
    """The amplifier's figures from the four sparam runs in folder, in printing order."""
    folder = Path(folder)
    runs = {}
    for name in RANGES:
        for port in (1, 2):
            path = folder / f"sp_{name}_p{port}.raw"
            runs[path.name] = port_run(path)
    check_distinct(runs)

    ranges = {}
    for name in RANGES:
        ranges[name] = s_parameters(runs[f"sp_{name}_p1.raw"], runs[f"sp_{name}_p2.raw"], amplitude=amplitude, z0=z0)

    gain, phase, found = {}, {}, {}
    for name, (frequency, s) in ranges.items():
        s21 = at(frequency, s[:, 1, 0], CENTRE)
        gain[name], phase[name] = db(s21), phase_deg(s21)

    frequency, s = ranges["high"]
    low_edge, high_edge = band(frequency, db(s[:, 1, 0]))
    found["gain_high_db"] = gain["high"]
    found["band_low_ghz"] = low_edge / 1e9
    found["band_high_ghz"] = high_edge / 1e9
    found["step_db"] = step_db(gain["high"], gain["low"])
    found["phase_change_deg"] = phase_change_deg(phase["high"], phase["low"])

    for name, (frequency, s) in ranges.items():
        found[f"k_min_{name}"] = window(frequency, rollett_k(s), *SWEEP).min()
        found[f"delta_max_{name}"] = window(frequency, np.abs(delta(s)), *SWEEP).max()

    found["s11_max_db"] = max(window(frequency, db(s[:, 0, 0]), *MATCH_BAND).max() for frequency, s in ranges.values())
    return {name: float(value) for name, value in found.items()}


# OPERATING POINT

def statements(netlist):
    """The statements of a SPICE netlist, continuation lines joined, comments and blank lines dropped."""
    lines = []
    for line in netlist.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def instance(words):
    """Name, nodes and model of an instance statement given as its words, in lower case."""
    model = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
    return words[0].lower(), [word.lower() for word in words[1:model]], words[model].lower()


def subcircuit_instances(netlist, cell):
    """Name, nodes and model of every instance in one subcircuit of a SPICE netlist."""
    instances, inside, found = [], False, False
    for line in statements(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            instances.append(instance(words))
    if not found:
        raise RawError(f"the netlist has no subcircuit {cell}")
    return instances


def ce_devices(netlist, cell):
    """The npn13G2 instances of a stage with their base on IN and their emitter on GND.

    Extraction renumbers the devices of a drawn cell, so they are found by their ports, whose names
    both views keep.
    """
    devices = [name for name, nodes, model in subcircuit_instances(netlist, cell)
               if model == "npn13g2" and len(nodes) >= 3 and nodes[1:3] == ["in", "gnd"]]
    if not devices:
        raise RawError(f"{cell} has no npn13G2 with its base on IN and its emitter on GND")
    return devices


def operating_point(folder, name):
    """CE collector currents (mA), their mean junction temperature rise (K) and the VCC pin current (mA).

    The run writes its operating point with device currents (.options savecurrents) to name, and
    signoff leaves the netlist of the cells beside it in cells.spice.
    """
    folder = Path(folder)
    plots = [plot for plot in read_raw(folder / name) if plot.name.lower() == "operating point"]
    if len(plots) != 1:
        raise RawError(f"{folder / name}: {len(plots)} operating points, not one")
    try:
        netlist = (folder / "cells.spice").read_text()
    except OSError as error:
        raise RawError(f"{folder / 'cells.spice'}: {error.strerror}") from None

    def value(vector_name):
        values = vector(plots[0], vector_name).real
        if len(values) != 1 or not np.isfinite(values[0]):
            raise RawError(f"{folder / name}: {vector_name} is not one finite value")
        return float(values[0])

    found = {}
    for stage, cell, path in CE_STAGES:
        devices = ce_devices(netlist, cell)
        found[f"ce_{stage}_ma"] = sum(value(f"i(@q.{path}.{device}.qnpn13g2[ic])") for device in devices) * 1e3
        found[f"rise_{stage}_k"] = float(np.mean([value(f"v({path}.{device}.t)") for device in devices]))
    found["supply_ma"] = value("i(lbond_vcc)") * 1e3
    return found


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m molvga.rf", description="Figures of the sparam runs and operating points.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--amplitude", type=float, default=1.0, help="AC amplitude of the driven source, V")
    parser.add_argument("--z0", type=float, default=50.0, help="port resistance, ohm")
    parser.add_argument("--op", help="raw file of the operating point with device currents, for the CE currents")
    parser.add_argument("--op-only", action="store_true", help="print the operating point figures alone")
    options = parser.parse_args(argv)
    if not options.dir:
        print("error: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    if options.op_only and not options.op:
        print("error: --op-only needs --op", file=sys.stderr)
        return 2

    try:
        found = {} if options.op_only else figures(options.dir, options.amplitude, options.z0)
        if options.op:
            found.update(operating_point(options.dir, options.op))
    except RawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not all(np.isfinite(list(found.values()))):
        print(f"error: not finite: {', '.join(name for name, value in found.items() if not np.isfinite(value))}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
