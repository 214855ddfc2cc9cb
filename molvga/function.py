import argparse
import os
import sys
from pathlib import Path

import numpy as np

from molvga.rf import RawError, bare_name, read_raw, vector

TONE = 60e9
RAW = "function.raw"
PAIRS = 8
REQUIRED = ("time", "rfout", "i(vsupply)", "i(vlogic)", "vcc_pad", "vddd_pad",
            "xdut.vhi", "xdut.vlo", "xdut.vcb1", "xdut.xout.e1", "xdut.xin.cc", "vce_ce_out", "vce_ce_in",
            *(f"base_{side}{pair}" for side in ("signal", "dump") for pair in range(1, PAIRS + 1)))


# WAVEFORMS

def load(path):
    """The one transient plot of the function run, as real arrays by lower-case name."""
    plots = [plot for plot in read_raw(path) if any(name.lower() == "time" for name in plot.vectors)]
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} transient plots, not one")
    plot = plots[0]
    for name in REQUIRED:
        vector(plot, name)
    waves = {bare_name(name): np.real(values) for name, values in plot.vectors.items()}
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


def amplitude(time, values, window, frequency=TONE):
    """Peak amplitude of the tone in values, from a Fourier integral over whole periods."""
    start, end = window
    grid = np.linspace(start, end, 4001)
    samples = np.interp(grid, time, values)[:-1]
    phasor = 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid[:-1]))
    return float(abs(phasor))


def gain_db(time, output, window, source_amplitude):
    """Transducer gain as 20·log10(2·Vout/Vsource), the same measure as S21 between 50 ohm ports."""
    return 20 * np.log10(2 * amplitude(time, output, window) / source_amplitude)


# FIGURES

def figures(folder, off, high, low, periods, source_amplitude):
    plot, waves = load(Path(folder) / RAW)
    time = waves["time"]
    windows = {name: period_window(time, start, periods) for name, start in (("off", off), ("high", high), ("low", low))}

    def wave(name):
        return np.real(vector(plot, name))

    found = {}
    for name in ("high", "low", "off"):
        found[f"gain_{name}_db"] = gain_db(time, wave("rfout"), windows[name], source_amplitude)
    found["step_db"] = found["gain_high_db"] - found["gain_low_db"]
    found["off_vs_low_db"] = found["gain_off_db"] - found["gain_low_db"]

    power = -wave("vcc_pad") * wave("i(vsupply)") - wave("vddd_pad") * wave("i(vlogic)")
    found["pdc_mw"] = 1e3 * max(mean(time, power, windows[name]) for name in ("high", "low"))

    collector_emitter = {name[4:]: values for name, values in waves.items() if name.startswith("vce_")}
    if not collector_emitter:
        raise RawError("no vce_* vectors in the run")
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
    return found, vce


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m molvga.function", description="Figures of the function run.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--off", type=float, required=True, help="start of the window with VDDD absent, s")
    parser.add_argument("--high", type=float, required=True, help="start of the high-range window, s")
    parser.add_argument("--low", type=float, required=True, help="start of the low-range window, s")
    parser.add_argument("--periods", type=int, default=30, help="window length in periods of the tone")
    parser.add_argument("--source", type=float, required=True, help="open-circuit tone amplitude, V")
    options = parser.parse_args(argv)
    if not options.dir:
        print("error: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        found, vce = figures(options.dir, options.off, options.high, options.low, options.periods, options.source)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
