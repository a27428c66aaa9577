# ----------------------------------------------------------------------
# model.py   conversion-matrix model of the mixer from block runs
# ----------------------------------------------------------------------
"""Conversion gain, feedthrough and noise of the mixer over LO sidebands.

Every node of the ring carries one phasor for each frequency f + k f_lo,
k = -K .. K.  The quad enters as the Toeplitz matrices of the harmonics of
its terminal conductance G(t) and capacitance C(t), i(t) = G v + d(C v)/dt,
read along the gate waveform that the LO buffer gives at the corner.  The
fixed elements and the IF amplifier's input enter at the admittance that
ngspice gives for them at each sideband frequency, and the amplifier's
gain turns the IF node voltages into the output.

    python3 -m pumice_quad.model [--no-transistors] [--if-hz F1,F2,..]

runs as the model bench of the mixer configuration, in $SIGNOFF_DIR with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and prints 'name = number' lines.
"""
import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pumice_quad import blocks, conductance, fft, post
from pumice_quad.ring import toeplitz

SIDEBANDS = 9
PUMP_STEPS = 128
SOURCE_OHM = 50.0
BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
GMIN = 1e-12
LO_AMP = 0.3
LO_HZ = 2.5e9
IF_HZ = 100e6

NODES = ("pin_p", "pin_n", "src_p", "src_n", "ifq_p", "ifq_n")
INDEX = {name: number for number, name in enumerate(NODES)}

# switch, source terminal, IF terminal
SWITCHES = (("m1", "src_p", "ifq_p"), ("m2", "src_p", "ifq_n"),
            ("m3", "src_n", "ifq_p"), ("m4", "src_n", "ifq_n"))

# Ring nets of the parents, by file
PARENTS = (
    ("cells/mixer_core.sp", {"rf_p": "pin_p", "rf_n": "pin_n", "src_p": "src_p",
                             "src_n": "src_n", "ifq_p": "ifq_p", "ifq_n": "ifq_n"}),
    ("cells/rx_mixer.sp", {"rf_p": "pin_p", "rf_n": "pin_n", "ifq_p": "ifq_p", "ifq_n": "ifq_n"}),
)


# ----------------------------------------------------------------------
# the circuit as the model sees it
# ----------------------------------------------------------------------
@dataclass
class Admittances:
    """A table of admittances against positive frequency, read at signed ones."""
    frequencies: np.ndarray
    values: np.ndarray          # frequency x ...

    def at(self, frequency):
        # a negative sideband is the conjugate of its positive image
        position = np.argmin(np.abs(self.frequencies - abs(frequency)))
        if abs(self.frequencies[position] - abs(frequency)) > 1e-6 * abs(frequency) + 1.0:
            raise KeyError(f"no admittance at {frequency:g} Hz")
        value = self.values[position]
        return value if frequency >= 0 else np.conj(value)


@dataclass
class Mixer:
    quad_g: np.ndarray          # port x port x harmonic, complex c_0 .. c_2K
    quad_c: np.ndarray
    gate_c: np.ndarray          # port x gate x step, farad
    gate_slope: np.ndarray      # gate x step, volt per second
    gate_lo: complex            # differential gate phasor at f_lo
    elements: list              # (node_a, node_b or None, Admittances)
    amp_admittance: Admittances # port x port
    amp_gain: Admittances       # port
    lo_hz: float
    temp_k: float


def sideband_frequencies(base, lo_hz, sidebands=SIDEBANDS):
    return base + np.arange(-sidebands, sidebands + 1) * lo_hz


def needed_frequencies(lo_hz, if_list, sidebands=SIDEBANDS):
    """Positive frequencies at which elements and the amplifier are read."""
    values = {round(abs(value)) for base in list(if_list) + [0.0]
              for value in sideband_frequencies(base, lo_hz, sidebands)}
    values.discard(0)
    values.add(1000)            # stands for DC on the LO-harmonic solution
    return np.array(sorted(values), dtype=float)


def _signed(frequencies):
    # the DC row of an LO-harmonic solution reads the 1 kHz entry
    return np.where(frequencies == 0.0, 1000.0, frequencies)


def nodal_matrix(mixer, base, with_amplifier=True):
    size = 2 * SIDEBANDS + 1
    frequencies = sideband_frequencies(base, mixer.lo_hz)
    omega = 2.0 * math.pi * frequencies
    matrix = GMIN * np.eye(len(NODES) * size, dtype=complex)

    def span(node):
        return slice(INDEX[node] * size, (INDEX[node] + 1) * size)

    def stamp(node_a, node_b, values):
        diagonal = np.diag(values)
        matrix[span(node_a), span(node_a)] += diagonal
        if node_b is not None:
            matrix[span(node_b), span(node_b)] += diagonal
            matrix[span(node_a), span(node_b)] -= diagonal
            matrix[span(node_b), span(node_a)] -= diagonal

    for pin in ("pin_p", "pin_n"):
        stamp(pin, None, np.full(size, 1.0 / SOURCE_OHM, dtype=complex))
    for node_a, node_b, table in mixer.elements:
        stamp(node_a, node_b, np.array([table.at(value) for value in _signed(frequencies)]))

    for row, port in enumerate(blocks.QUAD_PORTS):
        for column, driven in enumerate(blocks.QUAD_PORTS):
            block = (toeplitz(mixer.quad_g[row, column], size)
                     + 1j * omega[:, None] * toeplitz(mixer.quad_c[row, column], size))
            matrix[span(port), span(driven)] += block

    if with_amplifier:
        values = np.array([mixer.amp_admittance.at(value) for value in _signed(frequencies)])
        for row, port in enumerate(blocks.AMP_PORTS):
            for column, driven in enumerate(blocks.AMP_PORTS):
                matrix[span(port), span(driven)] += np.diag(values[:, row, column])
    return matrix


def node_vector(voltages, node, order):
    size = 2 * SIDEBANDS + 1
    return voltages[INDEX[node] * size + order + SIDEBANDS]


def output(mixer, voltages, frequency, order):
    """Differential amplifier output at one sideband, from the IF node voltages."""
    gain = mixer.amp_gain.at(frequency)
    return (gain[0] * node_vector(voltages, "ifq_p", order)
            + gain[1] * node_vector(voltages, "ifq_n", order))


# ----------------------------------------------------------------------
# gain, feedthrough and noise
# ----------------------------------------------------------------------
@dataclass
class Figures:
    cg_db: float
    quad_db: float
    rf_if_db: float
    lo_if_db: float
    nf_dsb_db: float
    output_resistance: float
    noise: "Noise"
    input_impedance: complex


def rf_solution(mixer, if_hz):
    """Antiphase RF at f_lo - f_if from the two 50 ohm sources, 1 V differential EMF."""
    matrix = nodal_matrix(mixer, if_hz)
    currents = np.zeros(matrix.shape[0], dtype=complex)
    size = 2 * SIDEBANDS + 1
    for pin, sign in (("pin_p", 0.5), ("pin_n", -0.5)):
        currents[INDEX[pin] * size - 1 + SIDEBANDS] += sign / SOURCE_OHM
    return matrix, np.linalg.solve(matrix, currents)


def ratio_db(numerator, denominator):
    # a ring that converts nothing still prints a number, far below any limit
    return 20.0 * math.log10(max(abs(numerator), 1e-30) / max(abs(denominator), 1e-30))


def gain_figures(mixer, if_hz):
    matrix, voltages = rf_solution(mixer, if_hz)
    pins = node_vector(voltages, "pin_p", -1) - node_vector(voltages, "pin_n", -1)
    quad = node_vector(voltages, "ifq_p", 0) - node_vector(voltages, "ifq_n", 0)
    converted = output(mixer, voltages, if_hz, 0)
    leaked = output(mixer, voltages, if_hz - mixer.lo_hz, -1)
    return (ratio_db(converted, pins), ratio_db(quad, pins), ratio_db(pins, leaked), matrix,
            input_impedance(voltages))


def input_impedance(voltages):
    """Differential impedance at the RF pins, at +f_rf, from the solution of rf_solution.

    The RF is solved at the sideband f_if - f_lo, whose phasors are the
    conjugates of those at the positive RF frequency.
    """
    pin_p = node_vector(voltages, "pin_p", -1)
    pin_n = node_vector(voltages, "pin_n", -1)
    current_p = (0.5 - pin_p) / SOURCE_OHM
    current_n = (-0.5 - pin_n) / SOURCE_OHM
    return np.conj((pin_p - pin_n) / ((current_p - current_n) / 2.0))


def lo_feedthrough_db(mixer):
    """Gate charge pumped into the ring terminals, solved on the LO harmonics."""
    size = 2 * SIDEBANDS + 1
    matrix = nodal_matrix(mixer, 0.0)
    currents = np.zeros(matrix.shape[0], dtype=complex)
    for row, port in enumerate(blocks.QUAD_PORTS):
        # current into the quad terminal is drawn from the ring node
        into_quad = np.sum(mixer.gate_c[row] * mixer.gate_slope, axis=0)
        harmonics = conductance.complex_harmonics(into_quad, SIDEBANDS)
        for order in range(-SIDEBANDS, SIDEBANDS + 1):
            value = harmonics[abs(order)] if order >= 0 else np.conj(harmonics[abs(order)])
            currents[INDEX[port] * size + order + SIDEBANDS] -= value
    voltages = np.linalg.solve(matrix, currents)
    leaked = output(mixer, voltages, mixer.lo_hz, 1)
    return ratio_db(mixer.gate_lo, leaked)


def output_resistance(mixer, if_hz):
    """Resistance per side that the ring shows the amplifier at the IF."""
    matrix = nodal_matrix(mixer, if_hz, with_amplifier=False)
    currents = np.zeros(matrix.shape[0], dtype=complex)
    size = 2 * SIDEBANDS + 1
    currents[INDEX["ifq_p"] * size + SIDEBANDS] = 0.5
    currents[INDEX["ifq_n"] * size + SIDEBANDS] = -0.5
    voltages = np.linalg.solve(matrix, currents)
    differential = node_vector(voltages, "ifq_p", 0) - node_vector(voltages, "ifq_n", 0)
    return max(differential.real / 2.0, 1.0)


@dataclass
class Noise:
    """Output noise densities, V^2/Hz, by origin."""
    signal: float               # the two 50 ohm sources in the RF and image bands
    sources: float              # the two 50 ohm sources in every band
    elements: float = 0.0       # resistive part of the fixed elements
    switches: float = 0.0
    amplifier: float = 0.0

    @property
    def total(self):
        return self.sources + self.elements + self.switches + self.amplifier

    @property
    def nf_dsb_db(self):
        return 10.0 * math.log10(self.total / self.signal)

    def share_pct(self, name):
        return 100.0 * getattr(self, name) / self.total


def ring_noise(mixer, matrix, if_hz):
    """Output noise density of the ring's own sources, total and from the two signal bands.

    Each source is a current between two nodes at every sideband.  The
    transfer of all of them to the output is one solution of the transposed
    matrix.  A switch's channel noise is cyclostationary: its correlation
    between sidebands m and n is 4kT G_(m-n).
    """
    size = 2 * SIDEBANDS + 1
    selector = np.zeros(matrix.shape[0], dtype=complex)
    gain = mixer.amp_gain.at(if_hz)
    selector[INDEX["ifq_p"] * size + SIDEBANDS] = gain[0]
    selector[INDEX["ifq_n"] * size + SIDEBANDS] = gain[1]
    transfer = np.linalg.solve(matrix.T, selector).reshape(len(NODES), size)

    def of(node):
        return transfer[INDEX[node]] if node is not None else np.zeros(size)

    source = 4.0 * BOLTZMANN * REFERENCE_K / SOURCE_OHM
    thermal = 4.0 * BOLTZMANN * mixer.temp_k
    orders = np.arange(-SIDEBANDS, SIDEBANDS + 1)
    signal_bands = np.abs(orders) == 1
    from_sources = sum(source * np.abs(of(pin)) ** 2 for pin in ("pin_p", "pin_n"))
    parts = Noise(signal=float(np.sum(from_sources[signal_bands])),
                  sources=float(np.sum(from_sources)))

    frequencies = _signed(sideband_frequencies(if_hz, mixer.lo_hz))
    for node_a, node_b, table in mixer.elements:
        resistive = np.array([table.at(value).real for value in frequencies])
        parts.elements += thermal * float(np.sum(np.abs(of(node_a) - of(node_b)) ** 2 * resistive))

    for row, port in enumerate(blocks.QUAD_PORTS):
        for column, driven in enumerate(blocks.QUAD_PORTS):
            symmetric = 0.5 * (mixer.quad_g[row, column] + mixer.quad_g[column, row])
            correlation = toeplitz(symmetric, size)
            parts.switches += thermal * float(np.real(of(port) @ correlation @ np.conj(of(driven))))
    return parts


def figures(mixer, if_hz, amplifier_noise):
    """amplifier_noise(resistance) gives the amplifier's own output noise density."""
    cg_db, quad_db, rf_if_db, matrix, impedance = gain_figures(mixer, if_hz)
    resistance = output_resistance(mixer, if_hz)
    noise = ring_noise(mixer, matrix, if_hz)
    noise.amplifier = amplifier_noise(resistance)
    return Figures(cg_db, quad_db, rf_if_db, lo_feedthrough_db(mixer), noise.nf_dsb_db,
                   resistance, noise, impedance)


# ----------------------------------------------------------------------
# per-switch harmonics, read off the quad's terminal conductance
# ----------------------------------------------------------------------
def switch_harmonics(mixer):
    """G0 and G1 of each switch, from the conductance between its two terminals."""
    ports = blocks.QUAD_PORTS
    result = {}
    for name, source, drain in SWITCHES:
        coefficients = -mixer.quad_g[ports.index(drain), ports.index(source)]
        result[name] = (coefficients[0].real, 2.0 * abs(coefficients[1]))
    return result


# ----------------------------------------------------------------------
# from block runs to the model
# ----------------------------------------------------------------------
def quad_harmonics(pump):
    """c_0 .. c_2K of every terminal pair's conductance and capacitance."""
    count = 2 * SIDEBANDS
    ports = len(blocks.QUAD_PORTS)
    quad_g = np.zeros((ports, ports, count + 1), dtype=complex)
    quad_c = np.zeros_like(quad_g)
    for row in range(ports):
        for column in range(ports):
            quad_g[row, column] = conductance.complex_harmonics(pump.conductance[:, row, column], count)
            quad_c[row, column] = conductance.complex_harmonics(pump.capacitance[:, row, column], count)
    return quad_g, quad_c


def gate_terms(gate_p, gate_n, lo_hz):
    """Slew of both gates over the period, and the differential gate phasor at f_lo.

    The phasor is the c_1 of exp(j w t), like every solved node voltage, so
    the LO-to-IF ratio compares like with like.
    """
    gates = np.vstack([gate_p, gate_n])
    orders = np.fft.fftfreq(gates.shape[1], 1.0 / gates.shape[1])
    slope = np.real(np.fft.ifft(np.fft.fft(gates, axis=1) * 2j * math.pi * orders * lo_hz, axis=1))
    gate_lo = (conductance.complex_harmonics(gate_p, 1)[1]
               - conductance.complex_harmonics(gate_n, 1)[1])
    return slope, gate_lo


def build(runner, lo_amp, lo_hz, if_list, temp_c):
    drive = blocks.lo_drive(runner, PUMP_STEPS, lo_amp, lo_hz)
    pump = blocks.quad_pump(runner, drive, lo_hz)

    quad_g, quad_c = quad_harmonics(pump)
    ports = len(blocks.QUAD_PORTS)

    slope, gate_lo = gate_terms(drive.gate_p, drive.gate_n, lo_hz)

    frequencies = needed_frequencies(lo_hz, if_list)
    amplifier = blocks.amplifier_ac(runner, frequencies)
    for frequency in if_list:
        gain = abs(Admittances(frequencies, amplifier.gain).at(frequency)[0])
        if gain < 1.0:
            raise blocks.SimulationError(f"IF amplifier gain {gain:.3g} at {frequency:g} Hz: not biased")

    elements = []
    for path, nodes in PARENTS:
        elements += blocks.ring_elements(blocks.ROOT / path, nodes)
    if not elements:
        raise blocks.SimulationError("no ring elements found in the parents")
    values = blocks.element_admittances(runner, elements, frequencies)
    tables = [(element.node_a, element.node_b, Admittances(frequencies, values[:, number]))
              for number, element in enumerate(elements)]

    mixer = Mixer(quad_g, quad_c, pump.capacitance[:, :, ports:].transpose(1, 2, 0), slope,
                  gate_lo, tables, Admittances(frequencies, amplifier.admittance),
                  Admittances(frequencies, amplifier.gain), lo_hz, temp_c + 273.15)
    return mixer, drive


def transistor_gain(runner, lo_amp):
    """The whole mixer bench on transistors at the same corner."""
    folder = runner.folder / "mixer"
    folder.mkdir(exist_ok=True)
    bench = blocks.Runner(runner.header, runner.netlist, folder, runner.cpu_s)
    deck = bench.deck(blocks.ROOT / "benches" / "mixer.sp", "mixer", {"lo_amp": lo_amp})
    bench.run(deck, "transistors")
    try:
        return post.mixer(folder)
    except fft.RecordError as error:
        raise blocks.SimulationError(f"mixer bench: {error}") from error


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pumice_quad.model")
    parser.add_argument("--no-transistors", action="store_true",
                        help="the model alone, for sweeps outside CI")
    parser.add_argument("--if-hz", default=None,
                        help="comma-separated IF frequencies, the first one also sets the RF")
    options = parser.parse_args(arguments)

    environment = os.environ
    try:
        header = Path(environment["SIGNOFF_HEADER"])
        netlist = Path(environment["SIGNOFF_NETLIST"])
        folder = Path(environment["SIGNOFF_DIR"])
        temp_c = float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"model: needs the sign-off environment ({missing})", file=sys.stderr)
        return 2
    lo_amp = float(environment.get("SIGNOFF_LO_AMP") or LO_AMP)
    lo_hz = float(environment.get("SIGNOFF_LO_HZ") or LO_HZ)
    if_list = ([float(value) for value in options.if_hz.split(",")] if options.if_hz else [IF_HZ])

    runner = blocks.Runner(header, netlist, folder)
    try:
        mixer, drive = build(runner, lo_amp, lo_hz, if_list, temp_c)

        def noise_at(frequency):
            def density(resistance):
                return blocks.amplifier_noise(runner, frequency, resistance)
            return density

        results = {frequency: figures(mixer, frequency, noise_at(frequency)) for frequency in if_list}
        measured = None if options.no_transistors else transistor_gain(runner, lo_amp)
    except blocks.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    main_result = results[if_list[0]]
    lines = {
        "model_cg_db": main_result.cg_db,
        "model_quad_db": main_result.quad_db,
        "model_rf_if_db": main_result.rf_if_db,
        "model_lo_if_db": main_result.lo_if_db,
        "nf_dsb_db": main_result.nf_dsb_db,
        "ring_output_ohm": main_result.output_resistance,
        "model_zin_re_ohm": main_result.input_impedance.real,
        "model_zin_im_ohm": main_result.input_impedance.imag,
        "noise_sources_pct": main_result.noise.share_pct("sources"),
        "noise_elements_pct": main_result.noise.share_pct("elements"),
        "noise_switches_pct": main_result.noise.share_pct("switches"),
        "noise_amplifier_pct": main_result.noise.share_pct("amplifier"),
        "gate_period_change_mv": 1e3 * drive.period_change_v,
    }
    for name, (g0, g1) in switch_harmonics(mixer).items():
        lines[f"g0_{name}_ms"] = 1e3 * g0
        lines[f"g1_{name}_ms"] = 1e3 * g1
    if len(if_list) > 1:
        for frequency, result in results.items():
            tag = f"{frequency / 1e6:g}mhz"
            lines[f"model_cg_db_if_{tag}"] = result.cg_db
            lines[f"nf_dsb_db_if_{tag}"] = result.nf_dsb_db
    if measured is not None:
        lines["cg_db"] = measured["cg_db"]
        lines["rf_if_db"] = measured["rf_if_db"]
        lines["lo_if_db"] = measured["lo_if_db"]
        lines["zin_re_ohm"] = measured["zin_re_ohm"]
        lines["zin_im_ohm"] = measured["zin_im_ohm"]
        lines["gain_error_db"] = abs(main_result.cg_db - measured["cg_db"])
    lines["model_cpu_s"] = runner.cpu_s.get("model", 0.0)
    if measured is not None:
        lines["transistor_cpu_s"] = runner.cpu_s.get("transistors", 0.0)
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
