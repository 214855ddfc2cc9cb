import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from molvga import start  # noqa: E402
from rawfile import write_raw  # noqa: E402

DECK = """molvga sparam: a bench
.include ip/molvga.sp
vsupply vcc 0 2.5
.control
set filetype=binary
op
.endc
.param vdd=2.5
.end
"""


def power_up(path, count=start.LEAST_NODES, last=1.25, **extra):
    """A transient whose node n ends at n + last volts, with a current that the nodesets must leave out."""
    time = np.linspace(0, 1e-6, 5)
    vectors = {"time": time}
    for index in range(count):
        vectors[f"v(xdut.n{index})"] = np.linspace(0, index + last, 5)
    vectors["i(vsupply)"] = -np.linspace(0, 0.04, 5)
    vectors.update(extra)
    write_raw(path, vectors, plotname="Transient Analysis")
    return path


# NODESETS

def test_nodesets_take_the_last_point_of_every_node(tmp_path):
    lines = start.nodesets(power_up(tmp_path / "start.raw")).splitlines()
    assert len(lines) == start.LEAST_NODES
    assert lines[0] == ".nodeset v(xdut.n0)=1.25"
    assert lines[3] == ".nodeset v(xdut.n3)=4.25"
    assert not any("vsupply" in line for line in lines)


@pytest.mark.parametrize("damage", ["missing", "garbled", "too few nodes", "not finite", "ac plot"])
def test_a_power_up_that_cannot_start_fails(tmp_path, damage):
    path = tmp_path / "start.raw"
    if damage == "garbled":
        path.write_bytes(b"Title: synthetic\nPlotname: Transient Analysis\nNo. Variables: x\n")
    elif damage == "too few nodes":
        power_up(path, count=start.LEAST_NODES - 1)
    elif damage == "not finite":
        power_up(path, **{"v(xdut.lost)": np.array([0, 1, 2, 3, np.nan])})
    elif damage == "ac plot":
        write_raw(path, {"frequency": np.array([1e9, 2e9]), "v(rfout)": np.array([1 + 1j, 2 + 0j])})
    with pytest.raises((start.StartError, start.RawError)):
        start.nodesets(path)


# RESTARTED DECK

def test_restarted_deck_has_no_control_block_and_reads_the_nodesets():
    text = start.restarted(DECK, "start.sp.nodesets")
    assert ".control" not in text and ".endc" not in text and "op\n" not in text
    assert text.splitlines()[0] == "molvga sparam: a bench"
    assert text.endswith(".param vdd=2.5\n.include start.sp.nodesets\n.end\n")


def test_plain_copy_has_no_nodesets():
    text = start.restarted(DECK)
    assert ".control" not in text and ".include start" not in text and text.endswith(".param vdd=2.5\n.end\n")


@pytest.mark.parametrize("deck", [DECK.replace(".control\n", "").replace(".endc\n", ""),
                                  DECK.replace(".end\n", ".control\nrun\n.endc\n.end\n"),
                                  DECK.replace(".end\n", "")])
def test_deck_without_one_control_block_and_one_end_fails(deck):
    with pytest.raises(start.StartError):
        start.restarted(deck, "start.sp.nodesets")


def test_command_line_writes_both_files_and_fails_loudly(tmp_path):
    power_up(tmp_path / "start.raw")
    (tmp_path / "run.sp").write_text(DECK)
    script = str(ROOT / "molvga" / "start.py")
    done = subprocess.run([sys.executable, script, "start.raw", "run.sp", "start.sp", "power.sp"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert ".include start.sp.nodesets" in (tmp_path / "start.sp").read_text()
    assert "nodesets" not in (tmp_path / "power.sp").read_text()
    assert (tmp_path / "start.sp.nodesets").read_text().count(".nodeset") == start.LEAST_NODES

    done = subprocess.run([sys.executable, script, "lost.raw", "run.sp", "again.sp", "power.sp"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stderr.startswith("error:")
    assert not (tmp_path / "again.sp").exists()
