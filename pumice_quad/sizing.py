# ----------------------------------------------------------------------
# sizing.py   switch width and gate bias of the quad
# ----------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass, replace

import numpy as np

from pumice_quad import conductance, ring, triode_fit

CRF_LOSS_DB = 0.3
SIDEBANDS = 9


# ----------------------------------------------------------------------
# design point, as drawn in switch_quad and mixer_core
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class QuadDesign:
    units:                  int   = 8
    unit_width:             float = 5e-6
    coupling_capacitance:   float = 7.2e-12     # Crf per side
    gate_capacitance:       float = 0.55e-12    # Cg per side
    common_resistance:      float = 20e3        # Rcm
    if_coupling:            float = 0.5e-12     # Cif in the IF amplifier
    amplifier_capacitance:  float = 50e-15
    pin_wire:               float = 77e-15      # route and Crf bottom plate
    source_wire:            float = 6e-15
    if_wire:                float = 8e-15
    gate_wire:              float = 6e-15
    gate_shape:             str   = "trapezoid"  # or "sine"
    edge_fraction:          float = 0.125       # gate edge, 0 to 100 percent, over the LO period
    lo_frequency:           float = 2.5e9
    if_frequency:           float = 100e6

    @property
    def switch_width(self):
        return self.units * self.unit_width

    def with_values(self, **values):
        return replace(self, **values)


@dataclass(frozen=True)
class SwitchDraw:
    """Mismatch of one switch against the fitted unit, its units gathered."""
    alpha_scale:  float = 1.0
    vth_shift:    float = 0.0
    length_shift: float = 0.0
    charge_scale: float = 1.0


MATCHED = SwitchDraw()


# ----------------------------------------------------------------------
# device data of one corner
# ----------------------------------------------------------------------
class Corner:
    """Fitted law and capacitance curves of the switch unit at one corner."""

    def __init__(self, name, fit):
        self.name = name
        self.vdd = fit["vdd"]
        self.alpha_per_width = fit["alpha_per_unit"] / fit["unit_width"]
        self.vth = fit["vth"]
        self.sweep_vgs = np.array(fit["sweep_vgs"])
        self.sweep_gds_per_width = np.array(fit["sweep_gds"]) / fit["unit_width"]
        self.cap_vgs = np.array(fit["cap_vgs"])
        self.cterm_per_width = np.array(fit["cterm_per_unit"]) / fit["unit_width"]
        self.cgate_per_width = np.array(fit["cgate_per_unit"]) / fit["unit_width"]
        self.dalpha_dl_relative = fit.get("dalpha_dl_relative", 0.0)
        self.dvth_dl = fit.get("dvth_dl", 0.0)
        self.long_step = fit.get("long_step", 1.0)
        long_sweep = fit.get("sweep_gds_long", fit["sweep_gds"])
        self.sweep_long_per_width = np.array(long_sweep) / fit["unit_width"]

    def conductance(self, gate_voltage, width, law="table", alpha_scale=1.0, vth_shift=0.0,
                    length_shift=0.0):
        """Switch conductance, with its draw of alpha, threshold and length."""
        if law == "linear":
            alpha = alpha_scale * (1.0 + self.dalpha_dl_relative * length_shift)
            return conductance.linear_law(gate_voltage, alpha * self.alpha_per_width * width,
                                          self.vth + vth_shift + self.dvth_dl * length_shift)
        if law == "table":
            # The length draw follows the kit's own longer unit, roll-off included
            per_width = self.sweep_gds_per_width + (length_shift / self.long_step) * (
                self.sweep_long_per_width - self.sweep_gds_per_width)
            return conductance.table_law(gate_voltage, self.sweep_vgs, per_width * width,
                                         scale=alpha_scale, vth_shift=vth_shift)
        raise ValueError(f"unknown conductance law {law}")

    def terminal_capacitance(self, gate_voltage, width, draw=MATCHED):
        """Capacitance of one switch terminal along the gate waveform.

        Half of the tied source and drain capacitance goes to each terminal.
        The part above the off value is channel charge, which moves with the
        threshold and scales with the gate length.
        """
        threshold = draw.vth_shift + self.dvth_dl * draw.length_shift
        channel = np.interp(np.asarray(gate_voltage) - threshold, self.cap_vgs,
                            self.cterm_per_width - self.cterm_per_width[0])
        return 0.5 * width * (self.cterm_per_width[0] + draw.charge_scale * channel)

    def gate_load(self, gate_voltage, width):
        return width * float(np.mean(np.interp(gate_voltage, self.cap_vgs, self.cgate_per_width)))


def load_corners(path=triode_fit.DEFAULT_OUTPUT):
    return {name: Corner(name, fit) for name, fit in triode_fit.load(path).items()}


# ----------------------------------------------------------------------
# operating point of one corner
# ----------------------------------------------------------------------
def gate_divider(design, corner, vgb, theta):
    """Cg divider k and the gate waveform, iterated on the bias-dependent gate load."""
    gate_node = 2 * design.switch_width
    divider = 0.8
    for _ in range(4):
        swing = divider * corner.vdd / 2
        if design.gate_shape == "sine":
            waveform = conductance.sine_gate(theta, vgb, swing)
        else:
            waveform = conductance.trapezoid_gate(theta, vgb, swing, design.edge_fraction)
        load = corner.gate_load(waveform, gate_node) + design.gate_wire
        divider = design.gate_capacitance / (design.gate_capacitance + load)
    return divider, waveform, load


def ring_input_capacitance(design, corner, gate_waveform):
    """Mean capacitance that Crf works against, one side of the ring."""
    amplifier = design.if_coupling * design.amplifier_capacitance / (
        design.if_coupling + design.amplifier_capacitance)
    per_node = 2 * float(np.mean(corner.terminal_capacitance(gate_waveform, design.switch_width)))
    return 2 * per_node + design.source_wire + design.if_wire + amplifier


def network(design):
    """Fixed elements of the ring, the switch capacitance apart."""
    return ring.RingNetwork(
        source_resistance=50.0,
        pin_capacitance=design.pin_wire,
        coupling_capacitance=design.coupling_capacitance,
        source_node_capacitance=design.source_wire,
        source_bias_resistance=design.common_resistance,
        if_node_capacitance=design.if_wire,
        if_bias_resistance=design.common_resistance,
        if_coupling_capacitance=design.if_coupling,
        amplifier_capacitance=design.amplifier_capacitance,
        lo_frequency=design.lo_frequency,
        if_frequency=design.if_frequency,
        sidebands=SIDEBANDS,
    )


@dataclass
class OperatingPoint:
    corner: str
    vgb: float
    divider: float
    gate_waveform: np.ndarray
    gate_load: float
    network: ring.RingNetwork
    harmonics: np.ndarray
    g0: float
    g1: float
    gains: ring.Gains
    lo_power: float


def switch_harmonics(design, corner, waveform, law="table", draws=None, gate_n=None):
    """Conductance and terminal capacitance harmonics of m1 .. m4, g_p phase.

    gate_n replaces the g_n waveform, which is otherwise g_p half a period on.
    """
    draws = draws or {}
    conductances, capacitances = {}, {}
    for name, _, _, phase in ring.SWITCHES:
        draw = draws.get(name, MATCHED)
        gate = waveform
        if phase and gate_n is not None:
            # The ring shifts g_n switches by half a period, so undo it here
            gate = conductance.antiphase(gate_n)
        samples = corner.conductance(gate, design.switch_width, law, draw.alpha_scale,
                                     draw.vth_shift, draw.length_shift)
        conductances[name] = conductance.complex_harmonics(samples, 2 * SIDEBANDS)
        capacitances[name] = conductance.complex_harmonics(
            corner.terminal_capacitance(gate, design.switch_width, draw), 2 * SIDEBANDS)
    return conductances, capacitances


def operating_point(design, corner, vgb, law="table", draws=None, gate_n=None):
    """Gains of the quad at one corner, draws maps m1 .. m4 to a SwitchDraw."""
    theta = conductance.phase_grid()
    divider, waveform, load = gate_divider(design, corner, vgb, theta)
    harmonics, capacitances = switch_harmonics(design, corner, waveform, law, draws, gate_n)
    nodes = network(design)
    gains = ring.conversion_gains(nodes, harmonics, capacitances)
    nominal = corner.conductance(waveform, design.switch_width, law)
    amplitudes = conductance.cosine_harmonics(nominal, 1)
    series = design.gate_capacitance * load / (design.gate_capacitance + load)
    lo_power = 2 * series * corner.vdd ** 2 * design.lo_frequency
    return OperatingPoint(corner.name, vgb, divider, waveform, load, nodes, harmonics["m1"],
                          float(amplitudes[0]), float(amplitudes[1]), gains, lo_power)


def coupling_for_loss(design, corner, vgb, loss_db=CRF_LOSS_DB):
    """Crf that loses loss_db against the ring's input capacitance."""
    theta = conductance.phase_grid()
    _, waveform, _ = gate_divider(design, corner, vgb, theta)
    ring_capacitance = ring_input_capacitance(design, corner, waveform)
    kept = 10 ** (-loss_db / 20)
    return ring_capacitance * kept / (1 - kept), ring_capacitance


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------
def corner_table(design, corners, biases, law="table"):
    print(f"{'corner':6s} {'vgb':>6s} {'k':>6s} {'G0 mS':>7s} {'G1 mS':>7s} "
          f"{'G0 sin':>7s} {'G1 sin':>7s} {'pins dB':>8s} {'src dB':>7s} {'emf dB':>7s} "
          f"{'LO mW':>6s}")
    for name, corner in corners.items():
        point = operating_point(design, corner, biases[name], law)
        # Closed form for a sine gate of the same peak swing, on the linear law
        alpha = corner.alpha_per_width * design.switch_width
        swing = point.divider * corner.vdd / 2
        g0_sine, g1_sine = conductance.sine_g0_g1(alpha, biases[name] - corner.vth, swing)
        print(f"{name:6s} {point.vgb:6.3f} {point.divider:6.3f} {point.g0 * 1e3:7.2f} "
              f"{point.g1 * 1e3:7.2f} {g0_sine * 1e3:7.2f} {g1_sine * 1e3:7.2f} "
              f"{ring.Gains.db(point.gains.over_pins):8.2f} "
              f"{ring.Gains.db(point.gains.over_sources):7.2f} "
              f"{ring.Gains.db(point.gains.over_emf):7.2f} {point.lo_power * 1e3:6.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Quad gain at each corner from the triode fit.")
    parser.add_argument("--fit", default=str(triode_fit.DEFAULT_OUTPUT))
    parser.add_argument("--law", default="table", choices=("table", "linear"))
    parser.add_argument("--vgb", nargs=3, type=float, metavar=("TT", "SS", "FF"))
    options = parser.parse_args(arguments)

    corners = load_corners(options.fit)
    design = QuadDesign()
    biases = dict(zip(("tt", "ss", "ff"), options.vgb)) if options.vgb else REPLICA_VGB
    corner_table(design, corners, biases, options.law)
    return 0


# vgb of replica_bias at 20 uA/um, from its operating point at each corner
REPLICA_VGB = {"tt": 0.579, "ss": 0.653, "ff": 0.503}

if __name__ == "__main__":
    sys.exit(main())
