import argparse
import shlex
import sys
from pathlib import Path

import numpy as np
import skrf

from molvga import rf, runs
from molvga.raw import RawError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BENCH = "sparam"
EXTRACTED = "molvga_out drawn and extracted (capacitance only), the other cells from their schematics"
Z0 = 50.0


class RunFailed(Exception):
    """A run that a figure or file needs gave no usable result."""


# SPARAM RUNS

def range_sparameters(folder):
    """Frequency and S[point, i, j] of each range from the four raw files of one sparam run."""
    folder = Path(folder)
    ports = {}
    for name in rf.RANGES:
        for port in (1, 2):
            path = folder / f"sp_{name}_p{port}.raw"
            ports[path.name] = rf.port_run(path)
    rf.check_distinct(ports)
    return {name: rf.s_parameters(ports[f"sp_{name}_p1.raw"], ports[f"sp_{name}_p2.raw"], z0=Z0) for name in rf.RANGES}


def corner_runs(folder, bench, corners):
    """Command of a signoff sim kept as the Makefile keeps it, the run folder of each corner that ran, and the failures.

    A failure is any run that signoff voided or whose folder holds no figures.
    """
    command, _, status, table = runs.read_sim(folder)
    failures = list(runs.judge_sim(status, table).failures)
    found = {}
    for corner in corners:
        run = runs.read_run(Path(folder) / "spec" / bench / corner)
        if run.failure:
            failures.append(f"{bench} {corner}: {run.failure}")
        else:
            found[corner] = Path(folder) / "spec" / bench / corner
    return command, found, list(dict.fromkeys(failures))


def corner_sparameters(folder, corners=CORNERS):
    """Command of the sparam runs and {corner: {range: (frequency, s)}}, refused unless every run gave its figures."""
    command, found, failures = corner_runs(folder, BENCH, corners)
    if failures:
        raise RunFailed("; ".join(failures))
    return command, {corner: range_sparameters(path) for corner, path in found.items()}


# FIGURES AT THE CENTRE

def summary(frequency, s):
    """S21 (dB, deg) and S12 (dB) at 60 GHz and the worst S11 and S22 (dB) from 56 to 64 GHz."""
    s21 = rf.at(frequency, s[:, 1, 0], rf.CENTRE)
    return {"s21_db": float(rf.db(s21)), "s21_deg": float(rf.phase_deg(s21)),
            "s12_db": float(rf.db(rf.at(frequency, s[:, 0, 1], rf.CENTRE))),
            "s11_max_db": float(rf.window(frequency, rf.db(s[:, 0, 0]), *rf.MATCH_BAND).max()),
            "s22_max_db": float(rf.window(frequency, rf.db(s[:, 1, 1]), *rf.MATCH_BAND).max())}


# TOUCHSTONE

def write(path, frequency, s, comments):
    """One two-port as Touchstone 1.0, GHz, magnitude and angle, 50 ohm."""
    if s.shape != (len(frequency), 2, 2) or not np.isfinite(s).all():
        raise RawError(f"{path}: S-parameters are not a finite two-port at every frequency")
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency) / 1e9, unit="GHz"), s=s, z0=Z0)
    network.comments = "\n".join(comments)
    path = Path(path)
    network.write_touchstone(filename=path.stem, dir=str(path.parent), form="ma", skrf_comment=False)
    return path.with_suffix(".s2p")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m molvga.touchstone",
                                     description="Touchstone files of the sparam runs at each corner and range.")
    parser.add_argument("folder", help="the --out folder of signoff sim, beside FOLDER.command, .log and .status")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--out", required=True, help="folder for molvga_CORNER_RANGE.s2p")
    options = parser.parse_args(argv)
    made = shlex.join(["python3", "-m", "molvga.touchstone", *(sys.argv[1:] if argv is None else argv)])

    try:
        command, found, failures = corner_runs(options.folder, BENCH, options.corners.split(","))
    except runs.RunsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    rows = []
    Path(options.out).mkdir(parents=True, exist_ok=True)
    for corner, path in found.items():
        try:
            ranges = range_sparameters(path)
        except RawError as error:
            failures.append(f"{BENCH} {corner}: {error}")
            continue
        for name, (frequency, s) in ranges.items():
            comments = [f"molvga at {corner}, {name} range, RFIN port 1, RFOUT port 2; {EXTRACTED}",
                        f"Written by {made}", f"from {command}"]
            written = write(Path(options.out) / f"molvga_{corner}_{name}.s2p", frequency, s, comments)
            figures = summary(frequency, s)
            rows.append([corner, name, *(f"{figures[key]:.2f}" for key in figures)])
            print(f"wrote {written}")

    print()
    print("\n".join(runs.markdown(["Corner", "Range", "S21 at 60 GHz (dB)", "S21 at 60 GHz (deg)", "S12 at 60 GHz (dB)",
                                   "S11, 56 to 64 GHz, worst (dB)", "S22, 56 to 64 GHz, worst (dB)"], rows)))
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
