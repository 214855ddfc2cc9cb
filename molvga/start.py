import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from molvga.raw import RawError, bare_name, read_raw  # noqa: E402

CONTROL = re.compile(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?")
END = re.compile(r"(?im)^\.end\s*$")
LEAST_NODES = 20  # fewer node voltages than this is no power-up of the amplifier


class StartError(Exception):
    """A power-up run or a deck from which no start can be written."""


def nodesets(path):
    """.nodeset lines for every node voltage at the last point of the one transient plot in path."""
    plots = [plot for plot in read_raw(path) if any(bare_name(name) == "time" for name in plot.vectors)]
    if len(plots) != 1:
        raise StartError(f"{path}: {len(plots)} transient plots, not one")
    lines = []
    for written, values in plots[0].vectors.items():
        name = bare_name(written)
        if name == "time" or "#" in name or name.startswith(("i(", "@")) or written.lower().startswith("i("):
            continue
        if len(values) == 0:
            raise StartError(f"{path}: {name} has no points")
        value = float(np.real(values[-1]))
        if not np.isfinite(value):
            raise StartError(f"{path}: {name} ends at {value}")
        lines.append(f".nodeset v({name})={value:.9g}")
    if len(lines) < LEAST_NODES:
        raise StartError(f"{path}: only {len(lines)} node voltages")
    return "\n".join(lines) + "\n"


def restarted(deck, include=None):
    """The deck without its control block, with include, if given, read before its .end line."""
    body, count = CONTROL.subn("", deck)
    if count != 1:
        raise StartError(f"the deck has {count} control blocks, not one")
    ends = list(END.finditer(body))
    if len(ends) != 1:
        raise StartError(f"the deck has {len(ends)} .end lines, not one")
    at = ends[0].start()
    return body[:at] + (f".include {include}\n" if include else "") + body[at:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="molvga/start.py",
                                     description="A copy of a deck that starts its operating point from a power-up run.")
    parser.add_argument("raw", help="the power-up transient")
    parser.add_argument("deck", help="the deck that ran it")
    parser.add_argument("out", help="the copy to write, beside OUT.nodesets")
    parser.add_argument("plain", help="a copy without nodesets, for the next power-up")
    options = parser.parse_args(argv)
    out = Path(options.out)
    try:
        lines = nodesets(options.raw)
        deck = Path(options.deck).read_text()
        include = out.with_name(out.name + ".nodesets")
        include.write_text(lines)
        out.write_text(restarted(deck, include.name))
        Path(options.plain).write_text(restarted(deck))
    except (StartError, RawError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
