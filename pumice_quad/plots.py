# ----------------------------------------------------------------------
# plots.py   datasheet plots from a sign-off run
# ----------------------------------------------------------------------
"""Plots for the datasheet from the records of a sign-off run and of the sweeps.

    python3 -m pumice_quad.plots RUN_SPEC_FOLDER SWEEP_FOLDER OUTPUT_FOLDER

RUN_SPEC_FOLDER is build/signoff/mixer/spec of a finished sign-off run, which
simulates switch_quad and lo_driver from their extracted layouts, and
SWEEP_FOLDER is build/sweeps of `make sweeps`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from pumice_quad import fft, mismatch, post, sweeps  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CORNER_TEMPERATURES = {"tt": 27, "ss": -40, "ff": 85}


def wake_plot(spec, output):
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    for corner in CORNERS:
        settled, starts, gains, _ = post.wake_record(spec / "wake" / corner)
        line, = axes.plot(1e9 * (starts + fft.FRAME_S - post.ENABLE_S), gains, label=corner)
        axes.axhline(settled - 1.0, color=line.get_color(), linestyle=":", linewidth=0.8)

    axes.set_xlabel("time after enable, end of 10 ns frame (ns)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_xlim(0, 400)
    axes.set_ylim(-10, 12)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right")
    axes.set_title("Wake-up from power-down, quad and LO driver extracted, dotted: settled - 1 dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "wake_gain.png")


def sweep_values(runs, key, figure):
    figures = runs.get(key)
    if not isinstance(figures, dict) or figure not in figures:
        raise sweeps.SweepError(f"sweep point {key} has no {figure}: {figures}")
    return figures[figure]


def gain_axes(axes, label, legend, title):
    """Gain axes with the specification's 4 dB limit dashed."""
    axes.axhline(4.0, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel(label)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(3, 10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc=legend, fontsize=8)
    axes.set_title(title, fontsize=9)


def temperature_plot(spec, sweep_folder, output):
    runs = sweeps.read_runs(sweep_folder / "temperature", "sweep", "command.log")
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    for process, points in sweeps.TEMPERATURES.items():
        temperatures = [temp for _, temp in points]
        gains = [sweep_values(runs, (name, None), "model_cg_db") for name, _ in points]
        line, = axes.plot(temperatures, gains, marker=".", label=f"{process}, model")
        measured = mismatch.read_post(spec / "mixer" / process / "post.log")["cg_db"]
        axes.plot([CORNER_TEMPERATURES[process]], [measured], marker="o", fillstyle="none",
                  color=line.get_color(), linestyle="none")
    gain_axes(axes, "temperature (C)", "lower left",
              "Gain against temperature, each corner at its own supply; circles: transistors")
    figure.tight_layout()
    figure.savefig(output / "gain_temperature.png")


def lo_amplitude_plot(spec, sweep_folder, output):
    runs = sweeps.read_runs(sweep_folder / "lo_amp", "sweep", "command.log")
    amplitudes = sorted({value for _, value in runs if value is not None})
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    for corner in CORNERS:
        gains = [sweep_values(runs, (corner, amplitude), "model_cg_db") for amplitude in amplitudes]
        line, = axes.plot([1e3 * value for value in amplitudes], gains, marker=".",
                          label=f"{corner}, model")
        measured = [(300, mismatch.read_post(spec / "mixer" / corner / "post.log")["cg_db"])]
        for amplitude in ("0.15", "0.6"):
            path = spec / "mixer" / f"{corner}_lo_amp_{amplitude}" / "post.log"
            measured.append((1e3 * float(amplitude), mismatch.read_post(path)["cg_db"]))
        axes.plot(*zip(*measured), marker="o", fillstyle="none", color=line.get_color(),
                  linestyle="none")
    gain_axes(axes, "LO amplitude on each 50 ohm source (mV)", "lower right",
              "Gain against LO drive; circles: transistors, extracted")
    figure.tight_layout()
    figure.savefig(output / "gain_lo_amplitude.png")


def isolation_plot(spec, output):
    samples = mismatch.read_samples(spec / "mixer")
    figure, axes = plt.subplots(1, 2, figsize=(6.0, 3.2), dpi=100, sharey=True)
    for axis, (name, title) in zip(axes, (("rf_if_db", "RF to IF"), ("lo_if_db", "LO to IF"))):
        for position, corner in enumerate(CORNERS):
            values = [figures[name] for figures in samples[corner].values()]
            axis.plot([position] * len(values), values, linestyle="none", marker="_",
                      markersize=12)
        axis.axhline(30.0, color="black", linewidth=0.8, linestyle="--")
        axis.axhline(36.0, color="black", linewidth=0.8, linestyle=":")
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_xlim(-0.6, len(CORNERS) - 0.4)
        axis.set_title(title, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("isolation (dB)")
    figure.suptitle("Isolation over 30 mismatch samples, extracted; dashed: limit, "
                    "dotted: 6 dB margin", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "isolation_spread.png")


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m pumice_quad.plots RUN_SPEC_FOLDER SWEEP_FOLDER OUTPUT_FOLDER",
              file=sys.stderr)
        return 2
    spec, sweep_folder, output = Path(argv[1]), Path(argv[2]), Path(argv[3])
    output.mkdir(parents=True, exist_ok=True)
    try:
        wake_plot(spec, output)
        temperature_plot(spec, sweep_folder, output)
        lo_amplitude_plot(spec, sweep_folder, output)
        isolation_plot(spec, output)
    except (fft.RecordError, mismatch.RecordError, sweeps.SweepError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
