# ----------------------------------------------------------------------
# blocks.py   block runs that feed the conversion-matrix model
# ----------------------------------------------------------------------
"""Decks of the model's block runs, run through ngspice, and their records.

Every deck is one of benches/model/ with the corner's header and the cells'
netlist in front of it, written and run in a folder of the model's own.  A
run that ngspice reports as failed, or whose record is short or garbled,
raises SimulationError, so the model never works from a missing number.
"""
import math
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pumice_quad import wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

QUAD_PORTS = ("src_p", "src_n", "ifq_p", "ifq_n")
QUAD_SOURCES = ("vsp", "vsn", "vip", "vin")
GATE_SOURCES = ("vgp", "vgn")
AMP_PORTS = ("ifq_p", "ifq_n")
AMP_SOURCES = ("vip", "vin")

FAILURE = re.compile(r"(^\s*error\b|simulation\(s\) aborted|timestep too small|"
                     r"singular matrix|no convergence)", re.IGNORECASE | re.MULTILINE)


# Each .ac run appends one headerless row to its record
APPENDING_CONTROL = (".control", "set num_threads=1", "set appendwrite", "set wr_singlescale",
                     "option numdgt=12")


class SimulationError(RuntimeError):
    """A block run that did not give a usable record."""


# ----------------------------------------------------------------------
# running decks
# ----------------------------------------------------------------------
@dataclass
class Runner:
    header: Path
    netlist: Path
    folder: Path
    cpu_s: dict = field(default_factory=dict)

    def deck(self, template, name, params=None, control=""):
        """Writes NAME.sp from a template of benches/, returns its path."""
        lines = Path(template).read_text().splitlines()
        body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
        text = [f"* {lines[0]}", f".include {self.header}", f".include {self.netlist}", body]
        for key, value in (params or {}).items():
            text.append(f".param {key} = {float(value):.9g}")
        text += [control, ".end", ""]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text))
        return path

    def run(self, deck, group):
        """ngspice in batch mode; the child CPU time is booked under group."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = deck.with_suffix(".log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_s[group] = self.cpu_s.get(group, 0.0) + spent
        with open(self.folder / "cpu.txt", "a") as handle:
            handle.write(f"{deck.stem} {spent:.2f}\n")
        text = log.read_text(errors="replace")
        if result.returncode != 0 or FAILURE.search(text):
            match = FAILURE.search(text)
            reason = match.group(0).strip() if match else f"exit status {result.returncode}"
            raise SimulationError(f"{deck.name}: {reason} (see {log})")
        return text


def read_rows(path, columns, rows):
    """A headerless wrdata table of exactly rows lines of columns numbers."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as failure:
        raise SimulationError(f"no record {path}: {failure}") from failure
    if len(lines) != rows:
        raise SimulationError(f"{path} holds {len(lines)} rows, expected {rows}")
    try:
        data = np.array([[float(value) for value in line] for line in lines])
    except ValueError as failure:
        raise SimulationError(f"{path}: {failure}") from failure
    if data.shape != (rows, columns) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is not a table of {rows} by {columns} finite numbers")
    return data


def driven_ac(source, frequency, record, vectors, derived=()):
    """Control lines of one .ac run with only source driven, appended to record."""
    return ([f"alter @{source}[acmag] = 1", f"ac lin 1 {frequency:.9g} {frequency:.9g}"]
            + list(derived)
            + [f"wrdata {record} " + " ".join(vectors), "destroy", f"alter @{source}[acmag] = 0"])


def complex_columns(data, first=1):
    """Real and imaginary column pairs after the scale, as complex columns."""
    return data[:, first::2] + 1j * data[:, first + 1::2]


# ----------------------------------------------------------------------
# LO drive: the gate waveform in the mixer, LO alone
# ----------------------------------------------------------------------
@dataclass
class GateDrive:
    gate_p: np.ndarray          # one LO period on the phase grid
    gate_n: np.ndarray
    ring_bias: dict             # mean of each ring node over the period
    period_change_v: float      # largest change of a gate against the period before


def lo_drive(runner, samples, lo_amp, lo_hz):
    deck = runner.deck(DECKS / "lo_drive.sp", "lo_drive", {"lo_amp": lo_amp, "lo_hz": lo_hz})
    runner.run(deck, "model")
    path = runner.folder / "lo_drive.txt"
    names, columns = wrdata.read_table(path, ("time",), SimulationError, "LO drive record",
                                       minimum_rows=50)
    if names != ["time", "gate_p", "gate_n", *QUAD_PORTS]:
        raise SimulationError(f"{path} holds {names}, not the LO drive record")
    time = columns["time"]
    period = 1.0 / lo_hz
    if time[-1] - time[0] < 2.0 * period * 0.999:
        raise SimulationError(f"{path} holds less than two LO periods")

    def one_period(values, end):
        phase = (np.arange(samples) + 0.5) / samples
        return np.interp(end - period + phase * period, time, values)

    end = time[-1]
    gate_p = one_period(columns["gate_p"], end)
    gate_n = one_period(columns["gate_n"], end)
    change = max(np.max(np.abs(gate_p - one_period(columns["gate_p"], end - period))),
                 np.max(np.abs(gate_n - one_period(columns["gate_n"], end - period))))
    bias = {node: float(np.mean(one_period(columns[node], end))) for node in QUAD_PORTS}
    return GateDrive(gate_p, gate_n, bias, float(change))


# ----------------------------------------------------------------------
# quad pump: G + jwC of the quad terminals at each step of the LO cycle
# ----------------------------------------------------------------------
@dataclass
class QuadPump:
    conductance: np.ndarray     # step x port x driven (ports, then gates), siemens
    capacitance: np.ndarray     # same, farad


def quad_pump(runner, drive, frequency):
    lines = list(APPENDING_CONTROL)
    for node, source in zip(QUAD_PORTS, QUAD_SOURCES):
        lines.append(f"alter {source} dc = {drive.ring_bias[node]:.9g}")
    drivers = QUAD_SOURCES + GATE_SOURCES
    for gate_p, gate_n in zip(drive.gate_p, drive.gate_n):
        lines += [f"alter vgp dc = {gate_p:.9g}", f"alter vgn dc = {gate_n:.9g}"]
        for source in drivers:
            lines += driven_ac(source, frequency, "quad_pump.txt",
                               [f"i({name})" for name in QUAD_SOURCES])
    lines.append(".endc")
    record = runner.folder / "quad_pump.txt"
    record.unlink(missing_ok=True)
    runner.run(runner.deck(DECKS / "quad_pump.sp", "quad_pump", control="\n".join(lines)), "model")

    return read_quad_pump(record, drive.gate_p.size, frequency)


def read_quad_pump(record, steps, frequency):
    """The pump record: for each step, one row per driven source, in deck order."""
    drivers = QUAD_SOURCES + GATE_SOURCES
    data = read_rows(record, 1 + 2 * len(QUAD_SOURCES), steps * len(drivers))
    if np.any(np.abs(data[:, 0] - frequency) > 1e-6 * frequency):
        raise SimulationError(f"{record}: a row is not at {frequency:g} Hz")
    # Current into each quad terminal is minus the current through its source
    admittance = -complex_columns(data).reshape(steps, len(drivers), len(QUAD_PORTS))
    admittance = admittance.transpose(0, 2, 1)
    return QuadPump(admittance.real, admittance.imag / (2.0 * math.pi * frequency))


# ----------------------------------------------------------------------
# IF amplifier: input admittance and gain, and output noise
# ----------------------------------------------------------------------
@dataclass
class Amplifier:
    frequencies: np.ndarray     # hertz, positive
    admittance: np.ndarray      # frequency x port x driven port
    gain: np.ndarray            # frequency x driven port, differential output per volt


def amplifier_ac(runner, frequencies):
    lines = list(APPENDING_CONTROL)
    for frequency in frequencies:
        for source in AMP_SOURCES:
            lines += driven_ac(source, frequency, "if_amp_ac.txt", ["i(vip)", "i(vin)", "out"],
                               ["let out = v(if_p) - v(if_n)"])
    lines.append(".endc")
    record = runner.folder / "if_amp_ac.txt"
    record.unlink(missing_ok=True)
    runner.run(runner.deck(DECKS / "if_amp_ac.sp", "if_amp_ac", control="\n".join(lines)), "model")

    count = len(frequencies)
    data = read_rows(record, 7, count * len(AMP_SOURCES))
    if np.any(np.abs(data[:, 0] - np.repeat(frequencies, len(AMP_SOURCES))) > 1e-6 * data[:, 0]):
        raise SimulationError(f"{record}: frequencies out of order")
    values = complex_columns(data).reshape(count, len(AMP_SOURCES), 3)
    admittance = -values[:, :, :2].transpose(0, 2, 1)
    return Amplifier(np.asarray(frequencies, dtype=float), admittance, values[:, :, 2])


def amplifier_noise(runner, frequency, termination):
    """Differential output noise density, V^2/Hz, behind a noiseless termination."""
    control = "\n".join([".control", "set num_threads=1",
                         f"noise v(if_p,if_n) vsig lin 1 {frequency:.9g} {frequency:.9g}",
                         "print onoise_spectrum", ".endc"])
    deck = runner.deck(DECKS / "if_amp_noise.sp", "if_amp_noise", {"rterm": termination},
                       control=control)
    text = runner.run(deck, "model")
    match = re.search(r"^onoise_spectrum\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise SimulationError("if_amp_noise: no onoise_spectrum in the log")
    density = float(match.group(1).rstrip(","))
    if not math.isfinite(density) or density <= 0.0:
        raise SimulationError(f"if_amp_noise: output noise {density} is not a positive number")
    return density ** 2


# ----------------------------------------------------------------------
# fixed elements around the ring, as the kit gives them at the corner
# ----------------------------------------------------------------------
TERMINALS = {"cap_cmim": 2, "rhigh": 3, "rppd": 3, "rsil": 3}


@dataclass(frozen=True)
class Element:
    name: str
    node_a: str                 # ring node
    node_b: str                 # ring node, or None for ground
    line: str                   # the element with its terminals as {a} {b}


def ring_elements(path, nodes, ground="vss"):
    """Elements of a subcircuit file that sit between ring nodes or to ground.

    nodes maps the file's net names to the model's ring nodes.  Elements on
    other nets (the gate network, the LO side) are left out.
    """
    elements = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].strip()
        if not text or text[0] in "*.+":
            continue
        tokens = text.split()
        kind = tokens[0][0].lower()
        if kind in "cr":
            count, rest = 2, tokens[3:]
        elif kind == "x":
            model = next((token for token in tokens if token in TERMINALS), None)
            if model is None:
                continue
            count = TERMINALS[model]
            rest = tokens[1 + count:]
        else:
            continue
        terminals = tokens[1:1 + count]
        ends = terminals[:2]
        if any(end != ground and end not in nodes for end in ends) or all(end == ground for end in ends):
            continue
        if count == 3 and terminals[2] != ground:
            raise SimulationError(f"{path}: {tokens[0]} has its body on {terminals[2]}, not {ground}")
        mapped = [None if end == ground else nodes[end] for end in ends]
        if mapped[0] is None:
            mapped.reverse()
        body = " ".join(["{a}", "{b}"] + (["0"] if count == 3 else []) + rest)
        elements.append(Element(tokens[0], mapped[0], mapped[1], f"{tokens[0]} {body}"))
    return elements


def element_admittances(runner, elements, frequencies):
    """Admittance of each element at each frequency, one end driven, one grounded."""
    circuit, currents = [], []
    for number, element in enumerate(elements):
        circuit.append(f"ve{number} e{number} 0 dc 0 ac 1")
        circuit.append(element.line.replace("{a}", f"e{number}").replace("{b}", "0", 1)
                       .replace(element.name, f"{element.name}_e{number}", 1))
        currents.append(f"i(ve{number})")
    lines = list(APPENDING_CONTROL)
    for frequency in frequencies:
        lines += [f"ac lin 1 {frequency:.9g} {frequency:.9g}",
                  "wrdata elements.txt " + " ".join(currents), "destroy"]
    lines.append(".endc")
    template = runner.folder / "elements_template.sp"
    template.write_text("model elements: ring elements of the parents at the corner\n"
                        + "\n".join(circuit) + "\n")
    record = runner.folder / "elements.txt"
    record.unlink(missing_ok=True)
    runner.run(runner.deck(template, "elements", control="\n".join(lines)), "model")
    data = read_rows(record, 1 + 2 * len(elements), len(frequencies))
    return -complex_columns(data)
