import argparse
import os
import sys
from pathlib import Path

import numpy as np

from molvga.raw import RawError, bare_name, read_raw, vector
from molvga.rf import ce_devices, subcircuit_instances

TONE = 60e9
RAW = "function.raw"
OPERATING_POINT = "function_op.raw"
NETLIST = "cells.spice"
OUTPUT_STAGE = ("molvga_out", "xdut.xout")
PAIRS = 8
REQUIRED = ("time", "rfout", "range", "i(vsupply)", "i(vlogic)", "vcc_pad", "vddd_pad",
            "xdut.vhi", "xdut.vlo", "xdut.vcb1", "xdut.xout.e1", "xdut.xin.cc", "vce_ce_out", "vce_ce_in",
            *(f"base_{side}{pair}" for side in ("signal", "dump") for pair in range(1, PAIRS + 1)))
SETTLE_DB = 0.1
SETTLE_DEG = 1.0
CARRYING = 0.1  # a device carries current above this fraction of its highest settled current


# WAVEFORMS

def load(path):
    """The one transient plot of the function run, as real arrays by lower-case name."""
    plots = [plot for plot in read_raw(path) if any(name.lower() == "time" for name in plot.vectors)]
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} transient plots, not one")
    plot = plots[0]
    for name in REQUIRED:
        vector(plot, name)
    # ngspice writes a vector made from device currents as i(NAME)
    waves = {}
    for name, values in plot.vectors.items():
        name = bare_name(name)
        if name.startswith("i(ic_") and name.endswith(")"):
            name = name[2:-1]
        waves[name] = np.real(values)
    time = waves["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise RawError(f"{path}: time does not rise")
    if not all(np.isfinite(values).all() for values in waves.values()):
        raise RawError(f"{path}: NaN or infinite values")
    return plot, waves


def period_window(time, start, periods, frequency=TONE):
    """Start and end of a window of whole periods of the tone, which must lie inside the run."""
    end = start + periods / frequency
    if start < time[0] or end > time[-1]:
        raise RawError(f"window {start:.4g} to {end:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return start, end


def mean(time, values, window):
    """Time average over the window, with the samples resampled onto a fine even grid."""
    start, end = window
    grid = np.linspace(start, end, 4001)
    return float(np.mean(np.interp(grid, time, values)[:-1]))


def phasor(time, values, window, frequency=TONE, points=4000):
    """Complex amplitude of the tone in values, from a Fourier integral over whole periods."""
    start, end = window
    grid = np.linspace(start, end, points + 1)[:-1]
    samples = np.interp(grid, time, values)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))


def amplitude(time, values, window, frequency=TONE):
    """Peak amplitude of the tone in values."""
    return abs(phasor(time, values, window, frequency))


def gain_db(time, output, window, source_amplitude):
    """Transducer gain as 20·log10(2·Vout/Vsource), the same measure as S21 between 50 ohm ports."""
    return 20 * np.log10(2 * amplitude(time, output, window) / source_amplitude)


# RANGE EDGES

def edges(time, values):
    """Times and directions (+1 rising, -1 falling) where values cross half their highest level."""
    half = 0.5 * np.max(values)
    above = values > half
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (half - values[index]) / (values[index + 1] - values[index])
        found.append((float(time[index] + fraction * (time[index + 1] - time[index])), 1 if above[index + 1] else -1))
    return found


def settling(time, output, edge, span, reference, frequency=TONE):
    """Time from the edge until the tone stays within SETTLE_DB and SETTLE_DEG of the reference phasor.

    The tone is read one period at a time over span after the edge. A tone still outside a tolerance in
    the last two periods of the span has not settled: its figure is the whole span, a lower bound,
    listed in unsettled, so that its row misses rather than passes.
    """
    period = 1 / frequency
    count = int(round(span / period))
    if edge + count * period > time[-1]:
        raise RawError(f"settling span after the edge at {edge:.4g} s runs past the end of the run")
    gain_error = np.empty(count)
    phase_error = np.empty(count)
    for k in range(count):
        start = edge + k * period
        value = phasor(time, output, (start, start + period), frequency, points=200)
        if value == 0:
            raise RawError(f"no tone {start:.4g} s after a RANGE edge")
        ratio = value / reference
        gain_error[k] = 20 * np.log10(abs(ratio))
        phase_error[k] = np.degrees(np.angle(ratio))

    found = {}
    unsettled = []
    for name, error, tolerance in (("gain", gain_error, SETTLE_DB), ("phase", phase_error, SETTLE_DEG)):
        outside = np.flatnonzero(np.abs(error) > tolerance)
        if len(outside) and outside[-1] >= count - 2:
            unsettled.append(name)
            found[name] = count * period
        else:
            found[name] = (outside[-1] + 1) * period if len(outside) else 0.0
    return found, unsettled


def power_up_vce(time, waves, end, settled):
    """Highest Vce of any device while it carries more than CARRYING of its settled current, before end.

    settled maps each device to its highest mean collector current over the settled windows.
    Returns the Vce, the device and the time.
    """
    inside = time <= end
    worst = (-np.inf, None, None)
    for name, current in settled.items():
        if current <= 0:
            raise RawError(f"{name} carries no current in any settled window")
        carrying = inside & (waves[f"ic_{name}"] > CARRYING * current)
        if np.any(carrying):
            index = np.flatnonzero(carrying)[np.argmax(waves[f"vce_{name}"][carrying])]
            if waves[f"vce_{name}"][index] > worst[0]:
                worst = (float(waves[f"vce_{name}"][index]), name, float(time[index]))
    if worst[1] is None:
        raise RawError("no device carries current during power-up")
    return worst


def heating(folder):
    """Mean junction temperature rise (K) of the output CE devices and of their mirror reference.

    Extraction renumbers the devices of the drawn output stage, so they are found by their ports in
    the run's netlist, and their thermal nodes are read from the operating point, which keeps every node.
    """
    folder = Path(folder)
    plots = [plot for plot in read_raw(folder / OPERATING_POINT) if plot.name.lower() == "operating point"]
    if len(plots) != 1:
        raise RawError(f"{folder / OPERATING_POINT}: {len(plots)} operating points, not one")
    try:
        netlist = (folder / NETLIST).read_text()
    except OSError as error:
        raise RawError(f"{folder / NETLIST}: {error.strerror}") from None
    cell, path = OUTPUT_STAGE
    references = [name for name, nodes, model in subcircuit_instances(netlist, cell)
                  if model == "npn13g2" and nodes[:1] == ["refc"]]
    if not references:
        raise RawError(f"{cell} has no npn13G2 with its collector on refc")

    def rise(devices):
        values = [np.real(vector(plots[0], f"{path}.{device}.t")) for device in devices]
        if any(len(value) != 1 or not np.isfinite(value[0]) for value in values):
            raise RawError(f"{folder / OPERATING_POINT}: a thermal node is not one finite value")
        return float(np.mean([value[0] for value in values]))

    return {"heating_ce_out_k": rise(ce_devices(netlist, cell)), "heating_ref_out_k": rise(references)}


# FIGURES

def figures(folder, off, high, low, again, periods, source_amplitude, span):
    plot, waves = load(Path(folder) / RAW)
    time = waves["time"]
    starts = (("off", off), ("high", high), ("low", low), ("again", again))
    windows = {name: period_window(time, start, periods) for name, start in starts}

    def wave(name):
        return np.real(vector(plot, name))

    found = {}
    notes = []
    for name in ("high", "low", "off"):
        found[f"gain_{name}_db"] = gain_db(time, wave("rfout"), windows[name], source_amplitude)
    found["step_db"] = found["gain_high_db"] - found["gain_low_db"]
    found["off_vs_low_db"] = found["gain_off_db"] - found["gain_low_db"]

    power = -wave("vcc_pad") * wave("i(vsupply)") - wave("vddd_pad") * wave("i(vlogic)")
    found["pdc_mw"] = 1e3 * max(mean(time, power, windows[name]) for name in ("high", "low"))
    for name in ("high", "low"):
        found[f"supply_{name}_ma"] = -1e3 * mean(time, wave("i(vsupply)"), windows[name])

    collector_emitter = {name[4:]: values for name, values in waves.items() if name.startswith("vce_")}
    if not collector_emitter:
        raise RawError("no vce_* vectors in the run")
    unpaired = sorted(name for name in collector_emitter if f"ic_{name}" not in waves)
    if unpaired:
        raise RawError(f"no collector current for {', '.join(unpaired)}")
    vce = {name: max(mean(time, values, windows[window]) for window in ("high", "low"))
           for name, values in collector_emitter.items()}
    found["vce_max_v"] = max(vce.values())
    for name in ("ce_out", "ce_in"):
        if name in vce:
            found[f"vce_{name}_v"] = vce[name]

    found["emitter_out_v"] = mean(time, wave("xdut.xout.e1"), windows["high"])
    found["emitter_in_v"] = mean(time, wave("xdut.xin.cc"), windows["high"])
    for rail in ("vhi", "vlo", "vcb1"):
        found[f"{rail}_v"] = mean(time, wave(f"xdut.{rail}"), windows["high"])

    bases = {name: values for name, values in waves.items() if name.startswith("base_")}
    if not bases:
        raise RawError("no base_* vectors in the run")
    vhi, vlo = (mean(time, wave(f"xdut.{rail}"), windows["off"]) for rail in ("vhi", "vlo"))
    errors = [min(abs(level - vhi), abs(level - vlo)) for level in (mean(time, values, windows["off"]) for values in bases.values())]
    found["base_error_off_mv"] = 1e3 * max(errors)

    # range edges
    changes = [(moment, direction) for moment, direction in edges(time, wave("range")) if moment > off]
    if sorted(direction for _, direction in changes) != [-1, 1]:
        raise RawError(f"{len(changes)} RANGE edges after VDDD is applied, not one falling and one rising")
    output = wave("rfout")
    gap = wave("xdut.vhi") - wave("xdut.vlo")
    for moment, direction in changes:
        name, target = ("fall", "low") if direction < 0 else ("rise", "again")
        if not moment + span <= windows[target][0]:
            raise RawError(f"the {name} settling span overlaps the {target} window")
        settled, unsettled = settling(time, output, moment, span, phasor(time, output, windows[target]))
        found[f"settle_gain_{name}_ns"] = 1e9 * settled["gain"]
        found[f"settle_phase_{name}_ns"] = 1e9 * settled["phase"]
        for quantity in unsettled:
            notes.append(f"{quantity} not settled {1e9 * span:.3g} ns after the RANGE {name}; "
                         f"settle_{quantity}_{name}_ns is the span, a lower bound")
        during = (time >= moment) & (time <= moment + span)
        found[f"rail_gap_{name}_mv"] = 1e3 * float(np.min(gap[during]))
    for quantity in ("gain", "phase"):
        found[f"settle_{quantity}_ns"] = max(found[f"settle_{quantity}_{name}_ns"] for name in ("fall", "rise"))

    # power-up
    settled = {name: max(mean(time, waves[f"ic_{name}"], windows[window]) for window in ("off", "high", "low"))
               for name in collector_emitter}
    found["power_up_vce_v"], device, moment = power_up_vce(time, waves, windows["off"][0], settled)

    found.update(heating(folder))
    return found, vce, (device, moment), notes


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m molvga.function", description="Figures of the function run.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--off", type=float, required=True, help="start of the window with VDDD absent, s")
    parser.add_argument("--high", type=float, required=True, help="start of the high-range window, s")
    parser.add_argument("--low", type=float, required=True, help="start of the low-range window, s")
    parser.add_argument("--again", type=float, required=True, help="start of the window back in the high range, s")
    parser.add_argument("--settle", type=float, required=True, help="span read after each RANGE edge, s")
    parser.add_argument("--periods", type=int, default=30, help="window length in periods of the tone")
    parser.add_argument("--source", type=float, required=True, help="open-circuit tone amplitude, V")
    options = parser.parse_args(argv)
    if not options.dir:
        print("error: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        found, vce, (device, moment), notes = figures(options.dir, options.off, options.high, options.low,
                                                      options.again, options.periods, options.source, options.settle)
    except RawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not all(np.isfinite(list(found.values()))):
        print("error: a figure is not finite", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    worst = max(vce, key=vce.get)
    print(f"# highest Vce: {worst} at {vce[worst]:.4f} V")
    print(f"# highest Vce while carrying current at power-up: {device} at {1e9 * moment:.1f} ns")
    for note in notes:
        print(f"# {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
