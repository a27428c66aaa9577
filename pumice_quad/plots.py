# ----------------------------------------------------------------------
# plots.py   datasheet plots from a sign-off run
# ----------------------------------------------------------------------
"""Plots for the README from the records of a sign-off run.

    python3 -m pumice_quad.plots RUN_SPEC_FOLDER OUTPUT_FOLDER

RUN_SPEC_FOLDER is build/signoff/mixer/spec of a finished sign-off run, which
simulates switch_quad and lo_driver from their extracted layouts.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from pumice_quad import fft, post  # noqa: E402

CORNERS = ("tt", "ss", "ff")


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


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m pumice_quad.plots RUN_SPEC_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    spec, output = Path(argv[1]), Path(argv[2])
    output.mkdir(parents=True, exist_ok=True)
    try:
        wake_plot(spec, output)
    except fft.RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
