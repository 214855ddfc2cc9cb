import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s|$)")  # meas lines go on with from= and to=
RUN_ERROR = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")  # of signoff's table.md
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
CIRCUIT_PATHS = ["ip", "models", "benches", "signoff"]

# Figures of the mismatch record, in printing order
MISMATCH_FIGURES = [("gain_high_db", "Gain at 60 GHz, high range", "dB"),
                    ("step_db", "Range step at 60 GHz", "dB"),
                    ("phase_change_deg", "Phase change between ranges", "deg"),
                    ("s11_max_db", "S11, 56 to 64 GHz, both ranges", "dB"),
                    ("ce_out_ma", "Output CE collector current", "mA"),
                    ("ce_in_ma", "Input CE collector current", "mA")]
SAMPLE_FIGURES = ["step_db", "phase_change_deg", "gain_high_db", "ce_out_ma", "ce_in_ma"]  # one column each in the sample table


class RunsError(Exception):
    """Results that are missing or cannot be read."""


@dataclass
class Run:
    name: str
    figures: dict
    failure: str = ""


@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    unit: str = ""

    def misses(self, value):
        return (self.minimum is not None and value < self.minimum) or (self.maximum is not None and value > self.maximum)

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


@dataclass
class Judgement:
    failures: list = field(default_factory=list)
    missed: list = field(default_factory=list)


# ONE RUN FOLDER

def read_figures(lines):
    figures = {}
    for line in lines:
        found = FIGURE.match(line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                continue
    return figures


def read_run(folder):
    """Figures printed in one run folder, and why the run failed, if it did.

    A deck prints into run.log and its post script into post.log. A command bench prints into command.log.
    """
    folder = Path(folder)
    command = (folder / "command.log.cmd").is_file()
    log = folder / ("command.log" if command else "run.log")
    if not log.is_file():
        return Run(folder.name, {}, f"no {log.name}")
    lines = log.read_text(errors="replace").splitlines()
    errors = [line.strip() for line in lines if RUN_ERROR.search(line) or (command and line.startswith("error:"))]
    figures = read_figures(lines)

    if (folder / "post.log.cmd").is_file():
        post = folder / "post.log"
        if not post.is_file():
            errors.append("the post script did not run")
        else:
            post_lines = post.read_text(errors="replace").splitlines()
            errors += [line.strip() for line in post_lines if line.startswith("error:")]
            figures.update(read_figures(post_lines))

    if not figures and not errors:
        errors.append("no figure printed")
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        errors.append(f"not finite: {', '.join(bad)}")
    errors = list(dict.fromkeys(errors))
    failure = "; ".join(errors[:2]) + (f"; and {len(errors) - 2} more" if len(errors) > 2 else "")
    return Run(folder.name, figures, failure)


def sample_runs(folder):
    """The sample runs under a bench's folder, in sample order."""
    samples = []
    for path in Path(folder).iterdir():
        found = SAMPLE_FOLDER.match(path.name)
        if found and path.is_dir():
            samples.append((int(found[2]), path))
    return [(sample, read_run(path)) for sample, path in sorted(samples)]


# CONFIGURATION

def load_config(config):
    """A configuration and everything it includes, as a list of parsed files."""
    files, pending = [], [Path(config)]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads((ROOT / path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunsError(f"{path}: {error}") from None
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        files.append(data)
    return files


def load_corners(config):
    return {corner["name"]: corner for data in load_config(config) for corner in data.get("corner", [])}


def load_rows(config, bench):
    """The [[spec]] rows of a configuration and everything it includes whose figure the bench prints."""
    rows, seen = [], set()
    for data in load_config(config):
        for spec in data.get("spec", []):
            bench_name, _, figure = spec["figure"].partition(".")
            key = (figure, spec.get("min"), spec.get("max"), spec.get("stretch", False))
            if bench_name == bench and key not in seen:
                seen.add(key)
                rows.append(Row(spec["name"], figure, spec.get("min"), spec.get("max"), spec.get("stretch", False),
                                spec.get("unit", "")))
    if not rows:
        raise RunsError(f"{config} holds no row on bench {bench}")
    return rows


# SIGNOFF SIM OUTPUT

def judge_sim(status, table):
    """Failed runs and missed binding rows of one signoff sim, from its exit status and table.md as they are.

    A row with no value is a failed run and a row marked missed is a miss; nothing else is judged here.
    """
    judged = Judgement()
    if status not in (0, 1):
        judged.failures.append(f"signoff sim exited {status}")
    if table is None:
        judged.failures.append("no table.md")
        return judged
    for cells in table_rows(table):
        if len(cells) != len(TABLE_COLUMNS):
            judged.failures.append(f"unread row of table.md: {' | '.join(cells)}")
            continue
        row = dict(zip(TABLE_COLUMNS, cells))
        if not row["Worst"]:
            judged.failures.append(f"row {row['Row']}: {row['Status'] or 'no value'}")
        elif row["Status"].startswith("missed") and "(stretch)" not in row["Status"]:
            judged.missed.append(row["Row"])
    return judged


def table_rows(table):
    """Cells of each data row of a markdown table."""
    rows = []
    for line in table.splitlines()[2:]:
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    return rows


def read_sim(folder):
    """Command, output, exit status and table of a signoff sim kept as FOLDER.command, .log, .status and FOLDER/."""
    folder = Path(folder)
    parts = {}
    for suffix in ("revision", "command", "log", "status"):
        path = folder.with_name(f"{folder.name}.{suffix}")
        if not path.is_file():
            raise RunsError(f"{path} is missing")
        parts[suffix] = path.read_text()
    try:
        status = int(parts["status"].strip())
    except ValueError:
        raise RunsError(f"{folder.name}.status holds {parts['status'].strip()!r}, not an exit status") from None
    if not re.match(r"^[0-9a-f]{40}\b", parts["revision"]):
        raise RunsError(f"{folder.name}.revision holds no commit")
    table = folder / "spec" / "table.md"
    command = f"{parts['command'].strip()}    (exit status {status}, circuit revision {parts['revision'].strip()})"
    return command, parts["log"], status, table.read_text() if table.is_file() else None


# RECORDS

def revision():
    """The commit, and the circuit files that differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--", *CIRCUIT_PATHS], cwd=ROOT, capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunsError(f"git cannot give the revision: {error}") from None
    files = sorted(line[3:] for line in changed.stdout.splitlines())
    text = commit.stdout.strip()
    return text + (f", with uncommitted changes in {', '.join(files)}" if files else "")


def header(title, target, commands):
    lines = [f"# {title}", "", f"Generated by `make {target}` from the runs below. Rerun the target to renew it.",
             "Each run is given with its exit status and the revision of the checkout when it started.", ""]
    return lines + [f"    {command}" for command in commands] + [""]


def number(value, digits=5):
    return f"{value:.{digits}g}" if np.isfinite(value) else "n/a"


def markdown(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


# MAKE: TYPICAL TABLES

def results(folders):
    """Every bench's table at the typical corner, then the failed runs; true when none failed."""
    lines, failures = [], []
    for folder in map(Path, folders):
        try:
            _, _, status, table = read_sim(folder)
        except RunsError as error:
            failures.append(f"{folder.name}: {error}")
            continue
        judged = judge_sim(status, table)
        lines += [f"## {folder.name}", "", (table or "(no table)").rstrip(), ""]
        failures += [f"{folder.name}: {failure}" for failure in judged.failures]

    if failures:
        lines += ["## Failed runs", ""] + [f"- {failure}" for failure in failures]
    else:
        lines.append("Every bench ran and gave its figures.")
    print("\n".join(lines))
    return not failures


# MAKE MISMATCH

def mismatch(folder, config, bench, expected):
    """The mismatch record and whether every sample ran."""
    command, output, status, _ = read_sim(folder)
    bench_folder = Path(folder) / "spec" / bench
    if not bench_folder.is_dir():
        raise RunsError(f"{bench_folder} is missing")
    rows = load_rows(config, bench)
    found = dict(sample_runs(bench_folder))
    corners = {SAMPLE_FOLDER.match(path.name)[1] for path in bench_folder.iterdir() if SAMPLE_FOLDER.match(path.name)}
    if len(corners) != 1:
        raise RunsError(f"{bench_folder} holds samples of {len(corners)} corners, not one")
    corner = corners.pop()
    if set(found) - set(range(1, expected + 1)):
        raise RunsError(f"{bench_folder} holds samples beyond 1 to {expected}")
    samples = [(sample, found.get(sample, Run(str(sample), {}, "no run folder"))) for sample in range(1, expected + 1)]

    needed = {name for name, _, _ in MISMATCH_FIGURES} | set(SAMPLE_FIGURES) | {row.figure for row in rows}
    for _, run in samples:
        missing = sorted(needed - set(run.figures))
        if missing and not run.failure:
            run.failure = f"no {', '.join(missing)}"
    ran = [(sample, run) for sample, run in samples if not run.failure]
    failed = [(sample, run) for sample, run in samples if run.failure]
    nominal = [path for path in bench_folder.iterdir() if path.is_dir() and not SAMPLE_FOLDER.match(path.name)]

    lines = header(f"Mismatch of the {bench} bench at {corner}, {expected} samples", "mismatch", [command])
    lines += [f"{len(ran)} of {expected} samples ran; {len(failed)} failed.", ""]
    for line in output.splitlines():
        if " mismatch: " in line:
            lines += [f"signoff reports: {line.strip()}", ""]

    statistics = []
    nominal_run = read_run(nominal[0]) if len(nominal) == 1 else None
    for name, label, unit in MISMATCH_FIGURES:
        values = np.array([run.figures[name] for _, run in ran])
        mean, sigma = (values.mean(), values.std(ddof=1)) if len(values) > 1 else (np.nan, np.nan)
        least, greatest = (values.min(), values.max()) if len(values) else (np.nan, np.nan)
        typical = nominal_run.figures.get(name, np.nan) if nominal_run and not nominal_run.failure else np.nan
        statistics.append([label, unit, number(typical), number(mean), number(sigma, 3), number(least), number(greatest)])
    lines += ["## Statistics of the samples that ran", ""]
    lines += markdown(["Figure", "Unit", "No mismatch", "Mean", "Sigma", "Least", "Greatest"], statistics) + [""]

    summary = []
    for row in rows:
        values = np.array([run.figures[row.figure] for _, run in ran])
        outside = sum(row.misses(value) for value in values)
        least, greatest = (values.min(), values.max()) if len(values) else (np.nan, np.nan)
        summary.append([row.name + (" (stretch)" if row.stretch else ""), row.limit(), outside, number(least),
                        number(greatest)])
    lines += ["## Rows over the samples that ran", ""]
    lines += markdown(["Row", "Limit", "Samples outside", "Least", "Greatest"], summary) + [""]

    for stretch, title in ((False, "Samples outside a limit"), (True, "Samples outside a stretch limit")):
        misses = [[sample, row.name, number(run.figures[row.figure]), row.limit()]
                  for sample, run in ran for row in rows if row.stretch == stretch and row.misses(run.figures[row.figure])]
        lines += [f"## {title}", ""]
        lines += markdown(["Sample", "Row", "Value", "Limit"], misses) if misses else ["None."]
        lines.append("")

    lines += ["## Failed runs", ""]
    lines += markdown(["Sample", "Failure"], [[sample, run.failure] for sample, run in failed]) if failed else ["None."]
    lines.append("")

    # a failed sample gets n/a throughout, since whatever figures it left are not trusted
    lines += ["## Every sample", "",
              "The figures of each sample as its run printed them, in dB, deg and mA. A failed sample reads n/a.", ""]
    lines += markdown(["Sample", *SAMPLE_FIGURES],
                      [[sample, *(number(np.nan if run.failure else run.figures[name], 6) for name in SAMPLE_FIGURES)]
                       for sample, run in samples])
    return "\n".join(lines) + "\n", not failed


# MAKE CROSSINGS

def crossings(folders, benches, config):
    """The crossing record and whether every run gave its figures."""
    sims, commands = {}, []
    for folder in map(Path, folders):
        command, _, status, table = read_sim(folder)
        sims[folder.name] = (folder, judge_sim(status, table), table)
        commands.append(command)
    corners = load_corners(config)
    unknown = sorted(set(sims) - set(corners))
    if unknown:
        raise RunsError(f"{config} defines no corner {', '.join(unknown)}")

    lines = header("Crossings", "crossings", commands)
    points = [[name, corner["process"], corner.get("hbt", "typ"), corner.get("res", "typ"), corner.get("cap", "typ"),
               f"{corner['vdd']:g}", f"{corner.get('params', {}).get('vddd', float('nan')):g}", f"{corner['temp']:g}"]
              for name, corner in ((name, corners[name]) for name in sims)]
    lines += ["## Points", ""]
    lines += markdown(["Point", "MOS", "HBT", "Resistors", "Capacitors", "VCC (V)", "VDDD (V)", "Temperature (C)"], points) + [""]
    failures = []
    lines += ["## Rows at each point", ""]
    for corner, (folder, judged, table) in sims.items():
        lines += [f"### {corner}", "", (table or "(no table)").rstrip(), ""]
        if judged.missed:
            lines += [f"Missed: {', '.join(judged.missed)}.", ""]
        failures += [[corner, failure] for failure in judged.failures]

    for bench in benches:
        runs = {corner: read_run(folder / "spec" / bench / corner) for corner, (folder, _, _) in sims.items()}
        names = list(dict.fromkeys(name for run in runs.values() for name in run.figures))
        lines += [f"## Figures of the {bench} bench", ""]
        if names:
            lines += markdown(["Figure", *runs], [[name, *(number(run.figures.get(name, np.nan)) for run in runs.values())]
                                                  for name in names])
        else:
            lines.append("No run of this bench gave a figure.")
        lines.append("")

        failures += [[corner, f"{bench}: {run.failure}"] for corner, run in runs.items() if run.failure]

    lines += ["## Failed runs", ""]
    lines += markdown(["Point", "Failure"], failures) if failures else ["None."]
    return "\n".join(lines) + "\n", not failures


# MAKE ADMITTANCE, MAKE SELFHEATING

def sweep(folder, bench, target, title, note=""):
    """A record of every run of one bench, one line a run, and whether every run gave its figures."""
    command, _, status, table = read_sim(folder)
    judged = judge_sim(status, table)
    bench_folder = Path(folder) / "spec" / bench
    if not bench_folder.is_dir():
        raise RunsError(f"{bench_folder} is missing")
    runs = sorted((read_run(path) for path in bench_folder.iterdir() if path.is_dir()), key=lambda run: run_order(run.name))
    names = list(dict.fromkeys(name for run in runs for name in run.figures))

    lines = header(title, target, [command])
    lines += [note, ""] if note else []
    lines += markdown(["Run", *names], [[run.name, *(number(run.figures.get(name, np.nan)) for name in names)]
                                        for run in runs]) + [""]
    failures = [f"{run.name}: {run.failure}" for run in runs if run.failure] + judged.failures
    lines += ["## Failed runs", ""] + ([f"- {failure}" for failure in failures] if failures else ["None."])
    return "\n".join(lines) + "\n", not failures


def run_order(name):
    """Runs in the order of the swept value in their folder name (tt_temp_-20.0), then by name."""
    found = re.search(r"_(-?\d+(?:\.\d+)?)$", name)
    return (float(found[1]) if found else float("-inf"), name)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m molvga.runs", description="Tables and records of signoff sim runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("revision", help="the commit, and the circuit files that differ from it")
    results_command = commands.add_parser("results", help="typical tables of the benches; exit 1 when a run failed")
    results_command.add_argument("folders", nargs="+",
                                 help="the --out folders of signoff sim, beside FOLDER.command, .log and .status")
    mismatch_command = commands.add_parser("mismatch", help="record of a mismatch run")
    mismatch_command.add_argument("folder")
    mismatch_command.add_argument("--config", required=True)
    mismatch_command.add_argument("--bench", default="sparam")
    mismatch_command.add_argument("--samples", type=int, required=True)
    crossings_command = commands.add_parser("crossings", help="record of the crossing runs")
    crossings_command.add_argument("folders", nargs="+")
    crossings_command.add_argument("--benches", required=True, help="benches, with spaces between them")
    crossings_command.add_argument("--config", required=True, help="the configuration that defines the points")
    sweep_command = commands.add_parser("sweep", help="record of the runs of one bench")
    sweep_command.add_argument("folder")
    sweep_command.add_argument("--bench", required=True)
    sweep_command.add_argument("--target", required=True)
    sweep_command.add_argument("--title", required=True)
    sweep_command.add_argument("--note", default="", help="a paragraph on the figures, printed above the table")
    options = parser.parse_args(argv)

    try:
        if options.command == "revision":
            print(revision())
            return 0
        if options.command == "results":
            return 0 if results(options.folders) else 1
        if options.command == "mismatch":
            text, complete = mismatch(options.folder, options.config, options.bench, options.samples)
        elif options.command == "crossings":
            text, complete = crossings(options.folders, options.benches.split(), options.config)
        else:
            text, complete = sweep(options.folder, options.bench, options.target, options.title, options.note)
    except RunsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
