import argparse
import csv
import io
import re
import shlex
import sys
import textwrap
from collections import Counter
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

from molvga import compression as sweep, function, rf, runs  # noqa: E402
from molvga.raw import RawError, read_raw, vector  # noqa: E402
from molvga.touchstone import EXTRACTED, RunFailed, corner_runs, corner_sparameters  # noqa: E402

DPI = 150
PALETTE = 128
WIDTH = 7.5  # inches, a text column with margins
LABEL_SPACE = 0.62  # inches under the axes for tick and axis labels
FOOTER_LINE = 0.1  # inches a line of 6 pt
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green", "ff_hot": "tab:purple"}
RANGE_STYLES = {"high": "-", "low": "--"}
STEP_BAND = (56e9, 64e9)
COMPRESSION_COLUMNS = ["pin_dbm", "pout_dbm", "gain_db"]
SAMPLE_SECTION = "## Every sample"
SETTLE_BEFORE = 2e-9
SETTLE_AFTER = 7.3e-9  # the bench gates the tone off 7.5 ns after each edge
SLIDE = 0.1  # window step in periods
NO_TONE_DB = 20  # a window this far below the settled gain holds no tone


class PlotError(Exception):
    """An input of a figure that is missing or cannot be read."""


# READING

def mismatch_samples(path):
    """Header commands, the per-sample figures as arrays, and the samples that failed, from a mismatch record.

    A failed sample reads n/a in every column; it is left out of the arrays and returned by number.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    title = re.match(r"# Mismatch of the \w+ bench at \w+, (\d+) samples\n", text)
    if not title:
        raise PlotError(f"{path}: not a mismatch record")
    expected = int(title[1])
    commands = re.findall(r"(?m)^    (signoff sim .*)$", text)
    if not commands:
        raise PlotError(f"{path}: names no signoff sim command")
    if text.count(f"\n{SAMPLE_SECTION}\n") != 1:
        raise PlotError(f"{path}: no '{SAMPLE_SECTION}' section")

    section = text.split(f"\n{SAMPLE_SECTION}\n")[1].split("\n## ")[0]
    lines = [line for line in section.splitlines() if line.startswith("|")]
    head = ["Sample", *runs.SAMPLE_FIGURES]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip().strip("|").split("|")] != head:
        raise PlotError(f"{path}: the sample table does not have the columns {', '.join(head)}")

    values, failed, numbers = {name: [] for name in runs.SAMPLE_FIGURES}, [], []
    for cells in runs.table_rows("\n".join(lines)):
        try:
            if len(cells) != len(head):
                raise ValueError
            sample = int(cells[0])
            if all(cell == "n/a" for cell in cells[1:]):
                failed.append(sample)
            else:
                row = [float(cell) for cell in cells[1:]]
                if not np.isfinite(row).all():
                    raise ValueError
                for name, value in zip(runs.SAMPLE_FIGURES, row):
                    values[name].append(value)
        except ValueError:
            raise PlotError(f"{path}: sample row '{' | '.join(cells)}' is malformed") from None
        numbers.append(sample)
    if numbers != list(range(1, expected + 1)):
        raise PlotError(f"{path}: the sample table does not list samples 1 to {expected} once each, in order")
    return commands, {name: np.array(column) for name, column in values.items()}, failed


def compression_model(path):
    """Available input power, output power (dBm) and gain (dB) of the model, one entry a level."""
    try:
        with open(path, newline="") as file:
            table = list(csv.reader(file))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not table or [cell.strip() for cell in table[0]] != COMPRESSION_COLUMNS:
        raise PlotError(f"{path}: the header is not {','.join(COMPRESSION_COLUMNS)}")
    try:
        rows = np.array([[float(cell) for cell in row] for row in table[1:] if row], float)
    except ValueError:
        raise PlotError(f"{path}: a row holds something other than numbers") from None
    return _levels(path, rows)


def _levels(path, rows):
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 2:
        raise PlotError(f"{path}: needs at least two levels of three numbers each")
    if not np.isfinite(rows).all():
        raise PlotError(f"{path}: NaN or infinite values")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise PlotError(f"{path}: the input power does not rise")
    if np.any(np.abs(rows[:, 1] - rows[:, 0] - rows[:, 2]) > 0.02):
        raise PlotError(f"{path}: gain is not output less input power")
    return dict(zip(COMPRESSION_COLUMNS, rows.T))


def compression_record(path):
    """Header commands, the transistor levels of each corner and the failed levels from the compression record.

    A level whose output reads 'failed' is left out of its corner and returned as (corner, level); a corner
    with fewer than two levels that ran is left out whole.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    commands = re.findall(r"(?m)^    (signoff sim .*)$", text)
    if not commands:
        raise PlotError(f"{path}: names no signoff sim command")

    sections, corner = {}, None
    for line in text.splitlines():
        heading = re.match(r"^#+ (.*)$", line)
        if heading:
            corner = heading[1].strip() if heading[1].strip() in COLOURS else None
            if corner in sections:
                raise PlotError(f"{path}: two sections for {corner}")
            if corner:
                sections[corner] = []
        elif corner and line.startswith("|"):
            sections[corner].append(line)

    found, failed = {}, []
    for corner, lines in sections.items():
        if len(lines) < 3:
            raise PlotError(f"{path}: the {corner} section holds no table")
        head = [cell.strip().lower() for cell in lines[0].strip().strip("|").split("|")]
        columns = [_column(path, corner, head, words) for words in (("input", "pin"), ("output", "pout"), ("gain",))]
        rows = []
        for cells in runs.table_rows("\n".join(lines)):
            try:
                if len(cells) > columns[1] and cells[columns[1]] == sweep.FAILED:
                    failed.append((corner, float(cells[columns[0]])))
                    continue
                rows.append([float(cells[index]) for index in columns])
            except (ValueError, IndexError):
                raise PlotError(f"{path}: a row of the {corner} table is malformed") from None
        if len(rows) >= 2:
            found[corner] = _levels(f"{path}, {corner}", np.array(rows))
    if not found:
        raise PlotError(f"{path}: no corner with two levels that ran")
    return commands, found, failed


def _column(path, corner, head, words):
    matches = [index for index, cell in enumerate(head) if any(word in cell for word in words)]
    if len(matches) != 1:
        raise PlotError(f"{path}: the {corner} table has {len(matches)} columns for {words[0]} power or gain, not one")
    return matches[0]


def post_options(config, bench="function"):
    """The window starts, periods, source amplitude and settling span given to the function post script."""
    posts = [entry.get("post", "") for data in runs.load_config(config) for entry in data.get("bench", [])
             if entry.get("name") == bench]
    if len(posts) != 1 or "molvga.function" not in posts[0]:
        raise PlotError(f"{config} has no {bench} bench with the molvga.function post script")
    parser = argparse.ArgumentParser(add_help=False)
    for name in ("off", "high", "low", "again", "source", "settle"):
        parser.add_argument(f"--{name}", type=float, required=True)
    parser.add_argument("--periods", type=int, default=30)
    try:
        options, _ = parser.parse_known_args(shlex.split(posts[0]))
    except SystemExit:
        raise PlotError(f"{config}: the {bench} post script lacks a window, source or span option") from None
    return options


def tone(time, values, ends, source, periods=1, frequency=function.TONE, points=200):
    """Transducer gain (dB) and phase against the source (deg) of the tone over the whole periods before each end."""
    span = periods / frequency
    grid = ends[:, None] - span + np.arange(points * periods)[None, :] * (span / (points * periods))
    if grid.min() < time[0] or ends.max() > time[-1]:
        raise PlotError("a window lies outside the run")
    samples = np.interp(grid, time, values)
    phasors = 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid), axis=1)
    # the source is sin(wt), whose phasor is -j times its amplitude
    ratio = 2 * phasors / (-1j * source)
    if np.any(ratio == 0):
        raise PlotError("no tone in a window")
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.unwrap(np.angle(ratio)))


def settling_waves(folder, config, before=SETTLE_BEFORE, after=SETTLE_AFTER):
    """Gain and phase of the tone around each RANGE edge of the function run at tt.

    Returns the command of the run and one entry an edge, falling first: edge time, times from the edge
    (each the end of its one-period window), gain (dB), phase (deg), the settled gain and phase read
    over the post script's window in the new range, and the settling times that the post script printed.
    """
    command, found, failures = corner_runs(folder, "function", ["tt"])
    if failures:
        raise RunFailed("; ".join(failures))
    options = post_options(config)
    printed = runs.read_run(found["tt"]).figures
    plots = [plot for plot in read_raw(found["tt"] / function.RAW) if any(name.lower() == "time" for name in plot.vectors)]
    if len(plots) != 1:
        raise PlotError(f"{found['tt'] / function.RAW}: {len(plots)} transient plots, not one")
    time, output, selected = (np.real(vector(plots[0], name)) for name in ("time", "rfout", "range"))
    if len(time) < 2 or np.any(np.diff(time) <= 0) or not all(np.isfinite(wave).all() for wave in (output, selected)):
        raise PlotError(f"{found['tt'] / function.RAW}: time does not rise, or NaN values")

    changes = sorted((direction, moment) for moment, direction in function.edges(time, selected) if moment > options.off)
    if [direction for direction, _ in changes] != [-1, 1]:
        raise PlotError(f"{len(changes)} RANGE edges after VDDD is applied, not one falling and one rising")

    period = 1 / function.TONE

    def settled(start):
        gain, phase = tone(time, output, np.array([start + options.periods * period]), options.source, options.periods)
        return gain[0], phase[0]

    edges = []
    for (_, moment), (name, before_start, after_start) in zip(changes, (("fall", options.high, options.low),
                                                                       ("rise", options.low, options.again))):
        ends = moment + np.arange(-before + period, after + period * SLIDE / 2, period * SLIDE)
        gain, phase = tone(time, output, ends, options.source)
        settled_gain, settled_phase = settled(after_start)
        # unwrap keeps the trace within a turn of its own start, so it is moved to the turn of the settled phase
        phase += 360 * np.round((settled_phase - phase[-1]) / 360)
        if np.any(gain < min(settled_gain, settled(before_start)[0]) - NO_TONE_DB):
            raise PlotError(f"no tone in part of the span around the RANGE {name} at {1e9 * moment:.1f} ns")
        times = {}
        for quantity in ("gain", "phase"):
            key = f"settle_{quantity}_{name}_ns"
            if key not in printed:
                raise PlotError(f"the function run printed no {key}")
            times[quantity] = printed[key]
        edges.append({"name": name, "edge": moment, "time": ends - moment, "gain": gain, "phase": phase,
                      "settled_gain": settled_gain, "settled_phase": settled_phase, "settle_ns": times})
    return command, edges


# FIGURES

def footer(figure, source, commands):
    """What the figure shows and the runs it came from, in small type under the axes, which are raised to clear it."""
    lines = textwrap.wrap(f"{source}. " + " ".join(f"From {short(command)}." for command in commands), 150)
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=6, color="0.3", va="bottom", ha="left")
    figure.subplots_adjust(bottom=(LABEL_SPACE + FOOTER_LINE * len(lines)) / figure.get_figheight())


def short(command):
    """A run's command with its revision cut to seven hex digits and its list of changed files to a count."""
    def revision(found):
        files = found[2].split(", ") if found[2] else []
        return f"{found[1][:7]}" + (f", with uncommitted changes in {len(files)} circuit files" if files else "")
    return re.sub(r"([0-9a-f]{40})(?:, with uncommitted changes in ([^)]*))?", revision, command)


def save(figure, path, made, description):
    """The figure as a PNG of at most PALETTE colours, with its command and sources in the metadata.

    Antialiased lines leave thousands of colours, and quantising them cuts the file to about a third.
    """
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, metadata={"Software": made, "Description": description})
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer)
    info = PngImagePlugin.PngInfo()
    for key in ("Software", "Description"):
        info.add_text(key, image.info[key])
    image = image.convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    image.save(path, pnginfo=info, dpi=(DPI, DPI), optimize=True)
    size = Path(path).stat().st_size
    print(f"wrote {path} ({size // 1024} kB)")


def limit_lines(axes, row, vertical=False):
    draw = axes.axvline if vertical else axes.axhline
    for value in (row.minimum, row.maximum):
        if value is not None:
            draw(value, color="tab:red", linewidth=1.2, linestyle=":")


def corner_legend(axes, corners, **options):
    handles = [plt.Line2D([], [], color=COLOURS[corner], label=corner) for corner in corners]
    handles += [plt.Line2D([], [], color="0.4", linestyle=style, label=f"{name} range")
                for name, style in RANGE_STYLES.items()]
    axes.legend(handles=handles, fontsize=7, **options)


def sparameters(folder, path, made):
    command, corners = corner_sparameters(folder)
    figure = plt.figure(figsize=(WIDTH, 6.4))
    figure.subplots_adjust(left=0.09, right=0.98, top=0.97, hspace=0.32, wspace=0.25)
    grid = figure.add_gridspec(2, 2, height_ratios=(1.25, 1))
    panels = {(1, 0): figure.add_subplot(grid[0, :]), (0, 0): figure.add_subplot(grid[1, 0]),
              (1, 1): figure.add_subplot(grid[1, 1])}
    titles = {(1, 0): "S21", (0, 0): "S11", (1, 1): "S22"}
    for (i, j), axes in panels.items():
        for corner, ranges in corners.items():
            for name, (frequency, s) in ranges.items():
                axes.plot(frequency / 1e9, rf.db(s[:, i, j]), color=COLOURS[corner], linestyle=RANGE_STYLES[name],
                          linewidth=1)
        axes.axvspan(*(edge / 1e9 for edge in STEP_BAND), color="0.9", zorder=0)
        axes.set_xlim(0, 110)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(f"{titles[i, j]} (dB)")
        axes.grid(alpha=0.3)
    panels[1, 0].set_ylim(-30, 35)
    for key in ((0, 0), (1, 1)):
        panels[key].set_ylim(-25, 1)
    corner_legend(panels[1, 0], corners, ncol=4, loc="lower center")
    source = f"Transistor level, {EXTRACTED}. The band from 56 to 64 GHz is shaded"
    footer(figure, source, [command])
    save(figure, path, made, f"{source}. From {command}.")


def step_phase(folder, config, path, made):
    command, corners = corner_sparameters(folder)
    rows = {row.name: row for row in runs.load_rows(config, "sparam")}
    figure, (step_axes, phase_axes) = plt.subplots(2, 1, figsize=(WIDTH, 5.6), sharex=True)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.97, hspace=0.1)
    low, high = STEP_BAND
    for corner, ranges in corners.items():
        frequency, s_high = ranges["high"]
        _, s_low = ranges["low"]
        inside = (frequency >= low) & (frequency <= high)
        high_s21, low_s21 = s_high[inside, 1, 0], s_low[inside, 1, 0]
        step_axes.plot(frequency[inside] / 1e9, rf.step_db(rf.db(high_s21), rf.db(low_s21)), color=COLOURS[corner],
                       label=corner, marker=".", markersize=3, linewidth=1)
        phase_axes.plot(frequency[inside] / 1e9, rf.phase_change_deg(rf.phase_deg(high_s21), rf.phase_deg(low_s21)),
                        color=COLOURS[corner], marker=".", markersize=3, linewidth=1)
    limit_lines(step_axes, rows["step"])
    limit_lines(phase_axes, rows["phase"])
    step_axes.axhline(0.5 * (rows["step"].minimum + rows["step"].maximum), color="0.6", linewidth=0.8)
    step_axes.set_ylim(rows["step"].minimum - 0.2, rows["step"].maximum + 0.2)
    phase_axes.set_ylim(0, rows["phase"].maximum + 2)
    step_axes.set_ylabel("Range step (dB)")
    phase_axes.set_ylabel("Phase change between ranges (deg)")
    phase_axes.set_xlabel("Frequency (GHz)")
    phase_axes.set_xlim(low / 1e9, high / 1e9)
    for axes in (step_axes, phase_axes):
        axes.grid(alpha=0.3)
    handles = step_axes.get_legend_handles_labels()[0]
    handles.append(plt.Line2D([], [], color="tab:red", linestyle=":", label="limit"))
    step_axes.legend(handles=handles, fontsize=7, ncol=6, loc="lower center")
    source = f"Transistor level, {EXTRACTED}. The step is S21 of the high range less that of the low range"
    footer(figure, source, [command])
    save(figure, path, made, f"{source}. From {command}.")


def mismatch(record, config, path, made):
    commands, values, failed = mismatch_samples(record)
    rows = {row.name: row for row in runs.load_rows(config, "sparam")}
    count = len(values["step_db"])
    figure, panels = plt.subplots(1, 2, figsize=(WIDTH, 3.4))
    figure.subplots_adjust(left=0.09, right=0.98, top=0.91, wspace=0.25)
    histograms = ((panels[0], "step_db", rows["step"], "Range step at 60 GHz", "dB"),
                  (panels[1], "phase_change_deg", rows["phase"], "Phase change at 60 GHz", "deg"))
    for axes, name, row, label, unit in histograms:
        axes.hist(values[name], bins=20, color="tab:blue", alpha=0.8)
        limit_lines(axes, row, vertical=True)
        axes.set_xlabel(f"{label} ({unit})")
        axes.set_ylabel("Samples")
        axes.grid(alpha=0.3)
        span = [value for value in (row.minimum, row.maximum, values[name].min(), values[name].max()) if value is not None]
        margin = 0.08 * (max(span) - min(span))
        axes.set_xlim(min(span) - margin, max(span) + margin)
        lost = f" ({len(failed)} failed)" if failed else ""
        spread = f"mean {values[name].mean():.2f} {unit}, sigma {values[name].std(ddof=1):.3f} {unit}"
        axes.set_title(f"{count} samples at tt{lost}, {spread}", fontsize=8)
    source = (f"Transistor level, {EXTRACTED}, read from the per-sample table of the mismatch record. "
              "The limits are dotted")
    footer(figure, source, commands)
    save(figure, path, made, f"{source}. From {'; '.join(commands)}.")
    if failed:
        raise RunFailed(f"samples {', '.join(map(str, failed))} of the mismatch record failed")


def compression(record, model, path, made):
    commands, sources = [], []
    corners = {}
    if record is not None:
        record_commands, corners, failed = compression_record(record)
        commands += record_commands
        sources.append(f"The points are transistor runs, {EXTRACTED}")
        lost = Counter(corner for corner, _ in failed)
        if lost:
            sources.append("Levels that failed in the record are left out: "
                           + ", ".join(f"{corner} {count}" for corner, count in lost.items()))
    levels = None
    if model is not None:
        model_command, found, failures = corner_runs(model, "model", ["tt"])
        if failures:
            raise RunFailed("; ".join(failures))
        levels = compression_model(found["tt"] / "model_compression.csv")
        commands.append(model_command)
        sources.append("The line is the Python model at tt")
    if not commands:
        raise PlotError("neither the model run nor the compression record is given")

    figure, (power_axes, gain_axes) = plt.subplots(1, 2, figsize=(WIDTH, 3.6))
    figure.subplots_adjust(left=0.09, right=0.98, top=0.96, wspace=0.28)
    if levels is not None:
        power_axes.plot(levels["pin_dbm"], levels["pout_dbm"], color="black", linewidth=1.2, label="model, tt")
        gain_axes.plot(levels["pin_dbm"], levels["gain_db"], color="black", linewidth=1.2)
    for corner, points in corners.items():
        style = {"color": COLOURS[corner], "marker": "o", "markersize": 3.5, "linewidth": 0.8,
                 "linestyle": "none" if levels is not None else ":"}
        power_axes.plot(points["pin_dbm"], points["pout_dbm"], label=f"transistors, {corner}", **style)
        gain_axes.plot(points["pin_dbm"], points["gain_db"], **style)
    power_axes.set_ylabel("Output power (dBm)")
    gain_axes.set_ylabel("Gain (dB)")
    for axes in (power_axes, gain_axes):
        axes.set_xlabel("Available input power (dBm)")
        axes.grid(alpha=0.3)
    power_axes.legend(fontsize=7)
    source = ". ".join(["Output power and gain at 60 GHz, high range", *sources])
    footer(figure, source, commands)
    save(figure, path, made, f"{source}. From {'; '.join(commands)}.")


def settling(folder, config, path, made):
    command, edges = settling_waves(folder, config)
    figure, panels = plt.subplots(2, 2, figsize=(WIDTH, 5.4), sharex=True)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.93, hspace=0.1, wspace=0.28)
    for column, edge in enumerate(edges):
        change = "high to low" if edge["name"] == "fall" else "low to high"
        panels[0, column].set_title(f"RANGE {edge['name']}s, {change} (half level at {1e9 * edge['edge']:.2f} ns)",
                                    fontsize=9)
        for row, (quantity, tolerance, unit) in enumerate((("gain", function.SETTLE_DB, "dB"),
                                                           ("phase", function.SETTLE_DEG, "deg"))):
            axes = panels[row, column]
            settled = edge[f"settled_{quantity}"]
            axes.axhspan(settled - tolerance, settled + tolerance, color="tab:green", alpha=0.25, linewidth=0,
                         label=f"settled ± {tolerance:g} {unit}")
            axes.plot(1e9 * edge["time"], edge[quantity], color="black", linewidth=1)
            axes.axvline(0, color="0.5", linewidth=0.8)
            axes.axvline(edge["settle_ns"][quantity], color="tab:red", linestyle=":", linewidth=1.2,
                         label=f"settling time, {edge['settle_ns'][quantity]:.2f} ns")
            axes.set_ylabel(f"{quantity.capitalize()} ({unit})")
            axes.grid(alpha=0.3)
            axes.legend(fontsize=7, loc="center right")
        panels[1, column].set_xlabel("Time from the RANGE edge (ns)")
    available_dbm = 10 * np.log10(post_options(config).source ** 2 / (8 * 50) / 1e-3)
    source = (f"Transistor level, {EXTRACTED}. Transient at tt with a {available_dbm:.0f} dBm tone at 60 GHz. "
              "Each point is the tone over the one period that ends there, with its phase taken against the source")
    footer(figure, source, [command])
    save(figure, path, made, f"{source}. From {command}.")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m molvga.plots", description="Figures of the datasheet.")
    parser.add_argument("--config", default="signoff/molvga.toml")
    figures = parser.add_subparsers(dest="figure", required=True)
    for name, about in (("sparameters", "S21, S11 and S22 of both ranges at every corner"),
                        ("step-phase", "range step and phase change from 56 to 64 GHz at every corner")):
        command = figures.add_parser(name, help=about)
        command.add_argument("folder", help="the --out folder of the sparam runs at the five corners")
        command.add_argument("--out", required=True)
    command = figures.add_parser("mismatch", help="histograms of step and phase change from the mismatch record")
    command.add_argument("record")
    command.add_argument("--out", required=True)
    command = figures.add_parser("compression", help="output power and gain against input power at 60 GHz")
    command.add_argument("--record", help="the compression record; noted and left out when it does not exist yet")
    command.add_argument("--model", help="the --out folder of the model run at tt")
    command.add_argument("--out", required=True)
    command = figures.add_parser("settling", help="gain and phase around each RANGE edge")
    command.add_argument("folder", help="the --out folder of the function run at tt")
    command.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    made = shlex.join(["python3", "-m", "molvga.plots", *(sys.argv[1:] if argv is None else argv)])

    try:
        if options.figure == "sparameters":
            sparameters(options.folder, options.out, made)
        elif options.figure == "step-phase":
            step_phase(options.folder, options.config, options.out, made)
        elif options.figure == "mismatch":
            mismatch(options.record, options.config, options.out, made)
        elif options.figure == "compression":
            record = options.record
            if record is not None and not Path(record).exists():
                print(f"note: {record} does not exist yet, so {options.out} has no transistor points")
                record = None
            if record is None and options.model is None:
                print(f"note: {options.out} is not drawn: there is neither a model run nor a compression record")
                return 0
            compression(record, options.model, options.out, made)
        else:
            settling(options.folder, options.config, options.out, made)
    except RunFailed as error:
        print(f"error: a run failed: {error}", file=sys.stderr)
        return 1
    except (PlotError, RawError, runs.RunsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
