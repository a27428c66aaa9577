# ----------------------------------------------------------------------
# test_model.py   conversion-matrix model against known answers
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from pumice_quad import blocks, conductance, model, ring

CASES = Path(__file__).parent / "cases"
THETA = conductance.phase_grid(model.PUMP_STEPS)
LO_HZ, IF_HZ, PUMP_HZ = 2.5e9, 100e6, 2.5e9
PORTS = blocks.QUAD_PORTS
DRIVERS = blocks.QUAD_SOURCES + blocks.GATE_SOURCES
STIFF = 1e6


def db(value):
    return 20.0 * math.log10(abs(value))


# ----------------------------------------------------------------------
# a quad and its surroundings, built without ngspice
# ----------------------------------------------------------------------
def switch_waveforms(gate, alpha, vth):
    """Conductance of each switch, m1 and m4 on g_p, m2 and m3 on g_n."""
    on_p = conductance.linear_law(gate, alpha, vth)
    on_n = conductance.antiphase(on_p)
    return {"m1": on_p, "m4": on_p, "m2": on_n, "m3": on_n}


def terminal_matrix(switches):
    """step x port x port conductance of the quad from its switches."""
    matrix = np.zeros((model.PUMP_STEPS, len(PORTS), len(PORTS)))
    for name, source, drain in model.SWITCHES:
        a, b = PORTS.index(source), PORTS.index(drain)
        g = switches[name]
        matrix[:, a, a] += g
        matrix[:, b, b] += g
        matrix[:, a, b] -= g
        matrix[:, b, a] -= g
    return matrix


def write_record(path, matrix):
    """A pump record as the deck writes it: a row per step and driven source."""
    with open(path, "w") as handle:
        for step in range(model.PUMP_STEPS):
            for column in range(len(DRIVERS)):
                fields = [PUMP_HZ]
                for row in range(len(PORTS)):
                    value = matrix[step, row, column] if column < len(PORTS) else 0.0
                    fields += [-value, 0.0]
                handle.write(" ".join(f"{field:.12e}" for field in fields) + "\n")


def constant(value, frequencies):
    return model.Admittances(frequencies, np.full(frequencies.size, value, dtype=complex))


def mixer_of(matrix, elements=(), temp_k=290.0):
    frequencies = model.needed_frequencies(LO_HZ, [IF_HZ])
    pump = blocks.QuadPump(matrix, np.zeros_like(matrix))
    quad_g, quad_c = model.quad_harmonics(pump)
    couplings = [(pin, src, constant(STIFF, frequencies))
                 for pin, src in (("pin_p", "src_p"), ("pin_n", "src_n"))]
    tables = couplings + [(a, b, constant(value, frequencies)) for a, b, value in elements]
    amplifier = model.Admittances(frequencies, np.zeros((frequencies.size, 2, 2), dtype=complex))
    gain = model.Admittances(frequencies, np.tile(np.array([1.0, -1.0], dtype=complex),
                                                  (frequencies.size, 1)))
    slope = np.zeros((2, model.PUMP_STEPS))
    gate_c = np.zeros((len(PORTS), 2, model.PUMP_STEPS))
    return model.Mixer(quad_g, quad_c, gate_c, slope, 1.0, tables, amplifier, gain, LO_HZ, temp_k)


def over_emf(mixer):
    _, voltages = model.rf_solution(mixer, IF_HZ)
    return (model.node_vector(voltages, "ifq_p", 0) - model.node_vector(voltages, "ifq_n", 0))


STIFF_PINS = [("pin_p", None, STIFF), ("pin_n", None, STIFF)]
RESISTIVE_LOAD = [("ifq_p", None, 1 / 100.0), ("ifq_n", None, 1 / 100.0)]


# ----------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------
def test_ideal_square_gives_two_over_pi():
    gate = conductance.trapezoid_gate(THETA, 0.5, 0.5, 0.0)
    mixer = mixer_of(terminal_matrix(switch_waveforms(gate, 0.1, 0.5)), STIFF_PINS)
    _, quad_db, _, _, _ = model.gain_figures(mixer, IF_HZ)
    assert quad_db == pytest.approx(db(2 / math.pi), abs=0.01)


def test_overlapped_trapezoid_matches_the_direct_ratio():
    gate = conductance.trapezoid_gate(THETA, 0.7, 0.5, 0.2)
    switches = switch_waveforms(gate, 0.1, 0.5)
    direct = ring.direct_ratio_gain(switches["m1"], switches["m2"])
    mixer = mixer_of(terminal_matrix(switches), STIFF_PINS)
    _, quad_db, _, _, _ = model.gain_figures(mixer, IF_HZ)
    assert direct < 2 / math.pi * 10 ** (-0.05 / 20)
    assert quad_db == pytest.approx(db(direct), abs=0.1)


def test_input_impedance_of_a_bridge_always_on():
    # Four equal switches always on balance the IF nodes, so the pins see
    # two on-resistances in parallel, beside the susceptance across them.
    on_resistance, susceptance = 40.0, 2e-3
    switches = {name: np.full(model.PUMP_STEPS, 1 / on_resistance) for name, _, _ in model.SWITCHES}
    across = [("pin_p", "pin_n", 1j * susceptance)]
    mixer = mixer_of(terminal_matrix(switches), across)
    impedance = model.gain_figures(mixer, IF_HZ)[4]
    expected = 1 / (1 / on_resistance + 1j * susceptance)
    assert impedance.real == pytest.approx(expected.real, rel=1e-3)
    assert impedance.imag == pytest.approx(expected.imag, rel=1e-3)


def square_record(tmp_path, on_resistance=50.0, swap_phase=False, name="pump.txt"):
    gate = conductance.trapezoid_gate(THETA, 1.0, 1.0, 0.0)
    switches = switch_waveforms(gate, 1 / on_resistance, 1.0)
    if swap_phase:
        switches["m2"] = switches["m3"] = switches["m1"]
    path = tmp_path / name
    write_record(path, terminal_matrix(switches))
    return path


def test_record_read_back_gives_the_resistive_commutator(tmp_path):
    # Square switching between resistors is memoryless: (2/pi) RL / (Rs + Ron + RL)
    pump = blocks.read_quad_pump(square_record(tmp_path), model.PUMP_STEPS, PUMP_HZ)
    mixer = mixer_of(pump.conductance, RESISTIVE_LOAD)
    assert abs(over_emf(mixer)) == pytest.approx(2 / math.pi * 100 / 200, rel=2e-3)


def test_switch_harmonics_read_from_a_record(tmp_path):
    # G0 = 1/(2 Ron) and G1 = 2/(pi Ron) for a square; a factor of 2 in
    # either, or a g_n switch read in the g_p phase, fails here.
    pump = blocks.read_quad_pump(square_record(tmp_path), model.PUMP_STEPS, PUMP_HZ)
    mixer = mixer_of(pump.conductance)
    harmonics = model.switch_harmonics(mixer)
    for name in ("m1", "m2", "m3", "m4"):
        g0, g1 = harmonics[name]
        assert g0 == pytest.approx(1 / 100.0, rel=1e-3)
        assert g1 == pytest.approx(2 / (math.pi * 50.0), rel=1e-3)
    ports = blocks.QUAD_PORTS
    first = {name: -mixer.quad_g[ports.index(drain), ports.index(source), 1]
             for name, source, drain in model.SWITCHES}
    assert first["m2"] == pytest.approx(-first["m1"], rel=1e-6)
    assert first["m3"] == pytest.approx(-first["m4"], rel=1e-6)


def test_halved_resistance_in_the_record_is_seen(tmp_path):
    pump = blocks.read_quad_pump(square_record(tmp_path, on_resistance=25.0), model.PUMP_STEPS,
                                 PUMP_HZ)
    gain = abs(over_emf(mixer_of(pump.conductance, RESISTIVE_LOAD)))
    assert gain == pytest.approx(2 / math.pi * 100 / 175, rel=3e-3)


def test_swapped_phase_in_the_record_converts_nothing(tmp_path):
    pump = blocks.read_quad_pump(square_record(tmp_path, swap_phase=True), model.PUMP_STEPS,
                                 PUMP_HZ)
    assert abs(over_emf(mixer_of(pump.conductance, RESISTIVE_LOAD))) < 1e-6


def test_lo_feedthrough_of_one_gate_capacitance():
    # 10 fF from g_p into ifq_p alone, 100 ohm on each IF node: the IF pair
    # carries R C w A of a gate swing of amplitude A, against 2 A across the gates
    amplitude, capacitance, load = 0.3, 10e-15, 100.0
    gate_p = amplitude * np.cos(THETA)
    mixer = mixer_of(np.zeros((model.PUMP_STEPS, 4, 4)), RESISTIVE_LOAD)
    mixer.gate_slope, mixer.gate_lo = model.gate_terms(gate_p, -gate_p, LO_HZ)
    mixer.gate_c[PORTS.index("ifq_p"), 0, :] = capacitance
    expected = 2.0 / (load * capacitance * 2 * math.pi * LO_HZ)
    assert model.lo_feedthrough_db(mixer) == pytest.approx(db(expected), abs=0.01)


# ----------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------
def test_fixed_bridge_noise_is_that_of_its_resistance():
    # Four fixed 100 ohm switches form a balanced bridge: 100 ohm across the IF pair
    always_on = {name: np.full(model.PUMP_STEPS, 1 / 100.0) for name in ("m1", "m2", "m3", "m4")}
    mixer = mixer_of(terminal_matrix(always_on), temp_k=model.REFERENCE_K)
    matrix = model.nodal_matrix(mixer, IF_HZ)
    total = model.ring_noise(mixer, matrix, IF_HZ).total
    assert total == pytest.approx(4 * model.BOLTZMANN * model.REFERENCE_K * 100.0, rel=1e-3)


def test_square_commutator_noise_is_that_of_the_on_path():
    # At every instant the IF pair sees 2 (Rs + Ron) through the on switches.
    # Nine sidebands keep 96 percent of a square's folding.
    gate = conductance.trapezoid_gate(THETA, 1.0, 1.0, 0.0)
    mixer = mixer_of(terminal_matrix(switch_waveforms(gate, 1 / 50.0, 1.0)),
                     temp_k=model.REFERENCE_K)
    _, _, _, matrix, _ = model.gain_figures(mixer, IF_HZ)
    noise = model.ring_noise(mixer, matrix, IF_HZ)
    total, signal = noise.total, noise.signal
    expected = 4 * model.BOLTZMANN * model.REFERENCE_K * 2 * (50.0 + 50.0)
    assert 0.94 * expected < total < 1.01 * expected
    # The RF and image bands carry 8/pi^2 of the source's share, half the whole
    assert signal == pytest.approx(0.5 * expected * 8 / math.pi ** 2, rel=1e-2)


# ----------------------------------------------------------------------
# tables, records and parents
# ----------------------------------------------------------------------
def test_negative_sideband_reads_the_conjugate():
    frequencies = np.array([1e8, 2.4e9])
    table = model.Admittances(frequencies, np.array([1 + 2j, 3 + 4j]))
    assert table.at(2.4e9) == 3 + 4j
    assert table.at(-2.4e9) == 3 - 4j
    with pytest.raises(KeyError):
        table.at(5e9)


def test_truncated_pump_record_fails(tmp_path):
    path = square_record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_quad_pump(path, model.PUMP_STEPS, PUMP_HZ)


def test_garbled_pump_record_fails(tmp_path):
    path = square_record(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_quad_pump(path, model.PUMP_STEPS, PUMP_HZ)


def test_pump_record_at_another_frequency_fails(tmp_path):
    path = square_record(tmp_path)
    with pytest.raises(blocks.SimulationError):
        blocks.read_quad_pump(path, model.PUMP_STEPS, 2 * PUMP_HZ)


def test_ring_elements_of_a_parent():
    nodes = {"rf_p": "pin_p", "src_p": "src_p", "ifq_p": "ifq_p"}
    elements = blocks.ring_elements(CASES / "parent_ring.sp", nodes)
    found = {element.name: (element.node_a, element.node_b) for element in elements}
    assert found == {"xcrf": ("src_p", "pin_p"), "xrcm": ("src_p", None),
                     "cw_pin": ("pin_p", None), "rbleed": ("ifq_p", None)}


def test_resistor_body_off_ground_fails():
    with pytest.raises(blocks.SimulationError):
        blocks.ring_elements(CASES / "parent_body_on_vdd.sp", {"src_p": "src_p"})


def test_failed_simulation_raises(tmp_path):
    runner = blocks.Runner(CASES / "parent_ring.sp", CASES / "parent_ring.sp", tmp_path)
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(blocks.SimulationError):
        runner.run(deck, "model")


def test_model_outside_sign_off_refuses(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2
