# ----------------------------------------------------------------------
# iq.py   gain, quadrature and image rejection of the I/Q pair
# ----------------------------------------------------------------------
"""Figures of the I/Q pair from one transient record.

The pins take the LO at twice the quad frequency.  The RF sits 100 MHz
below the quad LO, so the Q output lags the I output by 90 degrees when
the quadrature is right.  At the band edge the RF and LO tones are not
coherent in a 20 ns window, so every tone is read by a least-squares fit
at its known frequency rather than by a single DFT bin.
"""

import math

import numpy as np

from pumice_quad import fft

IF_HZ = 100e6
IRR_CEILING_DB = 200.0    # a perfect pair, or a perfectly inverted one


# ----------------------------------------------------------------------
# tones at known frequencies
# ----------------------------------------------------------------------

def fit_tones(time, values, frequencies, start, stop):
    """Complex amplitude (peak, phase) of each known tone over the window.

    A quadratic drift is fitted beside the tones.  The IF outputs carry a
    DC offset from the LO start that decays through the Cif bias resistors
    (about 20 ns), and a 20 ns window would read its slope as IF.  Tones
    closer together than one over the window cannot be told apart and are
    refused.
    """
    frequencies = [float(frequency) for frequency in frequencies]
    resolution = 1.0 / (stop - start)
    ordered = sorted([0.0] + frequencies)
    if np.any(np.diff(ordered) < resolution * (1 - 1e-9)):
        raise fft.RecordError(f"tones {frequencies} are closer than {resolution:g} Hz")

    grid, samples = fft.resample(time, values, start, stop)
    offset = grid - start
    span = 2 * offset / (stop - start) - 1
    columns = [np.ones_like(offset), span, span ** 2]
    for frequency in frequencies:
        columns.append(np.cos(2 * np.pi * frequency * offset))
        columns.append(np.sin(2 * np.pi * frequency * offset))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return {frequency: complex(solution[3 + 2 * index], -solution[4 + 2 * index])
            for index, frequency in enumerate(frequencies)}


def pair_tones(lo_pin_hz):
    """Quad LO, RF and the tones that a channel's record carries."""
    lo_hz = lo_pin_hz / 2
    rf_hz = lo_hz - IF_HZ
    tones = [IF_HZ, 2 * IF_HZ, 3 * IF_HZ, rf_hz, lo_hz, lo_hz + IF_HZ, lo_hz + rf_hz, lo_pin_hz]
    return lo_hz, rf_hz, tones


# ----------------------------------------------------------------------
# quadrature
# ----------------------------------------------------------------------

def quadrature(i_tone, q_tone):
    """Amplitude ratio Q over I and phase error from a 90 degree Q lag."""
    if abs(i_tone) <= 0 or abs(q_tone) <= 0:
        raise fft.RecordError("a channel carries no IF tone")
    ratio = abs(q_tone) / abs(i_tone)
    lag = math.degrees(np.angle(i_tone / q_tone))
    error = (lag - 90.0 + 180.0) % 360.0 - 180.0
    return ratio, error


def image_rejection_db(ratio, phase_error_deg):
    """Image rejection of ideal combining, from the gain ratio and phase error."""
    cross = 2 * ratio * math.cos(math.radians(phase_error_deg))
    wanted = 1 + cross + ratio ** 2
    image = 1 - cross + ratio ** 2
    floor = 10 ** (-IRR_CEILING_DB / 10)
    if image <= wanted * floor:
        return IRR_CEILING_DB
    if wanted <= image * floor:
        return -IRR_CEILING_DB
    return 10 * math.log10(wanted / image)


# ----------------------------------------------------------------------
# figures of one record
# ----------------------------------------------------------------------

def channel_figures(time, rf_in, if_out, gate, lo_pin_hz, start, stop):
    lo_hz, rf_hz, tones = pair_tones(lo_pin_hz)
    output = fit_tones(time, if_out, tones, start, stop)
    gate_lo = abs(fit_tones(time, gate, [lo_hz, lo_pin_hz, 3 * lo_hz], start, stop)[lo_hz])
    return {
        "if": output[IF_HZ],
        "cg_db": fft.ratio_db(abs(output[IF_HZ]), rf_in),
        "lo_if_db": fft.ratio_db(gate_lo, abs(output[lo_hz])),
        "rf_if_db": fft.ratio_db(rf_in, abs(output[rf_hz])),
        "lo_gate_mv": 1e3 * gate_lo / 2,
    }


def channel_gain_db(data, start, stop, output, lo_pin_hz=5e9):
    """Gain of one channel over a window, for the frames of the wake run."""
    if output not in data:
        raise fft.RecordError(f"record has no {output} column")
    _, rf_hz, tones = pair_tones(lo_pin_hz)
    rf_in = abs(fit_tones(data["time"], data["rfd"], tones, start, stop)[rf_hz])
    return fft.ratio_db(abs(fit_tones(data["time"], data[output], tones, start, stop)[IF_HZ]), rf_in)


def record_lo_hz(data):
    """Pin LO frequency that the deck wrote beside its record."""
    if "lo_hz" not in data:
        raise fft.RecordError("record has no lo_hz column")
    values = data["lo_hz"]
    if np.ptp(values) > 0 or values[0] <= 0:
        raise fft.RecordError("lo_hz column is not one positive frequency")
    return float(values[0])


def iq_figures(data, start, stop):
    """Both channels, their quadrature and the lower of their figures."""
    for name in ("rfd", "ifid", "ifqd", "goid", "goqd"):
        if name not in data:
            raise fft.RecordError(f"record has no {name} column")
    time = data["time"]
    lo_pin_hz = record_lo_hz(data)
    _, rf_hz, tones = pair_tones(lo_pin_hz)
    rf_in = abs(fit_tones(time, data["rfd"], tones, start, stop)[rf_hz])

    channel_i = channel_figures(time, rf_in, data["ifid"], data["goid"], lo_pin_hz, start, stop)
    channel_q = channel_figures(time, rf_in, data["ifqd"], data["goqd"], lo_pin_hz, start, stop)
    ratio, phase_error = quadrature(channel_i["if"], channel_q["if"])
    return {
        "cg_i_db": channel_i["cg_db"],
        "cg_q_db": channel_q["cg_db"],
        "iq_gain_db": min(channel_i["cg_db"], channel_q["cg_db"]),
        "gain_imbalance_db": 20 * math.log10(ratio),
        "phase_error_deg": phase_error,
        "irr_db": image_rejection_db(ratio, phase_error),
        "lo_if_db": min(channel_i["lo_if_db"], channel_q["lo_if_db"]),
        "rf_if_db": min(channel_i["rf_if_db"], channel_q["rf_if_db"]),
        "lo_gate_i_mv": channel_i["lo_gate_mv"],
        "lo_gate_q_mv": channel_q["lo_gate_mv"],
    }


def later_settle(settle_times):
    """The pair has woken when its slower channel has."""
    if not settle_times:
        raise fft.RecordError("no channel settle times")
    return max(settle_times)


# ----------------------------------------------------------------------
# oxide stress of the divider in power-down
# ----------------------------------------------------------------------

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def mos_terminals(netlist_text):
    """(name, drain, gate, source) of every MOS instance of a subcircuit file."""
    devices = []
    for line in netlist_text.splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[5] in MOS_MODELS:
            devices.append((fields[0], fields[1], fields[2], fields[3]))
    if not devices:
        raise fft.RecordError("no MOS instance in the netlist")
    return devices


def gate_stress(data, devices, grounds=("vss", "0")):
    """Highest gate-to-drain or gate-to-source voltage of the devices over the record."""
    def node(name):
        if name in grounds:
            return 0.0
        if name not in data:
            raise fft.RecordError(f"record has no column for node {name}")
        return data[name]

    worst = 0.0
    for _, drain, gate, source in devices:
        for other in (drain, source):
            worst = max(worst, float(np.max(np.abs(node(gate) - node(other)))))
    return worst
