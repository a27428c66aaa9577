# ----------------------------------------------------------------------
# lo_iq_bench.py   figures of the I/Q LO buffer benches
# ----------------------------------------------------------------------
"""Figures of the lo_buffer_iq and divider_free benches.

    python3 -m pumice_quad.lo_iq_bench BENCH [RUN_FOLDER]

The run folder defaults to $SIGNOFF_DIR.  At the top of the band the
quad LO is not coherent in a 10 ns frame, so tones are read over the
whole number of LO periods that ends the record, at the frequency
found from the record's own crossings.
"""

import math
import sys

import numpy as np

from pumice_quad import fft, post

START_S = 20e-9
STOP_S = 30e-9
GRID_PER_PERIOD = 512
LATE_START_S = 2e-12         # one print step of the benches
LOCK_TOLERANCE = 1e-3


# ----------------------------------------------------------------------
# crossings and tones
# ----------------------------------------------------------------------

def rising_crossings(time, values, start, stop, hysteresis=0.2):
    """Rising zero crossings, each counted once the signal has been below
    -hysteresis times its peak, so ringing near zero is not counted twice."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    band = hysteresis * np.max(np.abs(v))
    crossings, armed = [], False
    for index in range(1, len(v)):
        if v[index] < -band:
            armed = True
        if armed and v[index - 1] < 0 <= v[index]:
            fraction = v[index - 1] / (v[index - 1] - v[index])
            crossings.append(t[index - 1] + fraction * (t[index] - t[index - 1]))
            armed = False
    return np.array(crossings)


def frequency(time, values, start, stop):
    crossings = rising_crossings(time, values, start, stop)
    if len(crossings) < 3:
        raise fft.RecordError("fewer than three rising crossings in the window")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def whole_periods(hz, start, stop):
    count = math.floor((stop - start) * hz * (1 + 1e-9))
    if count < 1:
        raise fft.RecordError(f"no whole period of {hz:g} Hz in the window")
    return stop - count / hz, stop, count


def tone(time, values, hz, start, stop):
    """Complex amplitude (peak value and phase) over whole periods.

    ngspice may write its first point a fraction of a step after the
    start of the record, so a start up to LATE_START_S late moves the
    window; a later start is a truncated record."""
    if time[0] > start + LATE_START_S:
        raise fft.RecordError("record starts after the tone window")
    first, last, count = whole_periods(hz, max(start, time[0]), stop)
    if time[0] > first + 1e-15 or time[-1] < last - 1e-15:
        raise fft.RecordError("record does not cover the tone window")
    grid = first + (last - first) * np.arange(count * GRID_PER_PERIOD) / (count * GRID_PER_PERIOD)
    samples = np.interp(grid, time, values)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * hz * (grid - first)))


def duty_pct(time, values, start, stop):
    grid = np.linspace(start, stop, 200001)
    samples = np.interp(grid, time, values)
    level = 0.5 * (samples.max() + samples.min())
    return 100.0 * np.mean(samples > level)


def lag_deg(lead, lag):
    return math.degrees(np.angle(lead / lag))


# ----------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------

# gate, drain and source of each divider device, as recorded
DEVICES = {
    "m_track": ("ckp", "mt", "tl"), "m_hold": ("ckn", "mh", "tl"),
    "s_track": ("ckn", "st", "tl"), "s_hold": ("ckp", "sh", "tl"),
    "tail": ("tb", "tl", None),
    "m_data_p": ("dqn", "din", "mt"), "m_data_n": ("dqp", "dip", "mt"),
    "m_cross_p": ("dip", "din", "mh"), "m_cross_n": ("din", "dip", "mh"),
    "s_data_p": ("dip", "dqn", "st"), "s_data_n": ("din", "dqp", "st"),
    "s_cross_p": ("dqp", "dqn", "sh"), "s_cross_n": ("dqn", "dqp", "sh"),
    "replica_clock": ("bias", "tb", "rt"), "replica_tail": ("tb", "rt", None),
}


def oxide_stress(data, start, stop):
    inside = (data["time"] >= start) & (data["time"] <= stop)
    zero = np.zeros(np.count_nonzero(inside))
    node = lambda name: zero if name is None else data[name][inside]
    gate_drain = max(np.max(np.abs(node(g) - node(d))) for g, d, _ in DEVICES.values())
    gate_source = max(np.max(np.abs(node(g) - node(s))) for g, _, s in DEVICES.values())
    return {"div_vgd_max_v": gate_drain, "div_vgs_max_v": gate_source}


def lo_buffer_iq(folder):
    data = fft.read_record(folder / "lo_buffer_iq.txt")
    time = data["time"]
    if np.mean(data["pdi"]) > 0.5:
        return oxide_stress(data, START_S, STOP_S)

    lo_hz = frequency(time, data["lo"], START_S, STOP_S)
    out_hz = frequency(time, data["gid"], START_S, STOP_S)
    figures = {"div_ratio": lo_hz / out_hz}
    if abs(lo_hz / out_hz / 2 - 1) > LOCK_TOLERANCE:
        raise fft.RecordError(f"gate LO at {out_hz / 1e9:.4f} GHz is not half the "
                              f"{lo_hz / 1e9:.4f} GHz LO")

    hz = lo_hz / 2
    gate_i = tone(time, data["gid"], hz, START_S, STOP_S)
    gate_q = tone(time, data["gqd"], hz, START_S, STOP_S)
    div_i = tone(time, data["dip"] - data["din"], hz, START_S, STOP_S)
    div_q = tone(time, data["dqp"] - data["dqn"], hz, START_S, STOP_S)
    clock = tone(time, data["ckp"] - data["ckn"], lo_hz, START_S, STOP_S)
    figures.update({
        "phase_deg": lag_deg(gate_i, gate_q),
        "div_phase_deg": lag_deg(div_i, div_q),
        "lo_gate_i_mv": 1e3 * abs(gate_i) / 2,
        "lo_gate_q_mv": 1e3 * abs(gate_q) / 2,
        "div_i_mv": 1e3 * abs(div_i) / 2,
        "div_q_mv": 1e3 * abs(div_q) / 2,
        "clock_mv": 1e3 * abs(clock) / 2,
        "clock_cm_v": float(np.mean(data["ckp"][time >= START_S])),
        "track_min_v": float(min(np.min(data["mt"][time >= START_S]),
                                 np.min(data["st"][time >= START_S]))),
        "tail_v": float(np.mean(data["tl"][time >= START_S])),
        "tail_min_v": float(np.min(data["tl"][time >= START_S])),
    })
    for name in ("lip", "lin", "lqp", "lqn"):
        figures[f"duty_{name[1:]}_pct"] = duty_pct(time, data[name], START_S, STOP_S)
    return figures


def divider_free(folder):
    data = fft.read_record(folder / "divider_free.txt")
    figures = {"div_free_ghz": frequency(data["time"], data["did"], START_S, STOP_S) / 1e9}
    try:
        figures["free_ghz"] = frequency(data["time"], data["lid"], START_S, STOP_S) / 1e9
        figures["lod_toggles"] = 1
    except fft.RecordError:
        figures["lod_toggles"] = 0
    return figures


BENCHES = {"lo_buffer_iq": lo_buffer_iq, "divider_free": divider_free}


def main(argv):
    return post.run_bench(argv, BENCHES, "lo_iq_bench")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
