import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from molvga import start
from molvga.compression import bracket_point
from molvga.function import phasor
from molvga.raw import RawError, bare_name, read_raw, vector
from molvga.rf import db, instance, phase_change_deg, phase_deg, statements

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "molvga.sp"
BENCHES = ROOT / "benches"
CENTRE = 60e9
FREQUENCIES = np.linspace(56e9, 64e9, 9)  # ac lin 9 56e9 64e9 in the decks
Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
COMPRESSION_DB = 1.0
LINEAR_DB = 0.05  # the two lowest drive levels must agree this closely to stand for small signal

# Signal path of the top level: instance, then the nets at its input and output
CHAIN = (("mn_in", "xmnin"), ("in", "xin"), ("mn_mid", "xmnmid"), ("out", "xout"), ("mn_out", "xmnout"))
# Deck nets for the ports of the top level
TOP_PORTS = {"rfin": "rfin", "rfout": "rfout", "vcc": "vcc", "vddd": "vddd", "gnd": "0", "iref": "iref",
             "range": "range"}
# The amplifier opens at the input stage's cascode collector, whose CB device is close to a current
# source, so the output half keeps the interstage and the output-stage base feed at every frequency.
OPENING = "c1"
# Each half of the opened amplifier: its blocks and the excitations that drive it from either end
HALVES = {"input": (("mn_in", "in"), ("in", "load")), "output": (("mn_mid", "out", "mn_out"), ("drive", "out"))}
# Port nets of each block in the opened amplifier, and the sense source whose current enters or leaves it
BLOCK_PORTS = {
    "mn_in": (("rfin", "vsense_rfin"), ("b1", "vsense_b1")),
    "in": (("b1", "vsense_b1"), ("c1_load", "vsense_c1_load")),
    "mn_mid": (("c1", "vsense_c1"), ("b2", "vsense_b2")),
    "out": (("b2", "vsense_b2"), ("c2", "vsense_c2")),
    "mn_out": (("c2", "vsense_c2"), ("rfout", "vsense_rfout")),
}
ERROR_LINE = re.compile(r"^(error|fatal)|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class ModelError(Exception):
    """A block run that failed, or figures that the model cannot form from it."""


class BeyondLevels(ModelError):
    """A drive beyond the highest level that a stage was run at."""


# TWO-PORTS

def abcd_from_runs(forward, reverse):
    """ABCD matrices of a block at every point from two runs that drive it from either side.

    Each run gives (V1, I1, V2, I2) as arrays, I1 flowing into port 1 and I2 out of port 2, so that
    [V1 I1] = T [V2 I2] holds for both runs at once.
    """
    ports_in = np.stack([np.stack([forward[0], reverse[0]], -1), np.stack([forward[1], reverse[1]], -1)], -2)
    ports_out = np.stack([np.stack([forward[2], reverse[2]], -1), np.stack([forward[3], reverse[3]], -1)], -2)
    determinant = np.linalg.det(ports_out)
    scale = np.abs(ports_out).max(axis=(-2, -1)) ** 2
    if np.any(~np.isfinite(determinant)) or np.any(np.abs(determinant) < 1e-9 * scale):
        raise ModelError("the two runs do not drive the block independently")
    return ports_in @ np.linalg.inv(ports_out)


def cascade(*matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = total @ matrix
    return total


def s21(abcd, z0=Z0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2 / (a + b / z0 + c * z0 + d)


def input_impedance(abcd, load):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (a * load + b) / (c * load + d)


def output_impedance(abcd, source):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (d * source + b) / (c * source + a)


def open_voltage_gain(abcd, source):
    """Open-circuit output voltage per volt of source EMF behind the source impedance."""
    return 1 / (abcd[..., 0, 0] + abcd[..., 1, 0] * source)


def available_gain(abcd, source):
    output = output_impedance(abcd, source)
    if np.any(output.real <= 0) or np.any(np.real(source) <= 0):
        raise ModelError("available gain needs a source and an output impedance with positive real parts")
    return np.real(source) * np.abs(open_voltage_gain(abcd, source)) ** 2 / output.real


def at_centre(values, frequencies=FREQUENCIES):
    index = int(np.argmin(np.abs(frequencies - CENTRE)))
    if abs(frequencies[index] - CENTRE) > 1e-6 * CENTRE:
        raise ModelError("the sweep holds no point at 60 GHz")
    return values[index]


# NOISE

def noise_factor(input_noise, source_resistance, temperature=T0):
    """Noise factor from the input-referred noise voltage density (V²/Hz) of a noiseless source."""
    return 1 + input_noise / (4 * BOLTZMANN * temperature * source_resistance)


def current_noise_factor(input_noise, source_conductance, temperature=T0):
    """Noise factor from the input-referred noise current density (A²/Hz) of a noiseless Norton source."""
    return 1 + input_noise / (4 * BOLTZMANN * temperature * source_conductance)


def friis(factors, gains):
    """Noise factor of a cascade from each stage's noise factor and the available gains before it."""
    if len(gains) != len(factors) - 1:
        raise ModelError("a cascade needs one available gain between each two stages")
    total, gain = factors[0], 1.0
    for factor, stage_gain in zip(factors[1:], gains):
        gain *= stage_gain
        total += (factor - 1) / gain
    return total


# COMPRESSION

@dataclass
class Stage:
    """A stage's complex gain against the amplitude at its input, from one drive level to the next.

    The ratio to the gain at the lowest level is interpolated in the square of the amplitude, so a
    cubic stage, whose gain falls linearly in the square of the amplitude, is held exactly.
    """
    amplitudes: np.ndarray
    gains: np.ndarray

    def __post_init__(self):
        self.amplitudes = np.asarray(self.amplitudes, float)
        self.gains = np.asarray(self.gains, complex)
        if len(self.amplitudes) < 3 or len(self.gains) != len(self.amplitudes):
            raise ModelError("a stage needs at least three drive levels, each with its gain")
        if np.any(np.diff(self.amplitudes) <= 0) or self.amplitudes[0] <= 0:
            raise ModelError("drive levels must be positive and rise")
        if not np.all(np.isfinite(self.gains)) or np.any(self.gains == 0):
            raise ModelError("a drive level has no finite gain")
        if abs(db(self.gains[1] / self.gains[0])) > LINEAR_DB:
            raise ModelError(f"the two lowest drive levels differ by {float(db(self.gains[1] / self.gains[0])):.3f} dB, "
                             "so the lowest does not stand for small signal")
        ratio = self.gains / self.gains[0]
        squares = np.concatenate([[0.0], self.amplitudes ** 2])
        ratio = np.concatenate([[1.0], ratio])
        self._real = PchipInterpolator(squares, ratio.real, extrapolate=False)
        self._imag = PchipInterpolator(squares, ratio.imag, extrapolate=False)

    @property
    def highest(self):
        return float(self.amplitudes[-1])

    def compression(self, amplitude):
        """Complex gain at amplitude against the small-signal gain."""
        amplitude = np.asarray(amplitude, float)
        if np.any(amplitude > self.highest * (1 + 1e-12)) or np.any(amplitude < 0):
            raise BeyondLevels(f"drive {float(np.max(amplitude)):.4g} lies beyond the highest level run, {self.highest:.4g}")
        square = np.minimum(amplitude ** 2, self.highest ** 2)
        return self._real(square) + 1j * self._imag(square)


def cascade_compression(stages, couplings, amplitude):
    """Complex compression of a cascade at the first stage's input amplitude.

    couplings[i] is the small-signal ratio of stage i+1's input to stage i's output. Each stage's output
    is its input times its small-signal gain and its compression.
    """
    if len(couplings) != len(stages) - 1:
        raise ModelError("a cascade needs one coupling between each two stages")
    total, drive = 1.0 + 0j, amplitude
    for index, (stage, small_signal) in enumerate(stages):
        squeeze = stage.compression(drive)
        total *= squeeze
        if index < len(couplings):
            drive = abs(drive * small_signal * squeeze * couplings[index])
    return total


def one_db_input(stages, couplings, drop_db=COMPRESSION_DB):
    """First-stage input amplitude at which the cascade's gain has fallen drop_db below small signal."""
    def shortfall(amplitude):
        return float(db(cascade_compression(stages, couplings, amplitude))) + drop_db

    # the highest first-stage drive that keeps every later stage inside the levels it was run at; a
    # stage whose gain rises with drive takes a later one there sooner, so the search ends at the first
    # drive that leaves the levels
    reach, gain = stages[0][0].highest, 1.0
    for index, coupling in enumerate(couplings):
        gain *= abs(stages[index][1] * coupling)
        reach = min(reach, stages[index + 1][0].highest / gain)
    grid = np.geomspace(stages[0][0].amplitudes[0], reach, 400)
    values = []
    for amplitude in grid:
        try:
            values.append(shortfall(amplitude))
        except BeyondLevels:
            break
    if not values:
        raise ModelError("the lowest level already drives a later stage beyond its levels")
    grid = grid[:len(values)]
    below = next((index for index, value in enumerate(values) if value <= 0), None)
    if below is None:
        raise ModelError(f"the cascade compresses by {-(values[-1] - drop_db):.2f} dB at most within the levels run, "
                         f"not {drop_db:g} dB")
    if below == 0:
        raise ModelError("the cascade is already compressed at the lowest level")
    return brentq(shortfall, grid[below - 1], grid[below], xtol=1e-12 * grid[below], rtol=1e-10)


@dataclass
class Split:
    """The two halves at the opening, at one frequency.

    The input half drives load, the output half's input impedance, and first_gain is the voltage
    there per volt of source EMF at RFIN. The output half is driven by the input half's Norton
    equivalent, a current in parallel with source, its output admittance, and second_gain is the
    voltage across 50 ohm at RFOUT per ampere. coupling turns the first into the second's current.
    """
    load: complex
    source: complex
    first_gain: complex
    second_gain: complex
    coupling: complex

    @classmethod
    def at_opening(cls, first, second, z0=Z0):
        load = complex(input_impedance(second, z0))
        source = 1 / complex(output_impedance(first, z0))
        first_gain = complex(voltage_gain(first, z0, load))
        second_gain = complex(voltage_gain(second, 1 / source, z0)) / source
        return cls(load, source, first_gain, second_gain, source + 1 / load)


def voltage_gain(abcd, source, load):
    """Voltage across load per volt of source EMF behind source."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return load / (a * load + b + c * source * load + d * source)


def available_dbm(emf, resistance=Z0):
    return 10 * np.log10(np.asarray(emf) ** 2 / (8 * resistance) / 1e-3)


# NETLISTS OF THE BLOCK RUNS

def top_instances(path=TOP):
    """Instance statements of the top level, as words, with its ports named as the decks name them."""
    inside, ports, found = False, [], []
    for line in statements(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == "molvga":
            inside, ports = True, [word.lower() for word in words[2:]]
        elif keyword == ".ends":
            inside = False
        elif inside:
            found.append(words)
    if sorted(ports) != sorted(TOP_PORTS):
        raise ModelError(f"{path}: molvga has ports {ports}, not {sorted(TOP_PORTS)}")
    return [[words[0]] + [TOP_PORTS.get(word.lower(), word) for word in words[1:-1]] + [words[-1]] for words in found]


# Instances and sense sources that a run of one half leaves out. A run of the input half keeps the
# interstage as its load, ended at b2 by the deck, and the output match, which holds the pin
# decoupling of the supply network.
LEFT_OUT = {"both": set(), "input": {"xout", "vsense_c2"},
            "output": {"xmnin", "xin", "vsense_rfin", "vsense_b1", "vsense_c1_load"}}


def opened_amplifier(path=TOP, half="both"):
    """The top level as flat deck lines, opened between the input stage and the interstage.

    Every block of the signal path gets a sense source at each port. The input stage then ends on
    c1_load and the interstage starts from c1_port, each to be terminated by the deck. With half
    "input" or "output", the other half's stages are left out.
    """
    lines = [f"* Opened from {Path(path).name} by molvga/model.py ({half})"]
    instances = {words[0].lower(): words for words in top_instances(path)}
    chain = [name for _, name in CHAIN]
    missing = [name for name in chain if name not in instances]
    if missing:
        raise ModelError(f"the top level has no {', '.join(missing)}")

    nets = [instances[name][1].lower() for name in chain] + [instances[chain[-1]][2].lower()]
    if nets[0] != "rfin" or nets[-1] != "rfout" or nets[2] != OPENING or any(
            instances[before][2].lower() != instances[after][1].lower() for before, after in zip(chain, chain[1:])):
        raise ModelError(f"the signal path of the top level does not run rfin, {', '.join(nets[1:-1])}, rfout with "
                         f"{OPENING} into the interstage")

    body = [" ".join(words) for name, words in instances.items() if name not in chain]
    body.append("vsense_rfin rfin_port rfin 0")
    for index, name in enumerate(chain):
        words = list(instances[name])
        output = nets[index + 1]
        if output == OPENING:
            words[2] = f"{output}_load_x"
            body += [" ".join(words), f"vsense_{output}_load {output}_load_x {output}_load 0",
                     f"vsense_{output} {output}_port {output} 0"]
            continue
        words[2] = f"{output}_x"
        body += [" ".join(words), f"vsense_{output} {output}_x {output} 0"]
    lines += [line for line in body if line.split()[0].lower() not in LEFT_OUT[half]]
    return "\n".join(lines) + "\n"


# Deck-level nodes of the whole-amplifier run that every block run also has
SUPPLY_NODES = {"vcc", "vcc_pad", "vcc_wire", "vddd", "vddd_pad", "vddd_wire", "iref", "range", "range_source"}
# Nets of the top level that a run of one half does not have
HALF_NETS = {"both": set(), "input": set(), "output": {"b1"}}


def operating_point(path):
    """Node voltages of the one operating point in a raw file, by their names in the deck."""
    plots = [plot for plot in read_raw(path) if plot.name.lower() == "operating point"]
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} operating points, not one")
    found = {}
    for written, values in plots[0].vectors.items():
        name = bare_name(written)
        if "#" in name or name.startswith(("i(", "@")) or len(values) != 1:
            continue
        value = float(np.real(values[0]))
        if not np.isfinite(value):
            raise RawError(f"{path}: {name} is not finite")
        found[name] = value
    return found


def nodesets(path, half="both"):
    """.nodeset lines for a block run from the whole amplifier's operating point at the same corner.

    Opening the amplifier at c1 moves its DC nodes little, since c1 keeps its collector feed in the
    interstage and the input stage's collector is held at the same voltage by the deck, so the whole
    amplifier's solution is a close start for every block run.
    """
    left_out = {name for name in LEFT_OUT[half] if name.startswith("x")}
    lines = []
    for name, value in operating_point(path).items():
        if name.startswith("xdut."):
            node = name.removeprefix("xdut.")
            if node.split(".")[0] in left_out or node in HALF_NETS[half]:
                continue
        elif name in SUPPLY_NODES:
            node = name
        else:
            continue
        lines.append(f".nodeset v({node})={value:.9g}")
    if len(lines) < 20:
        raise RawError(f"{path}: only {len(lines)} node voltages")
    return "\n".join(lines) + "\n"


def collector_feed(path):
    """Deck lines that hold the input stage's collector at its DC voltage in the whole amplifier.

    The choke is open across the band, so the AC runs see only their port at c1_load.
    """
    voltages = operating_point(path)
    name = f"xdut.{OPENING}"
    if name not in voltages:
        raise RawError(f"{path}: no {name}")
    return "\n".join([
        "* Written by molvga/model.py from the whole amplifier's operating point",
        f"vfeed_{OPENING} feed_{OPENING} 0 dc {voltages[name]:.9g}",
        f"lfeed_{OPENING} feed_{OPENING} {OPENING}_load 1u", ""])


# BLOCK RUNS

@dataclass
class Runs:
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
        return cls(*(Path(os.environ[name]) for name in names))

    def simulate(self, name, body, extra="", netlist=None):
        """Write and run one deck, and fail on any error ngspice reports."""
        return self.finish(self.launch(name, body, extra, netlist))

    def launch(self, name, body, extra="", netlist=None):
        """Write one deck and start ngspice on it, for finish() to wait for."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        for stale in self.folder.glob(f"{name}_*.raw"):
            stale.unlink()
        deck.write_text("\n".join([
            f"molvga model: {name} block run",
            f".include {self.header}",
            f".include {netlist or self.netlist}",
            f".include {ROOT / 'ip' / 'molvga.sp'}",
            f".include {BENCHES / 'supplies.inc'}",
            extra,
            f".include {BENCHES / 'model' / body}",
            ".end", ""]))
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT)
        return deck, log, process

    @staticmethod
    def finish(running):
        deck, log, process = running
        status = process.wait()
        errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.search(line.strip())]
        if status != 0 or errors:
            raise ModelError(f"{deck.name}: ngspice exit {status}; {errors[0] if errors else 'see ' + log.name}")
        return log


def ac_run(path, names):
    """Frequency and the named vectors of one AC run."""
    plots = [plot for plot in read_raw(path) if any(key.lower() == "frequency" for key in plot.vectors)]
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} AC plots, not one")
    frequency = vector(plots[0], "frequency").real
    if len(frequency) != len(FREQUENCIES) or not np.allclose(frequency, FREQUENCIES, rtol=1e-9):
        raise RawError(f"{path}: the sweep is not 56 to 64 GHz in 1 GHz steps")
    found = {name: vector(plots[0], name).astype(complex) for name in names}
    if not all(np.all(np.isfinite(values)) for values in found.values()):
        raise RawError(f"{path}: NaN or infinite values")
    return found


def port_variables(run, block):
    (net_in, sense_in), (net_out, sense_out) = BLOCK_PORTS[block]
    return run[net_in], run[f"i({sense_in})"], run[net_out], run[f"i({sense_out})"]


def block_matrices(folder):
    """ABCD of every block, those of the output half in each range, from the opened amplifier's runs."""
    names = [net for ports in BLOCK_PORTS.values() for net, _ in ports]
    names += [f"i({sense})" for ports in BLOCK_PORTS.values() for _, sense in ports]
    names = list(dict.fromkeys(names))
    runs = {}
    for path in sorted(Path(folder).glob("blocks_*.raw")):
        runs[path.stem.removeprefix("blocks_")] = ac_run(path, names)
    wanted = {"high_in", "high_load", "high_drive", "high_out", "low_drive", "low_out"}
    if set(runs) != wanted:
        raise ModelError(f"block runs found: {sorted(runs)}, not {sorted(wanted)}")

    matrices = {}
    for block in HALVES["input"][0]:
        matrices[block] = abcd_from_runs(port_variables(runs["high_in"], block), port_variables(runs["high_load"], block))
    for range_name in ("high", "low"):
        for block in HALVES["output"][0]:
            matrices[f"{block}_{range_name}"] = abcd_from_runs(port_variables(runs[f"{range_name}_drive"], block),
                                                               port_variables(runs[f"{range_name}_out"], block))
    return matrices


def amplifier_s21(folder):
    """S21 of the whole amplifier in each range, from its runs with a 1 V source behind 50 ohm."""
    found = {}
    for range_name in ("high", "low"):
        run = ac_run(Path(folder) / f"amp_{range_name}.raw", ("rfin", "rfout"))
        found[range_name] = 2 * run["rfout"]
    if np.array_equal(found["high"], found["low"]):
        raise ModelError("the two ranges of the whole amplifier are the same run")
    return found


def supply_current(path):
    """VCC pin current (mA) at the whole amplifier's operating point."""
    plots = [plot for plot in read_raw(path) if plot.name.lower() == "operating point"]
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} operating points, not one")
    values = vector(plots[0], "i(vsupply)").real
    if len(values) != 1 or not np.isfinite(values[0]):
        raise RawError(f"{path}: i(vsupply) is not one finite value")
    return float(-1e3 * values[0])


def output_half(matrices, range_name):
    """The interstage, output stage and output match in one range, cascaded."""
    return cascade(*(matrices[f"{block}_{range_name}"] for block in HALVES["output"][0]))


def model_s21(matrices):
    front = cascade(*(matrices[block] for block in HALVES["input"][0]))
    return {range_name: s21(cascade(front, output_half(matrices, range_name))) for range_name in ("high", "low")}




# MISMATCH

MISMATCH_CORNER = "tt"  # where the 300-sample record stands; each sensitivity run costs an operating point
PERTURBATION = 0.1  # relative change of one side's area or one degeneration in a sensitivity run
AREA_SIGMA = 0.10 / 2  # four Nx=1 draws a side, each with 10% area sigma in the kit's mismatch library
DEGENERATION_SIGMA = 0.012  # rsil sheet resistance, 1 sigma
SWITCHED, FIXED = 1, 4  # a pair of each kind; the other five switched pairs and the other fixed pair match them
# Sensitivity runs: which pair, what changes, and how many sides or resistors of the row carry that draw
SENSITIVITIES = (("switched_signal", SWITCHED, "signal", 6, AREA_SIGMA),
                 ("switched_dump", SWITCHED, "dump", 6, AREA_SIGMA),
                 ("fixed_signal", FIXED, "signal", 2, AREA_SIGMA),
                 ("switched_degeneration", SWITCHED, "degeneration", 6, DEGENERATION_SIGMA),
                 ("fixed_degeneration", FIXED, "degeneration", 2, DEGENERATION_SIGMA))


def perturbed_cells(netlist, pair, part, change=PERTURBATION):
    """The cells with one side of one steering pair scaled in area, or its degeneration lengthened.

    The devices are found by their nets, since extraction renumbers them: the signal side has its
    collector on OUT and its base on bsN, the dump side dump and bdN, both the emitter on eN, and the
    degeneration runs from eN to cc.
    """
    emitter = f"e{pair}"
    wanted = {"signal": ["out", f"bs{pair}", emitter], "dump": ["dump", f"bd{pair}", emitter]}.get(part)
    lines, inside, changed = [], False, 0
    for line in netlist.splitlines():
        line = line.split(";")[0].rstrip()
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "molvga_out"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            name, nodes, model_name = instance(words)
            if wanted and model_name == "npn13g2" and nodes[:3] == wanted:
                line, changed = f"{line} m={1 + change:g}", changed + 1
            elif part == "degeneration" and model_name == "rsil" and sorted(nodes[:2]) == sorted([emitter, "cc"]):
                lengths = [word for word in words if word.lower().startswith("l=")]
                if len(lengths) != 1:
                    raise ModelError(f"the degeneration {name} of pair {pair} has no single length")
                length = float(lengths[0][2:].lower().removesuffix("u")) * (1 + change)
                line, changed = line.replace(lengths[0], f"l={length:.6g}u"), changed + 1
        lines.append(line)
    expected = 1 if part == "degeneration" else 4
    if changed != expected:
        raise ModelError(f"found {changed} {part} parts of pair {pair} in molvga_out, not {expected}")
    return "\n".join(lines) + "\n"


def range_figures(matrices, output_high, output_low):
    """Step (dB) and signed phase change (deg) at 60 GHz with the given output-stage matrices."""
    front = cascade(*(matrices[block] for block in HALVES["input"][0]))
    high = at_centre(s21(cascade(front, output_high)))
    low = at_centre(s21(cascade(front, output_low)))
    return float(db(high / low)), float(np.degrees(np.angle(high / low)))


def output_matrices(folder):
    """The output half in each range, cascaded, from a run of the output half alone."""
    names = ["c1", "b2", "c2", "rfout", "i(vsense_c1)", "i(vsense_b2)", "i(vsense_c2)", "i(vsense_rfout)"]
    found = {}
    for range_name in ("high", "low"):
        drive = ac_run(Path(folder) / f"output_{range_name}_drive.raw", names)
        out = ac_run(Path(folder) / f"output_{range_name}_out.raw", names)
        found[range_name] = cascade(*(abcd_from_runs(port_variables(drive, block), port_variables(out, block))
                                      for block in HALVES["output"][0]))
    return found


def mismatch_sigmas(runs, matrices, opened):
    """Step and phase sigma at 60 GHz from one sensitivity run for each kind of draw in the steering row.

    opened holds the include lines of the opened amplifier and its starting voltages in each range.
    """
    netlist = runs.netlist.read_text()
    nominal = range_figures(matrices, output_half(matrices, "high"), output_half(matrices, "low"))
    found, step_variance, phase_variance = {}, 0.0, 0.0
    for name, pair, part, count, sigma in SENSITIVITIES:
        folder = runs.folder / name
        folder.mkdir(exist_ok=True)
        cells = folder / "cells.spice"
        cells.write_text(perturbed_cells(netlist, pair, part))
        for range_name in ("high", "low"):
            Runs(folder, runs.header, cells).simulate(f"output_{range_name}", f"output_{range_name}.inc",
                                                      extra=opened[range_name])
        output = output_matrices(folder)
        step, phase = range_figures(matrices, output["high"], output["low"])
        step_slope = (step - nominal[0]) / PERTURBATION
        phase_slope = (phase - nominal[1]) / PERTURBATION
        found[f"step_per_{name}_db"] = step_slope
        found[f"phase_per_{name}_deg"] = phase_slope
        step_variance += count * (step_slope * sigma) ** 2
        phase_variance += count * (phase_slope * sigma) ** 2
    found["model_step_sigma_db"] = float(np.sqrt(step_variance))
    found["model_phase_sigma_deg"] = float(np.sqrt(phase_variance))
    return found


# STAGE RUNS

LEVELS_DBM = (-40.0, -34.0, -27.0, -22.0, -19.0, -16.5, -14.5, -12.5, -10.5, -8.5, -6.5, -4.5)  # available at RFIN
DWELL = 2e-9  # each drive level; the output half settles within 0.01 dB in 1.3 ns at tt
# The output half runs one level more, this far above the input half's highest drive mapped through
# the small-signal coupling, because an input half whose gain rises with drive reaches past that.
OUTPUT_HEADROOM_DB = 2.0
RAMP = 0.05e-9
WINDOW_PERIODS = 15
START = 0.1e-9
GAP = 0.3e-9
TONE = "sin(2*3.141592653589793*60e9*time)"


def reactance(name, first, second, value, frequency=CENTRE):
    """The capacitor or inductor with the given reactance at frequency, as a deck line."""
    omega = 2 * np.pi * frequency
    if abs(value) < 1e-3:
        return f"r{name} {first} {second} 1m"
    if value < 0:
        return f"c{name} {first} {second} {-1 / (omega * value):.6e}"
    return f"l{name} {first} {second} {value / omega:.6e}"


def shunt_admittance(name, node, admittance, frequency=CENTRE):
    """Deck lines of a resistor and a capacitor or coil from node to ground with the given admittance.

    Both branches return through 1 nF, so that the node keeps its DC from the circuit.
    """
    if admittance.real <= 0:
        raise ModelError(f"the admittance {admittance:.4g} S has no positive conductance")
    omega = 2 * np.pi * frequency
    lines = [f"r{name} {node} {name}_block {1 / admittance.real:.6e} noisy=0", f"c{name}_block {name}_block 0 1n"]
    if admittance.imag > 0:
        lines.append(f"c{name}_shunt {node} 0 {admittance.imag / omega:.6e}")
    elif admittance.imag < 0:
        lines += [f"l{name}_shunt {node} {name}_coil {-1 / (omega * admittance.imag):.6e}",
                  f"c{name}_coil {name}_coil 0 1n"]
    return lines


def schedule(count, start, dwell=DWELL):
    """Start and end of each drive level, and where the sequence has ramped down again."""
    levels = [(start + index * dwell, start + (index + 1) * dwell) for index in range(count)]
    return levels, levels[-1][1] + RAMP


def envelope(name, amplitudes, start, dwell=DWELL):
    """A PWL source that steps through amplitudes, one a dwell, ramped between levels."""
    levels, end = schedule(len(amplitudes), start, dwell)
    points = [(0.0, 0.0), (start, 0.0)]
    for (begin, finish), amplitude in zip(levels, amplitudes):
        points += [(begin + RAMP, amplitude), (finish, amplitude)]
    points.append((end, 0.0))
    return f"v{name} {name} 0 pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def input_drive(load, amplitudes, bias, dwell=DWELL):
    """Deck lines of the input half's 50 ohm tone source, and the output stage's input impedance at b2.

    The interstage stays in the run as the input stage's load, so c1 keeps its real collector feed
    and sees the output half's input impedance in the band. bias is the DC voltage of bias_out in
    the whole amplifier.
    """
    if load.real <= 0:
        raise ModelError(f"the output stage's input impedance {load:.4g} has no positive resistance")
    stop = schedule(len(amplitudes), START, dwell)[1] + GAP
    return "\n".join([
        "* Written by molvga/model.py from the block runs at this corner",
        "* 50 OHM SOURCE",
        envelope("envelope_in", amplitudes, START, dwell),
        f"btone_in tone_in 0 v = v(envelope_in)*{TONE}",
        "rport_in tone_in rfin_port 50 noisy=0",
        "* INTERSTAGE AS LOAD, OUTPUT-STAGE INPUT AT B2",
        f"vjoin_{OPENING} {OPENING}_load {OPENING}_port 0",
        f"rload_mid b2 load_mid {load.real:.6e} noisy=0",
        reactance("load_mid", "load_mid", "0", load.imag),
        "rload_mid_dc b2 0 1g noisy=0",
        "* Without the output stage nothing drives bias_out, and the interstage's choke and bypass",
        "* ring at each level step. The helper's source is held at its DC voltage instead.",
        f"vhold_bias_out bias_out 0 dc {bias:.9g}",
        "* OUTPUT MATCH LOAD",
        "rport_out rfout 0 50 noisy=0",
        f".csparam tstop={stop:.6e}", ""])


def output_drive(source, amplitudes, dwell=DWELL):
    """Deck lines of the output half's Norton source at c1 and its 50 ohm load.

    The tone current is v(tone_drive) in amperes, in parallel with the input half's output admittance.
    """
    stop = schedule(len(amplitudes), START, dwell)[1] + GAP
    return "\n".join([
        "* Written by molvga/model.py from the block runs at this corner",
        "* INPUT-HALF OUTPUT AS NORTON SOURCE",
        envelope("envelope_drive", amplitudes, START, dwell),
        f"btone_drive tone_drive 0 v = v(envelope_drive)*{TONE}",
        f"bdrive 0 {OPENING}_port i = v(tone_drive)",
        f"inoise_drive 0 {OPENING}_port dc 0 ac 0",
        *shunt_admittance("source_drive", f"{OPENING}_port", source),
        "* 50 OHM LOAD",
        "rport_out rfout 0 50 noisy=0",
        f".csparam tstop={stop:.6e}", ""])


def tone_gains(path, source, output, amplitudes, start, dwell=DWELL, periods=WINDOW_PERIODS):
    """Complex gain from the tone source to output at each level, and how far it still moved in each level."""
    plots = [plot for plot in read_raw(path) if any(key.lower() == "time" for key in plot.vectors)]
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} transient plots, not one")
    time = vector(plots[0], "time").real
    emf, response = vector(plots[0], source).real, vector(plots[0], output).real
    if not (np.all(np.isfinite(emf)) and np.all(np.isfinite(response))):
        raise RawError(f"{path}: NaN or infinite values")
    span = periods / CENTRE
    gains, drifts = [], []
    for (_, finish), amplitude in zip(schedule(len(amplitudes), start, dwell)[0], amplitudes):
        if finish > time[-1]:
            raise RawError(f"{path}: the run ends at {time[-1]:.4g} s, before the level that ends at {finish:.4g} s")
        late, early = (finish - span, finish), (finish - 2 * span, finish - span)
        source_late = phasor(time, emf, late)
        if abs(abs(source_late) - amplitude) > 1e-2 * amplitude:
            raise RawError(f"{path}: the tone at {source} is {abs(source_late):.4g} V, not {amplitude:.4g} V")
        gains.append(phasor(time, response, late) / source_late)
        drifts.append(abs(float(db(gains[-1] / (phasor(time, response, early) / phasor(time, emf, early))))))
    return np.array(gains), np.array(drifts)


def settling(drifts, amplitudes, reach):
    """Largest drift of the levels up to the first one at or beyond reach, which the 1 dB point depends on.

    Levels far past the 1 dB point can settle slowly or not at all (the output half at ff_cold) and
    have no bearing on it.
    """
    amplitudes = np.asarray(amplitudes, float)
    beyond = np.flatnonzero(amplitudes >= reach)
    last = beyond[0] if len(beyond) else len(amplitudes) - 1
    return float(np.max(np.asarray(drifts, float)[:last + 1]))


# TRANSISTOR BRACKET

BRACKET_CORNER = "tt"
BRACKET_SMALL_DBM = -40.0  # the small-signal level ahead of the bracket
BRACKET_STEP_DB = 1.0  # between the bracket's three levels, so that its half-width exceeds the row's 0.5 dB
BRACKET_DWELL = 3e-9
BRACKET_PERIODS = 30


def whole_nodesets(path):
    """.nodeset lines for the whole amplifier from its own operating point in another run."""
    lines = [f".nodeset v({name})={value:.9g}" for name, value in operating_point(path).items()
             if name.startswith("xdut.") or name in SUPPLY_NODES]
    if len(lines) < 20:
        raise RawError(f"{path}: only {len(lines)} node voltages")
    return "\n".join(lines) + "\n"


def bracket_drive(amplitudes):
    """Deck lines of the bracket's tone source, one level a dwell."""
    stop = schedule(len(amplitudes), START, BRACKET_DWELL)[1] + GAP
    return "\n".join([
        "* Written by molvga/model.py around the model's 1 dB compression point at this corner",
        envelope("envelope_in", amplitudes, START, BRACKET_DWELL),
        f"btone_in tone_in 0 v = v(envelope_in)*{TONE}",
        f".csparam tstop={stop:.6e}", ""])


def bracket_levels(input_p1db_dbm):
    """Available input levels of the bracket run: the small-signal level, then three around the model's point."""
    return [BRACKET_SMALL_DBM] + [input_p1db_dbm + step * BRACKET_STEP_DB for step in (-1, 0, 1)]


def bracket_figures(path, levels, op1db_dbm):
    """Figures of the bracket run against the model's output 1 dB point."""
    emf = np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.array(levels) / 10))
    gains, drifts = tone_gains(path, "tone_in", "rfout", emf, START, BRACKET_DWELL, BRACKET_PERIODS)
    gains_db = 20 * np.log10(2 * np.abs(gains))
    point = bracket_point(levels[1:], gains_db[1:], gains_db[0], op1db_dbm)
    found = {"bracket_gain_db": float(gains_db[0]), "bracket_drift_db": float(np.max(drifts)),
             "op1db_error_db": point["error_db"]}
    if point["inside"]:
        found["tran_op1db_dbm"] = point["output_dbm"]
    return found


def transistor_bracket(runs, input_p1db_dbm, op1db_dbm):
    """The whole amplifier on transistors at a small-signal level and three levels around the model's
    1 dB point, and the distance between the two 1 dB points."""
    levels = bracket_levels(input_p1db_dbm)
    emf = np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.array(levels) / 10))
    (runs.folder / "bracket_drive.sp").write_text(bracket_drive(emf))
    (runs.folder / "bracket_nodeset.sp").write_text(whole_nodesets(runs.folder / "amp_op_high.raw"))
    runs.simulate("bracket", "bracket.inc", extra=f".include {runs.folder / 'bracket_nodeset.sp'}")
    return bracket_figures(runs.folder / "bracket.raw", levels, op1db_dbm)


# COMMAND LINE

def echoed(log, names):
    """Figures that a deck echoed as 'name = number'."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise ModelError(f"{log}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise ModelError(f"{log}: no finite {', '.join(missing)}")
    return found


# Each range of the whole amplifier starts from a power-up in that range, as the benches do
# (benches/start.inc), since from ngspice's own start gmin stepping can turn back at a fold.
POWER_UP = "tran 1n 1u 0.99u 1n uic"
RANGE_SETTING = {"high": "", "low": "alter vrange dc = 0"}


def control(*lines):
    return "\n".join([".control", "set num_threads=1", "set filetype=binary", *lines, ".endc", ""])


def whole_amplifier(runs):
    """Operating point and 56 to 64 GHz run of the whole amplifier in each range.

    The operating point of each range starts the block runs in that range, whose netlists differ from
    this one only at the ports.
    """
    ports = f".include {BENCHES / 'model' / 'amp.inc'}"
    for range_name, setting in RANGE_SETTING.items():
        power = runs.folder / f"power_{range_name}.inc"
        power.write_text(control(setting, POWER_UP, f"write power_{range_name}.raw"))
        runs.simulate(f"power_{range_name}", power, extra=ports)
        start_lines = runs.folder / f"start_{range_name}.sp"
        start_lines.write_text(start.nodesets(runs.folder / f"power_{range_name}.raw"))
        amp = runs.folder / f"amp_{range_name}.inc"
        amp.write_text(control(setting, "op", f"write amp_op_{range_name}.raw", "ac lin 9 56e9 64e9",
                               f"write amp_{range_name}.raw v(rfin) v(rfout)"))
        runs.simulate(f"amp_{range_name}", amp, extra=f"{ports}\n.include {start_lines}")


def figures(runs):
    """Every figure of the model at the corner of the runs."""
    whole_amplifier(runs)
    (runs.folder / "opened.sp").write_text(opened_amplifier())
    opened = {}
    for range_name in ("high", "low"):
        operating = runs.folder / f"amp_op_{range_name}.raw"
        (runs.folder / f"nodeset_{range_name}.sp").write_text(nodesets(operating))
        (runs.folder / f"feed_{range_name}.sp").write_text(collector_feed(operating))
        opened[range_name] = "\n".join(f".include {runs.folder / name}" for name in
                                       ("opened.sp", f"nodeset_{range_name}.sp", f"feed_{range_name}.sp"))
        log = runs.simulate(f"blocks_{range_name}", f"blocks_{range_name}.inc", extra=opened[range_name])
        if range_name == "high":
            input_noise = echoed(log, ("input_noise",))["input_noise"] ** 2
    transistors = amplifier_s21(runs.folder)
    matrices = block_matrices(runs.folder)
    model = model_s21(matrices)

    found = {"op_supply_ma": supply_current(runs.folder / "amp_op_high.raw")}
    for range_name in ("high", "low"):
        found[f"model_gain_{range_name}_db"] = float(at_centre(db(model[range_name])))
        found[f"gain_{range_name}_db"] = float(at_centre(db(transistors[range_name])))
    found["gain_error_db"] = max(abs(found[f"model_gain_{name}_db"] - found[f"gain_{name}_db"]) for name in ("high", "low"))
    found["model_step_db"] = found["model_gain_high_db"] - found["model_gain_low_db"]
    found["model_phase_change_deg"] = float(phase_change_deg(phase_deg(at_centre(model["high"])),
                                                             phase_deg(at_centre(model["low"]))))
    # the two halves at 60 GHz, each between its real source and load
    first = at_centre(cascade(*(matrices[block] for block in HALVES["input"][0])))
    second = at_centre(output_half(matrices, "high"))
    output_stage = at_centre(cascade(matrices["out_high"], matrices["mn_out_high"]))
    split = Split.at_opening(first, second)
    if abs(2 * split.first_gain * split.coupling * split.second_gain / at_centre(model["high"]) - 1) > 1e-6:
        raise ModelError("the two halves do not multiply to the cascade")

    # compression of each half, between its real source and load
    emf = np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.array(LEVELS_DBM) / 10))
    drive = emf * abs(split.first_gain * split.coupling)
    drive = np.append(drive, drive[-1] * 10 ** (OUTPUT_HEADROOM_DB / 20))
    voltages = operating_point(runs.folder / "amp_op_high.raw")
    if "xdut.bias_out" not in voltages:
        raise ModelError("the whole amplifier's operating point has no bias_out")
    drives = {"output": output_drive(split.source, drive),
              "input": input_drive(complex(input_impedance(output_stage, Z0)), emf, voltages["xdut.bias_out"])}
    for half, lines in drives.items():
        (runs.folder / f"{half}_half.sp").write_text(opened_amplifier(half=half))
        (runs.folder / f"{half}_nodeset.sp").write_text(nodesets(runs.folder / "amp_op_high.raw", half))
        (runs.folder / f"stage_{half}_drive.sp").write_text(lines)

    # The output half's run is the longest, so it runs beside the others.
    def stage_run(half, launch):
        includes = f".include {runs.folder / f'{half}_half.sp'}\n.include {runs.folder / f'{half}_nodeset.sp'}"
        return launch(f"stage_{half}", f"stage_{half}.inc", extra=includes)

    running = stage_run("output", runs.launch)
    try:
        if os.environ.get("SIGNOFF_CORNER") == MISMATCH_CORNER:
            found.update(mismatch_sigmas(runs, matrices, opened))

        # noise of each half, referred to its noiseless source
        check = echoed(runs.simulate("noise_check", "noise_check.inc"), ("rsil_noise_ratio",))
        if abs(check["rsil_noise_ratio"] - 1) > 0.02:
            raise ModelError(f"rsil thermal noise is {check['rsil_noise_ratio']:.3f} of 4kTR, so .noise cannot be trusted")
        stage_run("input", runs.simulate)
    except BaseException:
        running[2].kill()
        raise
    log = runs.finish(running)
    output_noise = echoed(log, ("input_noise",))["input_noise"] ** 2
    factors = [noise_factor(input_noise, Z0), current_noise_factor(output_noise, split.source.real)]
    found["model_nf_db"] = float(10 * np.log10(friis(factors, [float(available_gain(first, Z0))])))

    gains_in, drifts_in = tone_gains(runs.folder / "stage_input.raw", "tone_in", OPENING, emf, START)
    gains_out, drifts_out = tone_gains(runs.folder / "stage_output.raw", "tone_drive", "rfout", drive, START)
    found["tran_gain_error_db"] = max(abs(float(db(gains_in[0] / split.first_gain))),
                                      abs(float(db(gains_out[0] / split.second_gain))))
    stages = [(Stage(emf, gains_in), gains_in[0]), (Stage(drive, gains_out), gains_out[0])]
    point = one_db_input(stages, [split.coupling])
    found["compression_drift_db"] = max(settling(drifts_in, emf, point),
                                        settling(drifts_out, drive, point * abs(split.first_gain * split.coupling)))
    gain_db = found["model_gain_high_db"]
    found["input_p1db_dbm"] = float(available_dbm(point))
    found["op1db_dbm"] = found["input_p1db_dbm"] + gain_db - COMPRESSION_DB

    levels = np.geomspace(emf[0], point * 10 ** (3 / 20), 40)
    rows = ["pin_dbm,pout_dbm,gain_db"]
    for level in levels:
        try:
            squeeze = float(db(cascade_compression(stages, [split.coupling], level)))
        except ModelError:
            break
        rows.append(f"{float(available_dbm(level)):.4f},{float(available_dbm(level)) + gain_db + squeeze:.4f},{gain_db + squeeze:.4f}")
    (runs.folder / "model_compression.csv").write_text("\n".join(rows) + "\n")

    if os.environ.get("SIGNOFF_CORNER") == BRACKET_CORNER:
        found.update(transistor_bracket(runs, found["input_p1db_dbm"], found["op1db_dbm"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m molvga.model", description="The amplifier's model from block runs.")
    parser.parse_args(argv)
    try:
        found = figures(Runs.from_environment())
    except (ModelError, RawError, start.StartError) as error:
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
