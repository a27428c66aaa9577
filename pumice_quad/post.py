# ----------------------------------------------------------------------
# post.py   bench figures from the transient records
# ----------------------------------------------------------------------
"""Figures of the benches, read from the records their decks write.

    python3 -m pumice_quad.post BENCH [RUN_FOLDER]

The run folder defaults to $SIGNOFF_DIR.  Each figure is printed as
'name = number'; a record that cannot be measured prints an error and
exits non-zero, so the figure is missing rather than wrong.
"""

import os
import sys
from pathlib import Path

import numpy as np

from pumice_quad import fft, iq

RF_HZ = 2.4e9
LO_HZ = 2.5e9
IF_HZ = 100e6
FRAME = fft.FRAME_S
ENABLE_S = 10e-9


# ----------------------------------------------------------------------
# mixer and start-up: one settled record
# ----------------------------------------------------------------------

def gain_figures(data, start, stop):
    time = data["time"]
    rf_in = fft.amplitude(time, data["rfd"], RF_HZ, start, stop)
    if_out = fft.amplitude(time, data["ifd"], IF_HZ, start, stop)
    rf_out = fft.amplitude(time, data["ifd"], RF_HZ, start, stop)
    lo_gate = fft.amplitude(time, data["god"], LO_HZ, start, stop)
    lo_out = fft.amplitude(time, data["ifd"], LO_HZ, start, stop)
    return {
        "cg_db": fft.ratio_db(if_out, rf_in),
        "lo_if_db": fft.ratio_db(lo_gate, lo_out),
        "rf_if_db": fft.ratio_db(rf_in, rf_out),
        "lo_gate_mv": 1e3 * lo_gate / 2,
    }


def mixer(folder):
    data = fft.read_record(folder / "mixer.txt")
    start, stop = 50e-9, 70e-9
    figures = gain_figures(data, start, stop)
    figures["power_mw"] = 1e3 * fft.mean(data["time"], data["psup"], start, stop)
    figures.update(input_impedance(data, start, stop))
    return figures


def input_impedance(data, start, stop):
    """Differential impedance at the RF pins, from the pin voltage and the source current."""
    if "ird" not in data:
        raise fft.RecordError("record has no RF pin current (ird)")
    time = data["time"]
    voltage = fft.tone(time, data["rfd"], RF_HZ, start, stop)
    current = fft.tone(time, data["ird"], RF_HZ, start, stop)
    if abs(current) == 0.0:
        raise fft.RecordError("no RF current at the pins")
    impedance = voltage / current
    return {"zin_re_ohm": float(impedance.real), "zin_im_ohm": float(impedance.imag)}


def quad(folder):
    data = fft.read_record(folder / "quad.txt")
    figures = gain_figures(data, 50e-9, 90e-9)
    return {"quad_db": figures["cg_db"], "quad_rf_if_db": figures["rf_if_db"]}


def startup(folder):
    data = fft.read_record(folder / "startup.txt")
    figures = gain_figures(data, 1.06e-6, 1.08e-6)
    return {name: figures[name] for name in ("cg_db", "lo_gate_mv")}


# ----------------------------------------------------------------------
# wake: gain frame by frame against a settled run
# ----------------------------------------------------------------------

def window_gain(data, start, stop, output="ifd"):
    time = data["time"]
    if output not in data:
        raise fft.RecordError(f"record has no {output} column")
    return fft.ratio_db(fft.amplitude(time, data[output], IF_HZ, start, stop),
                        fft.amplitude(time, data["rfd"], RF_HZ, start, stop))


def frame_gains(data, start, stop, step, output="ifd", gain=window_gain):
    starts, gains = [], []
    frame_start = start
    while frame_start + FRAME <= stop + 1e-15:
        starts.append(frame_start)
        gains.append(gain(data, frame_start, frame_start + FRAME, output))
        frame_start += step
    return np.array(starts), np.array(gains)


def wake_record(folder):
    """Settled gain, and the frame gains of the wake run after the enable edge."""
    settled = window_gain(fft.read_record(folder / "wake_settled.txt"), 50e-9, 70e-9)

    data = fft.read_record(folder / "wake.txt")
    end = data["time"][-1]
    starts, gains = frame_gains(data, ENABLE_S, end, 2.5e-9)
    return settled, starts, gains, end


def wake(folder):
    settled, starts, gains, end = wake_record(folder)
    settle = fft.settle_time(starts, gains, settled, 1.0, end)
    return {
        "wake_ns": 1e9 * (settle - ENABLE_S),
        "settled_cg_db": settled,
        "final_cg_db": float(gains[-1]),
    }


# ----------------------------------------------------------------------
# I/Q pair
# ----------------------------------------------------------------------

IQ_SETTLE_S = 30e-9
IQ_RECORD_S = 20e-9
LATE_LO_S = 110e-9


def iq_bench(folder):
    data = fft.read_record(folder / "iq.txt")
    start, stop = IQ_SETTLE_S, IQ_SETTLE_S + IQ_RECORD_S
    figures = iq.iq_figures(data, start, stop)
    figures["power_mw"] = 1e3 * fft.mean(data["time"], data["psup"], start, stop)
    return figures


def iq_wake(folder):
    settled_data = fft.read_record(folder / "iq_wake_settled.txt")
    data = fft.read_record(folder / "iq_wake.txt")
    end = data["time"][-1]
    figures, settle_times = {}, []
    for channel in ("i", "q"):
        output = f"if{channel}d"
        settled = iq.channel_gain_db(settled_data, IQ_SETTLE_S, IQ_SETTLE_S + IQ_RECORD_S, output)
        starts, gains = frame_gains(data, ENABLE_S, end, 2.5e-9, output, iq.channel_gain_db)
        settle = fft.settle_time(starts, gains, settled, 1.0, end)
        settle_times.append(settle)
        figures[f"wake_{channel}_ns"] = 1e9 * (settle - ENABLE_S)
        figures[f"settled_cg_{channel}_db"] = settled
    figures["wake_ns"] = 1e9 * (iq.later_settle(settle_times) - ENABLE_S)
    return figures


def iq_late(folder):
    data = fft.read_record(folder / "iq_late.txt")
    start = LATE_LO_S + IQ_SETTLE_S
    figures = iq.iq_figures(data, start, start + IQ_RECORD_S)
    return {name: figures[name] for name in ("iq_gain_db", "cg_i_db", "cg_q_db", "irr_db")}


def iq_sleep(folder):
    data = fft.read_record(folder / "iq_sleep.txt")
    devices = iq.mos_terminals(Path("cells/lo_divider.sp").read_text())
    return {"divider_stress_v": iq.gate_stress(data, devices)}


BENCHES = {"mixer": mixer, "quad": quad, "startup": startup, "wake": wake,
           "iq": iq_bench, "iq_wake": iq_wake, "iq_late": iq_late, "iq_sleep": iq_sleep}


def run_bench(argv, benches, program):
    """Prints the figures of the bench named in argv, from its run folder."""
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: python3 -m pumice_quad.{program} {{{','.join(benches)}}} [RUN_FOLDER]",
              file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"{program}: no run folder '{folder}'", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]](folder)
    except fft.RecordError as error:
        print(f"{program} {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return run_bench(argv, BENCHES, "post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
