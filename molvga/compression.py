import argparse
import os
import re
import shlex
import sys
from pathlib import Path

import numpy as np

from molvga.function import amplitude, mean, period_window, phasor
from molvga.raw import RawError, read_raw, vector
from molvga.runs import RunsError, header, judge_sim, load_config, markdown, read_run, read_sim

FAILED = "failed"  # the output cell of a level whose run failed, read back by molvga.plots

RAW = "compression.raw"
BENCH = "compression"
LOAD = 50.0
TONE_SHARE = 0.5  # least share of the AC power in a window that the 60 GHz tone must carry
SOURCE_TOLERANCE_DB = 0.1  # source tone in the raw file against the swept level
SMALL_SIGNAL_LEVELS = 3
SMALL_SIGNAL_SPREAD_DB = 0.1
COMPRESSION_DB = 1.0
FIGURES = ("pin_dbm", "pout_dbm", "gain_db", "settle_db", "supply_ma")
MODEL_BENCH = "model"
MODEL_FIGURE = "op1db_dbm"
NETLIST = "cells.spice"
EXTRACTED = "* molvga_out, extracted by Magic"  # the line that signoff writes above an extracted cell
LEVEL_FOLDER = re.compile(r"^(\w+?)_pin_dbm_(-?\d+(?:\.\d+)?)$")


# ONE LEVEL

def load(path):
    """Time, source, output and supply current of the one transient plot in a compression run."""
    plots = [plot for plot in read_raw(path) if any(name.lower() == "time" for name in plot.vectors)]
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} transient plots, not one")
    plot = plots[0]
    waves = {name: np.real(vector(plot, name)) for name in ("time", "tone_source", "rfout", "i(vsupply)")}
    if len(waves["time"]) < 2 or np.any(np.diff(waves["time"]) <= 0):
        raise RawError(f"{path}: time does not rise")
    if not all(np.isfinite(values).all() for values in waves.values()):
        raise RawError(f"{path}: NaN or infinite values")
    return waves


def tone_share(time, values, window):
    """Share of the AC power of values in the window that the tone carries (1 for a pure tone)."""
    start, end = window
    grid = np.linspace(start, end, 4001)[:-1]
    samples = np.interp(grid, time, values)
    power = np.mean((samples - np.mean(samples)) ** 2)
    if power == 0:
        return 0.0
    return amplitude(time, values, window) ** 2 / 2 / power


def level(path, pin_dbm, early, late, periods):
    """Figures of one level, from the tone in the late window and its change since the early window.

    The input power is the swept level. The source tone in the raw file must agree with it, but reads
    slightly low, because linear interpolation between the time points loses some of every tone; the
    loss is the same on the output, so it drops out of the gain.
    """
    waves = load(path)
    time = waves["time"]
    windows = {"early": period_window(time, early, periods), "late": period_window(time, late, periods)}
    if windows["early"][1] > windows["late"][0]:
        raise RawError("the early window runs into the late one")
    for name in ("tone_source", "rfout"):
        for window, span in windows.items():
            share = tone_share(time, waves[name], span)
            if share < TONE_SHARE:
                raise RawError(f"{path}: no 60 GHz tone on {name} in the {window} window "
                               f"(it carries {share:.3g} of the AC power)")

    def gain(window):
        return 20 * np.log10(2 * abs(phasor(time, waves["rfout"], window)) / abs(phasor(time, waves["tone_source"], window)))

    source = amplitude(time, waves["tone_source"], windows["late"])
    delivered = 10 * np.log10(source ** 2 / (8 * LOAD)) + 30
    if abs(delivered - pin_dbm) > SOURCE_TOLERANCE_DB:
        raise RawError(f"{path}: the source tone is {delivered:.3f} dBm, not {pin_dbm:g} dBm")
    found = {"pin_dbm": pin_dbm, "gain_db": gain(windows["late"])}
    found["pout_dbm"] = found["pin_dbm"] + found["gain_db"]
    found["settle_db"] = found["gain_db"] - gain(windows["early"])
    found["supply_ma"] = -1e3 * mean(time, waves["i(vsupply)"], windows["late"])
    return {name: found[name] for name in FIGURES}


# SWEEP

def compression_point(levels, gains):
    """Input and output 1 dB points and the small-signal gain of one corner's sweep.

    levels and gains hold the levels that ran, in rising order. The small-signal gain is the mean of
    the lowest levels. The 1 dB point is interpolated linearly in gain between the two levels around
    the first fall of COMPRESSION_DB below it; a sweep that never falls that far has no point.
    """
    levels = np.asarray(levels, float)
    gains = np.asarray(gains, float)
    found = {"small_signal_db": np.nan, "spread_db": np.nan, "input_dbm": np.nan, "output_dbm": np.nan,
             "between": None, "reason": ""}
    if len(levels) < SMALL_SIGNAL_LEVELS:
        found["reason"] = f"fewer than {SMALL_SIGNAL_LEVELS} levels ran, so the small-signal gain is not known"
        return found
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    lowest = gains[:SMALL_SIGNAL_LEVELS]
    found["small_signal_db"] = float(np.mean(lowest))
    found["spread_db"] = float(np.ptp(lowest))
    if found["spread_db"] > SMALL_SIGNAL_SPREAD_DB:
        found["reason"] = (f"the gain of the {SMALL_SIGNAL_LEVELS} lowest levels spreads over {found['spread_db']:.3f} dB, "
                           f"more than {SMALL_SIGNAL_SPREAD_DB} dB, so the small-signal gain is not established")
        return found

    target = found["small_signal_db"] - COMPRESSION_DB
    below = np.flatnonzero(gains <= target)
    if len(below) == 0:
        found["reason"] = (f"the gain never falls {COMPRESSION_DB:g} dB below the small-signal gain, and the highest level "
                           f"that ran, {levels[-1]:g} dBm, is compressed by {found['small_signal_db'] - gains[-1]:.3f} dB")
        return found
    index = below[0]
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    found["input_dbm"] = float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
    found["output_dbm"] = found["input_dbm"] + target
    found["between"] = (float(levels[index - 1]), float(levels[index]))
    return found


def bracket_point(levels, gains, small_signal_db, model_output_dbm):
    """The output 1 dB point from a short bracket of levels, and its distance from the model's.

    levels and gains hold the bracket's levels in rising order and the gain at each, and
    small_signal_db the gain at a small-signal level run with them. Inside the bracket the point is
    interpolated as compression_point does it. A point outside cannot be placed, so the distance
    is then given as the bracket's half-width plus how far beyond its edge the compression of the
    two nearest levels, extended in a straight line, reaches 1 dB. That is at least the
    half-width, and so reads as a miss of any limit below it.
    """
    levels = np.asarray(levels, float)
    gains = np.asarray(gains, float)
    if len(levels) < 2 or len(gains) != len(levels):
        raise ValueError("a bracket needs at least two levels, each with its gain")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    if not (np.all(np.isfinite(gains)) and np.isfinite(small_signal_db) and np.isfinite(model_output_dbm)):
        raise ValueError("a gain or the model's point is not finite")

    compression = small_signal_db - gains
    half_width = (levels[-1] - levels[0]) / 2
    found = {"input_dbm": np.nan, "output_dbm": np.nan, "error_db": np.nan, "inside": False}
    above = np.flatnonzero(compression >= COMPRESSION_DB)
    if len(above) and above[0] > 0:
        index = above[0]
        fraction = (COMPRESSION_DB - compression[index - 1]) / (compression[index] - compression[index - 1])
        found["input_dbm"] = float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
        found["output_dbm"] = found["input_dbm"] + small_signal_db - COMPRESSION_DB
        found["error_db"] = abs(found["output_dbm"] - model_output_dbm)
        found["inside"] = True
        return found

    pair = slice(0, 2) if len(above) else slice(-2, None)
    slope = float(np.diff(compression[pair])[0] / np.diff(levels[pair])[0])
    edge = compression[0] if len(above) else compression[-1]
    beyond = abs(COMPRESSION_DB - edge) / slope if slope > 0 else 0.0
    found["error_db"] = float(half_width + beyond)
    return found


def level_runs(folder, corner, levels):
    """Every swept level of one corner with its run, a run that has no folder given as lost."""
    bench_folder = Path(folder) / "spec" / BENCH
    if not bench_folder.is_dir():
        raise RunsError(f"{bench_folder} is missing")
    found = {}
    for path in bench_folder.iterdir():
        match = LEVEL_FOLDER.match(path.name)
        if path.is_dir() and match and match[1] == corner:
            found[float(match[2])] = path
    unexpected = sorted(set(found) - set(levels))
    if unexpected:
        raise RunsError(f"{bench_folder} holds levels outside the sweep: {', '.join(f'{value:g}' for value in unexpected)}")

    runs = []
    for value in levels:
        if value not in found:
            runs.append((value, None, "no run folder"))
            continue
        run = read_run(found[value])
        missing = [name for name in FIGURES if name not in run.figures]
        failure = run.failure or (f"no {', '.join(missing)}" if missing else "")
        if not failure and abs(run.figures["pin_dbm"] - value) > 1e-3:
            failure = f"the run gives its level as {run.figures['pin_dbm']:g} dBm, not {value:g} dBm"
        if not failure and not extracted(found[value] / NETLIST):
            failure = f"molvga_out is not extracted in {NETLIST}"
        runs.append((value, run, failure))
    return runs


def extracted(netlist):
    try:
        return EXTRACTED in netlist.read_text(errors="replace").splitlines()
    except OSError:
        return False


def fixed(value, decimals):
    return f"{round(value, decimals) + 0.0:.{decimals}f}" if np.isfinite(value) else "n/a"


def windows(config):
    """Starts of the early and late windows and their length in periods, from the bench's post script."""
    posts = [bench.get("post", "") for data in load_config(config) for bench in data.get("bench", [])
             if bench.get("name") == BENCH]
    if len(posts) != 1:
        raise RunsError(f"{config} defines the {BENCH} bench {len(posts)} times")
    words = shlex.split(posts[0])
    if "level" not in words:
        raise RunsError(f"the post script of the {BENCH} bench is not 'molvga.compression level': {posts[0]}")
    try:
        options = parser().parse_args(words[words.index("level"):])
    except SystemExit:
        raise RunsError(f"the post script of the {BENCH} bench cannot be read: {posts[0]}") from None
    return options.early, options.late, options.periods


def model_points(folder, corners):
    """The model's output 1 dB point at each corner from its signoff sim, or why there is none.

    Only the runs are read. A row that the model misses, or one that signoff sim judges at a corner
    outside its own (op1db_agreement beyond tt), is not a failed run.
    """
    folder = Path(folder)
    command, _, status, _ = read_sim(folder)
    points = {}
    for corner in corners:
        run_folder = folder / "spec" / MODEL_BENCH / corner
        if not run_folder.is_dir():
            points[corner] = (np.nan, "no run folder")
            continue
        run = read_run(run_folder)
        failure = run.failure or ("" if MODEL_FIGURE in run.figures else f"no {MODEL_FIGURE}")
        points[corner] = (np.nan, failure) if failure else (run.figures[MODEL_FIGURE], "")
    failures = [] if status in (0, 1) else [f"signoff sim exited {status}"]
    return command, points, failures


def record(folders, levels, config, model):
    """The compression record and whether every level of every corner, and the model at each, gave its figures."""
    levels = sorted(set(levels))
    early, late, periods = windows(config)
    commands, corners, failures = [], [], []
    for folder in map(Path, folders):
        command, _, status, table = read_sim(folder)
        commands.append(command)
        judged = judge_sim(status, table)
        corner = folder.name
        runs = level_runs(folder, corner, levels)
        corners.append((corner, runs))
        failures += [[corner, f"{value:g} dBm", failure] for value, _, failure in runs if failure]
        failures += [[corner, "", failure] for failure in judged.failures]

    model_command, model_found, model_failures = model_points(model, [folder.name for folder in map(Path, folders)])
    commands.append(model_command)
    failures += [[corner, "model", failure] for corner, (_, failure) in model_found.items() if failure]
    failures += [["", "model", failure] for failure in model_failures]

    lines = header("Gain compression at 60 GHz, high range", "compression", commands)
    lines += [f"Each level is one transient of the whole amplifier on transistors, with molvga_out drawn and "
              f"extracted, between a 50 ohm source and a 50 ohm load. The tone is ramped on from the operating point "
              f"and held. The level is the available power of the source, and the output power and the transducer "
              f"gain 20·log10(2·|Vout|/Vsource) are those of the 60 GHz tone over {periods} periods from "
              f"{late * 1e9:g} ns. The settling figure is that gain less the gain over {periods} periods from "
              f"{early * 1e9:g} ns. It shows how far the bias network and self-heating still moved the output, and it "
              f"is negative where the gain was still falling. The VCC current is the mean over the late window.", ""]

    summary = []
    for corner, runs in corners:
        ran = [(value, run) for value, run, failure in runs if not failure]
        point = compression_point([value for value, _ in ran], [run.figures["gain_db"] for _, run in ran])
        rows = []
        for value, run, failure in runs:
            if failure:
                rows.append([f"{value:g}", FAILED, "", "", "", ""])
                continue
            figures = run.figures
            rows.append([f"{value:g}", fixed(figures["pout_dbm"], 2), fixed(figures["gain_db"], 3),
                         fixed(point["small_signal_db"] - figures["gain_db"], 3), fixed(figures["settle_db"], 3),
                         fixed(figures["supply_ma"], 2)])
        lines += [f"## {corner}", ""]
        lines += markdown(["Available input (dBm)", "Output (dBm)", "Gain (dB)", "Compression (dB)", "Settling (dB)",
                           "VCC current (mA)"], rows) + [""]

        if np.isfinite(point["small_signal_db"]):
            lines.append(f"The small-signal gain is {point['small_signal_db']:.2f} dB, the mean of the "
                         f"{SMALL_SIGNAL_LEVELS} lowest levels that ran, which lie within {point['spread_db']:.3f} dB "
                         f"of each other.")
        if point["between"]:
            low, high = point["between"]
            settle = max(abs(run.figures["settle_db"]) for value, run in ran if value <= high)
            lines.append(f"The gain is {COMPRESSION_DB:g} dB below it at an input of {point['input_dbm']:.2f} dBm, "
                         f"interpolated between {low:g} and {high:g} dBm, so the output 1 dB compression point is "
                         f"{point['output_dbm']:.2f} dBm. Up to {high:g} dBm the settling figure is at most "
                         f"{settle:.3f} dB in magnitude.")
        else:
            lines.append(f"No 1 dB compression point is given, because {point['reason']}.")
        lines.append("")
        modelled = model_found[corner][0]
        summary.append([corner, fixed(point["small_signal_db"], 2), fixed(point["input_dbm"], 2),
                        fixed(point["output_dbm"], 2), fixed(modelled, 2), fixed(modelled - point["output_dbm"], 2)])

    lines += ["## Compression points", "",
              "The specification holds the output 1 dB compression point of the model to at least 4 dBm. The "
              "transistor-level point of each corner is set beside the model's (`op1db_dbm` of the model bench at "
              "the same corner), and the last column is the model less the transistors.", ""]
    lines += markdown(["Corner", "Small-signal gain (dB)", "Input 1 dB point (dBm)", "Output 1 dB point (dBm)",
                       "Model output 1 dB point (dBm)", "Model less transistors (dB)"], summary)
    lines += ["", "## Failed runs", ""]
    lines += markdown(["Corner", "Level", "Failure"], failures) if failures else ["None."]
    return "\n".join(lines) + "\n", not failures


# COMMAND LINE

def parser():
    parser = argparse.ArgumentParser(prog="python3 -m molvga.compression", description="Gain compression at 60 GHz.")
    commands = parser.add_subparsers(dest="command", required=True)
    level_command = commands.add_parser("level", help="figures of one run, for the bench's post script")
    level_command.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    level_command.add_argument("--pin", default=os.environ.get("SIGNOFF_PIN_DBM"),
                               help="available input power in dBm (default $SIGNOFF_PIN_DBM)")
    level_command.add_argument("--early", type=float, required=True, help="start of the early window, s")
    level_command.add_argument("--late", type=float, required=True, help="start of the late window, s")
    level_command.add_argument("--periods", type=int, required=True, help="window length in periods of the tone")
    record_command = commands.add_parser("record", help="record of the sweep; exit 1 when a run failed")
    record_command.add_argument("folders", nargs="+",
                                help="the --out folder of each corner's signoff sim, named after the corner")
    record_command.add_argument("--levels", required=True, help="the swept levels in dBm, with commas between them")
    record_command.add_argument("--config", required=True, help="the configuration that defines the bench")
    record_command.add_argument("--model", required=True, help="the --out folder of the model bench's signoff sim")
    return parser


def main(argv=None):
    options = parser().parse_args(argv)

    if options.command == "level":
        if not options.dir or options.pin is None:
            print("error: give --dir and --pin, or set SIGNOFF_DIR and SIGNOFF_PIN_DBM", file=sys.stderr)
            return 2
        try:
            found = level(Path(options.dir) / RAW, float(options.pin), options.early, options.late, options.periods)
        except ValueError:
            print(f"error: input power {options.pin!r} is not a number", file=sys.stderr)
            return 2
        except RawError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        if not all(np.isfinite(list(found.values()))):
            print("error: a figure is not finite", file=sys.stderr)
            return 1
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        return 0

    try:
        levels = [float(value) for value in options.levels.split(",")]
    except ValueError:
        print(f"error: --levels {options.levels!r} is not a list of numbers", file=sys.stderr)
        return 2
    try:
        text, complete = record(options.folders, levels, options.config, options.model)
    except RunsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
