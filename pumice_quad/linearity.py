# ----------------------------------------------------------------------
# linearity.py   compression and two-tone figures, and their record
# ----------------------------------------------------------------------
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from pumice_quad import fft, mismatch, post

USAGE = """usage: python3 -m pumice_quad.linearity BENCH [RUN_FOLDER]
       python3 -m pumice_quad.linearity record OUT_FOLDER OUTPUT COMPRESSION_DBM TWO_TONE_DBM COMMAND"""

SOURCE_OHM         = 100.0     # differential, two antiphase 50 ohm sources
SMALL_DBM          = -45.0
RF_HZ              = 2.4e9
IF_HZ              = 100e6
IF_BAND_HZ         = 500e6
DRIFT_S            = 1e-9
REPEAT_ERROR       = 0.02
LINE_MARGIN_DB     = 6.0
LEVEL_ERROR_DB     = 0.05
P1DB_DROP_DB       = 1.0
IM3_SLOPE          = 3.0
SLOPE_TOLERANCE    = 0.5

COMPRESSION_WINDOW = (30e-9, 40e-9)
TWO_TONE_WINDOW    = (140e-9, 240e-9)

# output, quad drains and amplifier input of each channel
SINGLE = {"": ("ifd", "drd", "ampd")}
PAIR   = {"i_": ("ifid", "drid", "ampid"), "q_": ("ifqd", "drqd", "ampqd")}


# ----------------------------------------------------------------------
# levels
# ----------------------------------------------------------------------

def available_dbm(differential_amplitude):
    """Available power of the source pair from its open-circuit differential amplitude."""
    if not differential_amplitude > 0:
        raise fft.RecordError(f"source amplitude of {differential_amplitude:g} V has no power")
    watts = differential_amplitude ** 2 / (8 * SOURCE_OHM)
    return 10 * math.log10(watts / 1e-3)


def source_amplitude(dbm):
    """Amplitude on each 50 ohm source for an available power in dBm."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10)) / 2


def dbv(amplitude):
    if not amplitude > 0:
        raise fft.RecordError("a tone of zero amplitude has no level")
    return 20 * math.log10(amplitude)


# ----------------------------------------------------------------------
# coherent lines of a settled window
# ----------------------------------------------------------------------

def detrended(time, values, start, stop, repeat=True):
    """Uniform samples of the window with its linear drift taken off.

    Every tone of a coherent record repeats over the window, so the
    nanosecond before start and the nanosecond before stop differ by the
    drift alone. With repeat set, a record that does not repeat there is
    refused, because its tones are not where the bench put them or it has
    not settled.
    """
    if time[0] > start - DRIFT_S + 1e-15:
        raise fft.RecordError(f"record starts at {time[0]:g} s, less than {DRIFT_S:g} s "
                              f"before the window at {start:g} s")
    grid, samples = fft.resample(time, values, start, stop)
    span = stop - start

    before = np.linspace(start - DRIFT_S, start, 1001)
    early = np.interp(before, time, values)
    late = np.interp(before + span, time, values)
    slope = (np.mean(late) - np.mean(early)) / span

    difference = late - early - slope * span
    spread = np.sqrt(np.mean((samples - np.mean(samples)) ** 2))
    if repeat and np.sqrt(np.mean(difference ** 2)) > REPEAT_ERROR * spread:
        raise fft.RecordError(f"record does not repeat over the {span:g} s window: its tones "
                              "are not whole in the window, or it has not settled")
    return grid, samples - slope * (grid - start)


def lines(time, values, start, stop, repeat=True):
    """Complex peak amplitude of every line on the window's grid, by index."""
    _, samples = detrended(time, values, start, stop, repeat)
    return 2 * np.fft.rfft(samples) / len(samples)


def index(frequency, start, stop):
    cycles = frequency * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise fft.RecordError(f"{frequency:g} Hz is not whole in a {stop - start:g} s window")
    return int(round(cycles))


def check_strongest(spectrum, wanted, start, stop, column):
    """Each wanted line must stand over every other line of the IF band."""
    spacing = 1 / (stop - start)
    highest = int(round(IF_BAND_HZ / spacing))
    band = np.abs(spectrum[1:highest + 1])
    others = [(amplitude, bin_index) for bin_index, amplitude in enumerate(band, start=1)
              if bin_index not in wanted]
    strongest, where = max(others)
    weakest = min(abs(spectrum[bin_index]) for bin_index in wanted)
    if weakest <= strongest * 10 ** (LINE_MARGIN_DB / 20):
        raise fft.RecordError(f"{column}: a line at {where * spacing / 1e6:g} MHz is within "
                              f"{LINE_MARGIN_DB:g} dB of the IF tones")


def column(data, name):
    if name not in data:
        raise fft.RecordError(f"record has no {name} column")
    return data[name]


def record_frequency(data, name):
    values = column(data, name)
    if np.ptp(values) > 0 or not values[0] > 0:
        raise fft.RecordError(f"{name} column is not one positive frequency")
    return float(values[0])


# ----------------------------------------------------------------------
# compression
# ----------------------------------------------------------------------

def stage_amplitudes(data, columns, start, stop):
    """RF at the source and pins, and the IF at the drains, amplifier input and output."""
    time = data["time"]
    output, drains, amplifier = columns
    rf = index(RF_HZ, start, stop)
    tone = index(IF_HZ, start, stop)

    output_lines = lines(time, column(data, output), start, stop)
    check_strongest(output_lines, [tone], start, stop, output)

    # The pins, drains and amplifier input carry LO feedthrough that still
    # settles with the gate bias at ss, so only the source and the output
    # are held to repeat. The lines read here are not moved by it.
    return {
        "source": abs(lines(time, column(data, "rfsd"), start, stop)[rf]),
        "pins": abs(lines(time, column(data, "rfd"), start, stop, repeat=False)[rf]),
        "drains": abs(lines(time, column(data, drains), start, stop, repeat=False)[tone]),
        "amplifier": abs(lines(time, column(data, amplifier), start, stop, repeat=False)[tone]),
        "output": abs(output_lines[tone]),
    }


def compression_figures(small, large, channels, start, stop):
    """Gain at the small-signal level and at the large one, and the drop of each stage.

    drop_db is the drop of the conversion gain (IF over RF at the pins), and
    is the sum of the quad, coupling and amplifier drops. input_drop_db is
    the drop of the pins against the source, from the input match.
    """
    rf = index(RF_HZ, start, stop)
    small_dbm = available_dbm(abs(lines(small["time"], column(small, "rfsd"), start, stop)[rf]))
    large_dbm = available_dbm(abs(lines(large["time"], column(large, "rfsd"), start, stop)[rf]))
    if abs(small_dbm - SMALL_DBM) > LEVEL_ERROR_DB:
        raise fft.RecordError(f"small-signal record is at {small_dbm:.3f} dBm, not {SMALL_DBM:g}")
    if large_dbm <= small_dbm:
        raise fft.RecordError(f"large-signal record at {large_dbm:.2f} dBm is not above "
                              "the small-signal one")

    figures = {"rf_dbm": large_dbm}
    for prefix, columns in channels.items():
        low = stage_amplitudes(small, columns, start, stop)
        high = stage_amplitudes(large, columns, start, stop)

        def change(numerator, denominator):
            return (fft.ratio_db(low[numerator], low[denominator])
                    - fft.ratio_db(high[numerator], high[denominator]))

        figures[prefix + "cg_small_db"] = fft.ratio_db(low["output"], low["pins"])
        figures[prefix + "cg_db"] = fft.ratio_db(high["output"], high["pins"])
        figures[prefix + "drop_db"] = change("output", "pins")
        figures[prefix + "input_drop_db"] = change("pins", "source")
        figures[prefix + "quad_drop_db"] = change("drains", "pins")
        figures[prefix + "coupling_drop_db"] = change("amplifier", "drains")
        figures[prefix + "amplifier_drop_db"] = change("output", "amplifier")
    return figures


def input_p1db(levels, drops, limit=P1DB_DROP_DB):
    """Input level in dBm where the gain first drops by limit, between two runs."""
    points = sorted(zip(levels, drops))
    if len(points) < 2 or len({level for level, _ in points}) != len(points):
        raise fft.RecordError("compression needs at least two runs at distinct levels")
    if points[0][1] >= limit:
        raise fft.RecordError(f"gain is already {points[0][1]:.2f} dB down at the lowest "
                              f"level, {points[0][0]:g} dBm")
    for (low_level, low_drop), (high_level, high_drop) in zip(points, points[1:]):
        if high_drop >= limit:
            share = (limit - low_drop) / (high_drop - low_drop)
            return low_level + share * (high_level - low_level)
    raise fft.RecordError(f"gain drops at most {max(drop for _, drop in points):.2f} dB "
                          f"up to {points[-1][0]:g} dBm")


# ----------------------------------------------------------------------
# two tones
# ----------------------------------------------------------------------

def two_tone_plan(rf1_hz, rf2_hz, lo_hz, start, stop):
    """Line index of each IF tone and third-order product over the window."""
    for frequency in (rf1_hz, rf2_hz, lo_hz):
        index(frequency, start, stop)
    plan = {
        "tone1": index(abs(lo_hz - rf1_hz), start, stop),
        "tone2": index(abs(lo_hz - rf2_hz), start, stop),
        "im3_1": index(abs(lo_hz - (2 * rf1_hz - rf2_hz)), start, stop),
        "im3_2": index(abs(lo_hz - (2 * rf2_hz - rf1_hz)), start, stop),
    }
    if len(set(plan.values())) != len(plan):
        raise fft.RecordError("IF tones and third-order products do not fall on four lines")
    if max(plan.values()) / (stop - start) > IF_BAND_HZ:
        raise fft.RecordError("IF tones or products lie above the IF band")
    return plan


def two_tone_figures(data, channels, start, stop):
    """Level of each tone at the source, and of the IF tones and products at each output."""
    time = data["time"]
    rf1_hz = record_frequency(data, "rf1_hz")
    rf2_hz = record_frequency(data, "rf2_hz")
    plan = two_tone_plan(rf1_hz, rf2_hz, record_frequency(data, "quad_lo_hz"), start, stop)

    source = lines(time, column(data, "rfsd"), start, stop)
    tone1_dbm = available_dbm(abs(source[index(rf1_hz, start, stop)]))
    tone2_dbm = available_dbm(abs(source[index(rf2_hz, start, stop)]))
    if abs(tone1_dbm - tone2_dbm) > LEVEL_ERROR_DB:
        raise fft.RecordError(f"source tones differ: {tone1_dbm:.3f} and {tone2_dbm:.3f} dBm")
    figures = {"rf_dbm": (tone1_dbm + tone2_dbm) / 2}

    for prefix, (output, _, _) in channels.items():
        spectrum = lines(time, column(data, output), start, stop)
        check_strongest(spectrum, [plan["tone1"], plan["tone2"]], start, stop, output)
        levels = {name: dbv(abs(spectrum[bin_index])) for name, bin_index in plan.items()}
        for name, level in levels.items():
            figures[f"{prefix}{name}_dbv"] = level
        figures[prefix + "im3_dbc"] = min(levels["tone1"] - levels["im3_1"],
                                          levels["tone2"] - levels["im3_2"])
    return figures


def iip3(levels, tones, products, tolerance=SLOPE_TOLERANCE):
    """(IIP3 in dBm, level, slope) from the point whose product slope is nearest 3 dB/dB.

    The slope of each point is taken to the next level up, and a point
    qualifies when it is within tolerance of 3 dB/dB. Slopes are compared
    to 0.01 dB/dB, and of two equal ones the lower level is taken.
    """
    points = sorted(zip(levels, tones, products))
    if len(points) < 2 or len({point[0] for point in points}) != len(points):
        raise fft.RecordError("IIP3 needs at least two runs at distinct levels")
    best, best_error = None, None
    for (level, tone, product), (next_level, _, next_product) in zip(points, points[1:]):
        slope = (next_product - product) / (next_level - level)
        error = round(abs(slope - IM3_SLOPE), 2)
        if error <= tolerance and (best is None or error < best_error):
            best, best_error = (level + (tone - product) / 2, level, slope), error
    if best is None:
        raise fft.RecordError(f"no level has a product slope within {tolerance:g} dB/dB of "
                              f"{IM3_SLOPE:g}")
    return best


def channel_iip3(runs, prefix=""):
    """Lower IIP3 of the two products of a channel, each from its own sweep."""
    levels = [figures["rf_dbm"] for figures in runs]
    sides = []
    for tone, product in (("tone1", "im3_1"), ("tone2", "im3_2")):
        sides.append(iip3(levels, [figures[f"{prefix}{tone}_dbv"] for figures in runs],
                          [figures[f"{prefix}{product}_dbv"] for figures in runs]))
    return min(sides)


# ----------------------------------------------------------------------
# bench figures
# ----------------------------------------------------------------------

def compression(folder, channels=SINGLE, name="compression"):
    small = fft.read_record(folder / f"{name}_small.txt")
    large = fft.read_record(folder / f"{name}_large.txt")
    return compression_figures(small, large, channels, *COMPRESSION_WINDOW)


def two_tone(folder, channels=SINGLE, name="two_tone"):
    return two_tone_figures(fft.read_record(folder / f"{name}.txt"), channels, *TWO_TONE_WINDOW)


def iq_compression(folder):
    return compression(folder, PAIR, "iq_compression")


def iq_two_tone(folder):
    return two_tone(folder, PAIR, "iq_two_tone")


BENCHES = {"compression": compression, "two_tone": two_tone,
           "iq_compression": iq_compression, "iq_two_tone": iq_two_tone}


# ----------------------------------------------------------------------
# record of make linearity
# ----------------------------------------------------------------------

CORNERS = ("tt", "ss", "ff")
BENCH_ORDER = ("compression", "two_tone", "iq_compression", "iq_two_tone")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_rf_dbm_(?P<level>-?[0-9.]+)$")

# name, compression bench, two-tone bench, channel prefix
CHANNELS = [
    ("mixer", "compression", "two_tone", ""),
    ("pair I", "iq_compression", "iq_two_tone", "i_"),
    ("pair Q", "iq_compression", "iq_two_tone", "q_"),
]
STAGES = ["drop_db", "input_drop_db", "quad_drop_db", "coupling_drop_db", "amplifier_drop_db"]
PRODUCTS = ["tone1_dbv", "tone2_dbv", "im3_1_dbv", "im3_2_dbv"]


def read_sweep(out_folder, bench, levels):
    """{(corner, level): figures, or the reason there are none} over every expected run."""
    runs = {(corner, level): "no run" for corner in CORNERS for level in levels}
    folder = out_folder / bench / "spec" / bench
    if folder.is_dir():
        for run in sorted(folder.iterdir()):
            match = RUN_FOLDER.match(run.name)
            if not match:
                continue
            key = (match.group("corner"), float(match.group("level")))
            try:
                figures = mismatch.read_post(run / "post.log")
                if not figures:
                    raise mismatch.RecordError(f"no figures in {run / 'post.log'}")
                runs[key] = figures
            except mismatch.RecordError as error:
                runs[key] = str(error)
    return runs


def ordered(runs):
    return sorted(runs.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1]))


def corner_runs(runs, corner):
    return [figures for (run_corner, _), figures in ordered(runs)
            if run_corner == corner and isinstance(figures, dict)]


def summary(sweeps):
    """Rows of P1dB and IIP3 for each channel and corner, and the figures not found."""
    rows, failures = [], []
    for name, compression_bench, two_tone_bench, prefix in CHANNELS:
        row = [name]
        for corner in CORNERS:
            try:
                runs = corner_runs(sweeps[compression_bench], corner)
                p1db = input_p1db([figures["rf_dbm"] for figures in runs],
                                  [figures[prefix + "drop_db"] for figures in runs])
                row.append(f"{p1db:.1f}")
            except (fft.RecordError, KeyError) as error:
                failures.append(f"P1dB of the {name} at {corner}: {error}")
                row.append("failed")
            try:
                value, level, slope = channel_iip3(corner_runs(sweeps[two_tone_bench], corner),
                                                   prefix)
                row.append(f"{value:.1f} ({level:.0f}, {slope:.2f})")
            except (fft.RecordError, KeyError) as error:
                failures.append(f"IIP3 of the {name} at {corner}: {error}")
                row.append("failed")
        rows.append(row)
    return rows, failures


def figure_rows(sweeps, kind, names, digits):
    """One row per run and channel with the named figures."""
    rows = []
    for name, compression_bench, two_tone_bench, prefix in CHANNELS:
        bench = compression_bench if kind == "compression" else two_tone_bench
        for (corner, level), figures in ordered(sweeps[bench]):
            if not isinstance(figures, dict):
                continue
            cells = [f"{figures[prefix + figure]:.{digits}f}" if prefix + figure in figures
                     else "missing" for figure in names]
            rows.append([name, corner, f"{level:g}"] + cells)
    return rows


def extracted_cells(out_folder, bench):
    """Cells that signoff extracted for a sweep, from its cells folder."""
    folder = out_folder / bench / "cells"
    if not folder.is_dir():
        return ()
    return tuple(sorted(path.name for path in folder.iterdir() if path.is_dir()))


def netlist_sentences(out_folder):
    """Which blocks were extracted and which came from their schematics, per sweep run."""
    sweeps = {}
    for bench in BENCH_ORDER:
        if (out_folder / bench).is_dir():
            sweeps.setdefault(extracted_cells(out_folder, bench), []).append(bench)
    sentences = []
    for cells, benches in sweeps.items():
        if len(sweeps) == 1:
            where = "every sweep"
        elif len(benches) == 1:
            where = f"the {benches[0]} sweep"
        else:
            where = f"the {', '.join(benches[:-1])} and {benches[-1]} sweeps"
        if not cells:
            sentences.append(f"In {where} every block was simulated from its schematic.")
            continue
        amplifier = not {"if_amp", "if_reference"} & set(cells)
        names = ", ".join(cells[:-1]) + " and " + cells[-1] if len(cells) > 1 else cells[0]
        sentences.append(f"In {where} {names} were simulated from their extracted "
                         "layouts (capacitance only) and every other block from its schematic"
                         + (", the IF amplifier and its reference among them." if amplifier
                            else "."))
    return sentences


def paragraph(text):
    return textwrap.wrap(text, 100, break_on_hyphens=False)


def nanoseconds(window):
    return f"{(window[1] - window[0]) * 1e9:.0f}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def write_record(out_folder, output, compression_levels, two_tone_levels, command):
    levels = {"compression": compression_levels, "iq_compression": compression_levels,
              "two_tone": two_tone_levels, "iq_two_tone": two_tone_levels}
    sweeps = {bench: read_sweep(out_folder, bench, levels[bench]) for bench in BENCH_ORDER}
    results, failures = summary(sweeps)

    runs, failed = [], []
    for bench in BENCH_ORDER:
        for (corner, level), figures in ordered(sweeps[bench]):
            if isinstance(figures, dict):
                runs.append([bench, corner, f"{level:g}", "figures"])
            else:
                runs.append([bench, corner, f"{level:g}", figures])
                failed.append(f"{bench} at {corner}, {level:g} dBm: {figures}")

    compression_record = nanoseconds(COMPRESSION_WINDOW)
    two_tone_record = nanoseconds(TWO_TONE_WINDOW)
    text = ["# Linearity of the mixer and the I/Q pair", ""]
    text += paragraph(
        f"Generated by `python3 -m pumice_quad.linearity record` after `{command}`, from the runs "
        f"in {out_folder}. Do not edit by hand. Every figure comes from transient runs of "
        "linearity/linearity.toml and linearity/linearity_iq.toml with 300 mV of LO on each "
        "source and no mismatch. " + " ".join(netlist_sentences(out_folder)))
    text += ["", "## 1. Method", ""]
    text += paragraph(
        "Every RF level is the available power into the 100 ohm differential source of two "
        "antiphase 50 ohm sources, so an amplitude A on each source gives (2A)^2 / 800 ohm. The "
        f"compression bench measures the conversion gain at {SMALL_DBM:g} dBm and at the level of "
        f"the run in one ngspice run, over {compression_record} ns of record after "
        f"{COMPRESSION_WINDOW[0] * 1e9:.0f} ns of settling. The input 1 dB compression point is "
        "interpolated between the two levels where the gain drop first reaches 1 dB.")
    text.append("")
    text += paragraph(
        "The two-tone bench puts two tones of equal power at 2.40 and 2.41 GHz against a quad LO "
        "of 2.5 GHz and reads the IF tones at 100 and 90 MHz and the third-order products at 110 "
        f"and 80 MHz over {two_tone_record} ns of record after {TWO_TONE_WINDOW[0] * 1e9:.0f} ns "
        "of settling. The IIP3 of each product is Pin + (P_tone - P_im3) / 2, with Pin the power "
        "of one tone, at the level whose product rises to the next level at a slope within "
        f"{SLOPE_TOLERANCE:g} dB/dB of {IM3_SLOPE:g} dB/dB, the nearest where several qualify. A "
        "channel's IIP3 is the lower of its two products. Each record has its linear drift taken "
        "off and must repeat over its window.")
    text += ["", "## 2. Results", ""]
    text += paragraph(
        "The table below gives the input 1 dB compression point and the IIP3 in dBm at each "
        "corner. Each IIP3 is followed by the tone level in dBm it was taken at and the product "
        "slope there in dB/dB.")
    text.append("")
    header = ["Channel"]
    for corner in CORNERS:
        header += [f"P1dB {corner}", f"IIP3 {corner}"]
    text += markdown_table(header, results)
    text += ["", "## 3. Compression by stage", ""]
    text += paragraph(
        "The table below splits the drop of the conversion gain (IF over RF at the pins) in dB at "
        "each level into the quad (drains over pins), the coupling through Cif (amplifier input "
        "over drains) and the IF amplifier (output over its input), which add up to it. The input "
        "column is the drop of the RF at the pins against the source, which the conversion gain "
        "leaves out.")
    text.append("")
    text += markdown_table(["Channel", "Corner", "Level (dBm)", "Gain drop", "Input", "Quad",
                            "Coupling", "Amplifier"],
                           figure_rows(sweeps, "compression", STAGES, 2))
    text += ["", "## 4. Two-tone levels", ""]
    text += paragraph(
        "The table below gives the differential IF tones and third-order products in dBV (peak) "
        "at each tone level. Tone 1 is the RF at 2.40 GHz, and IM3 1 is its neighbour at "
        "2f1 - f2.")
    text.append("")
    text += markdown_table(["Channel", "Corner", "Tone (dBm)", "Tone 1", "Tone 2", "IM3 1",
                            "IM3 2"], figure_rows(sweeps, "two_tone", PRODUCTS, 1))
    text += ["", "## 5. Runs", ""]
    text += paragraph("The table below lists every run of the four sweeps, with the reason where "
                      "it gave no figures.")
    text.append("")
    text += markdown_table(["Bench", "Corner", "Level (dBm)", "Result"], runs)

    found = failed + failures
    text += ["", "## 6. Failures", ""]
    if found:
        text += ["The runs and figures below failed.", ""] + [f"- {line}" for line in found]
    else:
        text.append("Every run gave its figures, and every P1dB and IIP3 was found.")
    output.write_text("\n".join(text) + "\n")
    return found


def parse_levels(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise fft.RecordError(f"levels '{text}' are not numbers") from None


def main(argv):
    if len(argv) >= 2 and argv[1] == "record":
        if len(argv) != 7:
            print(USAGE, file=sys.stderr)
            return 2
        try:
            found = write_record(Path(argv[2]), Path(argv[3]), parse_levels(argv[4]),
                                 parse_levels(argv[5]), argv[6])
        except fft.RecordError as error:
            print(f"linearity: {error}", file=sys.stderr)
            return 1
        for line in found:
            print(f"linearity: {line}")
        return 1 if found else 0
    return post.run_bench(argv, BENCHES, "linearity")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
