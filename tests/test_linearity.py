# ----------------------------------------------------------------------
# test_linearity.py   compression and two-tone figures on known records
# ----------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pumice_quad import fft, linearity

CASES = Path(__file__).parent / "cases"
STEP = 4e-12


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


# ----------------------------------------------------------------------
# synthetic records
# ----------------------------------------------------------------------

def compression_record(level_dbm, amplifier_gain=4.0, start=29e-9, stop=40e-9, if_hz=100e6,
                       drift=2e-3):
    """Mixer record with a pins-to-drains gain of 0.7, coupling of 0.95 and a set amplifier gain."""
    time = np.arange(start, stop + STEP / 2, STEP)
    source = 2 * linearity.source_amplitude(level_dbm)
    pins = 0.9 * source
    drains = 0.7 * pins
    amplifier = 0.95 * drains
    ramp = drift * (time - start) / (stop - start)
    return {
        "time": time,
        "rfsd": tone(time, source, 2.4e9),
        "rfd": tone(time, pins, 2.4e9) + tone(time, 0.05, 2.5e9),
        "drd": tone(time, drains, if_hz, 0.4) + tone(time, 0.04, 4.9e9),
        "ampd": tone(time, amplifier, if_hz, 0.4) + ramp / 4,
        "ifd": tone(time, amplifier_gain * amplifier, if_hz, 0.4) + tone(time, 5e-4, 2.5e9) + ramp,
    }


def two_tone_record(level_dbm, iip3_dbm=0.0, gain=3.0, rf1_hz=2.40e9, rf2_hz=2.41e9,
                    declared=(2.40e9, 2.41e9), start=39e-9, stop=140e-9, drift=1e-3):
    """Mixer record of two equal tones whose third-order products follow a set IIP3."""
    time = np.arange(start, stop + STEP / 2, STEP)
    lo_hz = 2.5e9
    source = 2 * linearity.source_amplitude(level_dbm)
    output = gain * source
    product = output * 10 ** (-(iip3_dbm - level_dbm) / 10)
    ifd = (tone(time, output, lo_hz - rf1_hz, 0.2) + tone(time, output, lo_hz - rf2_hz, 1.1)
           + tone(time, product, lo_hz - (2 * rf1_hz - rf2_hz), 0.7)
           + tone(time, product, lo_hz - (2 * rf2_hz - rf1_hz), 2.0)
           + tone(time, 2e-4, lo_hz) + drift * (time - start) / (stop - start))
    return {
        "time": time,
        "rfsd": tone(time, source, rf1_hz) + tone(time, source, rf2_hz, 0.5),
        "rfd": tone(time, 0.9 * source, rf1_hz) + tone(time, 0.9 * source, rf2_hz, 0.5),
        "ifd": ifd,
        "rf1_hz": np.full_like(time, declared[0]),
        "rf2_hz": np.full_like(time, declared[1]),
        "quad_lo_hz": np.full_like(time, lo_hz),
    }


def compression(large_dbm, amplifier_gain):
    return linearity.compression_figures(compression_record(-45.0),
                                         compression_record(large_dbm, amplifier_gain),
                                         linearity.SINGLE, 30e-9, 40e-9)


def two_tone(data):
    return linearity.two_tone_figures(data, linearity.SINGLE, 40e-9, 140e-9)


# ----------------------------------------------------------------------
# levels
# ----------------------------------------------------------------------

def test_available_power_of_the_source_pair():
    assert linearity.source_amplitude(-45.0) == pytest.approx(2.5e-3, rel=0.01)
    assert linearity.source_amplitude(-10.0) == pytest.approx(0.1414, rel=1e-3)
    assert linearity.available_dbm(2 * linearity.source_amplitude(-17.0)) == pytest.approx(-17.0)
    with pytest.raises(fft.RecordError):
        linearity.available_dbm(0.0)


# ----------------------------------------------------------------------
# compression
# ----------------------------------------------------------------------

def test_set_amplifier_compression_reads_back_by_stage():
    figures = compression(-10.0, 4.0 * 10 ** (-1.2 / 20))
    assert figures["rf_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert figures["cg_small_db"] == pytest.approx(20 * math.log10(0.7 * 0.95 * 4.0), abs=0.01)
    assert figures["drop_db"] == pytest.approx(1.2, abs=0.01)
    assert figures["amplifier_drop_db"] == pytest.approx(1.2, abs=0.01)
    for stage in ("input_drop_db", "quad_drop_db", "coupling_drop_db"):
        assert figures[stage] == pytest.approx(0.0, abs=0.01)


def test_drift_is_not_read_as_if():
    steady = compression_record(-45.0, drift=0.0)
    drifting = compression_record(-45.0, drift=5e-3)
    plain = fft.amplitude(drifting["time"], drifting["ifd"], 100e6, 30e-9, 40e-9)
    true = fft.amplitude(steady["time"], steady["ifd"], 100e6, 30e-9, 40e-9)
    assert abs(plain / true - 1) > 0.05
    read = abs(linearity.lines(drifting["time"], drifting["ifd"], 30e-9, 40e-9)[1])
    assert read == pytest.approx(true, rel=1e-3)


def test_p1db_between_two_runs():
    assert linearity.input_p1db([-20, -15, -10, -5], [0.1, 0.4, 0.8, 1.6]) == pytest.approx(-8.75)
    assert linearity.input_p1db([-10, -20, -15], [1.0, 0.1, 0.4]) == pytest.approx(-10.0)


def test_p1db_out_of_the_swept_range_fails():
    with pytest.raises(fft.RecordError):
        linearity.input_p1db([-20, -15, -10], [0.1, 0.3, 0.6])
    with pytest.raises(fft.RecordError):
        linearity.input_p1db([-20, -15, -10], [1.1, 1.5, 2.0])
    with pytest.raises(fft.RecordError):
        linearity.input_p1db([-20], [0.5])


def test_compression_record_with_if_off_the_grid_fails():
    small = compression_record(-45.0, if_hz=95e6)
    with pytest.raises(fft.RecordError):
        linearity.compression_figures(small, compression_record(-10.0), linearity.SINGLE,
                                      30e-9, 40e-9)


def test_small_signal_record_at_the_wrong_level_fails():
    with pytest.raises(fft.RecordError):
        linearity.compression_figures(compression_record(-40.0), compression_record(-10.0),
                                      linearity.SINGLE, 30e-9, 40e-9)


def test_compression_without_the_large_record_fails(tmp_path, capsys):
    record = compression_record(-45.0)
    names = ["time", "rfsd", "rfd", "drd", "ampd", "ifd"]
    np.savetxt(tmp_path / "compression_small.txt", np.column_stack([record[n] for n in names]),
               header=" ".join(names), comments="")
    assert linearity.main(["linearity", "compression", str(tmp_path)]) == 1
    assert "drop_db" not in capsys.readouterr().out


# ----------------------------------------------------------------------
# two tones
# ----------------------------------------------------------------------

def test_set_third_order_product_reads_back():
    data = two_tone_record(-25.0, iip3_dbm=2.0)
    figures = two_tone(data)
    output = 3.0 * 2 * linearity.source_amplitude(-25.0)
    assert figures["rf_dbm"] == pytest.approx(-25.0, abs=0.01)
    assert figures["tone1_dbv"] == pytest.approx(20 * math.log10(output), abs=0.01)
    assert figures["im3_1_dbv"] == pytest.approx(20 * math.log10(output) - 54.0, abs=0.01)
    assert figures["im3_2_dbv"] == pytest.approx(20 * math.log10(output) - 54.0, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(54.0, abs=0.01)


def test_iip3_from_a_sweep_of_tone_levels():
    runs = [two_tone(two_tone_record(level, iip3_dbm=-3.0)) for level in (-35.0, -30.0, -25.0)]
    value, level, slope = linearity.channel_iip3(runs)
    assert value == pytest.approx(-3.0, abs=0.02)
    assert slope == pytest.approx(3.0, abs=0.01)
    assert level == pytest.approx(-35.0, abs=0.01)


def test_iip3_takes_the_point_nearest_three():
    levels = [-35, -30, -25, -20]
    tones = [-20, -15, -10, -5]
    products = [-80, -68, -54, -43]   # slopes 2.4, 2.8, 2.2
    value, level, slope = linearity.iip3(levels, tones, products)
    assert level == -30
    assert slope == pytest.approx(2.8)
    assert value == pytest.approx(-30 + (-15 + 68) / 2)


def test_iip3_without_a_third_order_slope_fails():
    # products on a numerical floor, then compressed
    with pytest.raises(fft.RecordError):
        linearity.iip3([-35, -30, -25], [-20, -15, -10], [-90, -89, -80.5])
    with pytest.raises(fft.RecordError):
        linearity.iip3([-30], [-15], [-68])


def test_tones_at_the_wrong_frequencies_fail():
    # tones 5 MHz off the grid of the 100 ns record
    with pytest.raises(fft.RecordError):
        two_tone(two_tone_record(-25.0, rf1_hz=2.405e9, rf2_hz=2.415e9))
    # whole in the record, but 10 MHz lower than the record says
    with pytest.raises(fft.RecordError):
        two_tone(two_tone_record(-25.0, rf1_hz=2.39e9, rf2_hz=2.40e9))
    # a declared tone that is not whole in the record
    with pytest.raises(fft.RecordError):
        two_tone(two_tone_record(-25.0, declared=(2.405e9, 2.41e9)))


def test_truncated_two_tone_record_fails():
    with pytest.raises(fft.RecordError):
        two_tone(two_tone_record(-25.0, stop=120e-9))


def test_two_tone_file_cut_mid_line_fails(tmp_path, capsys):
    shutil.copy(CASES / "two_tone_truncated.txt", tmp_path / "two_tone.txt")
    assert linearity.main(["linearity", "two_tone", str(tmp_path)]) == 1
    assert "im3_dbc" not in capsys.readouterr().out


# ----------------------------------------------------------------------
# record
# ----------------------------------------------------------------------

def write_post(folder, text):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_record_lists_every_failed_and_missing_run(tmp_path):
    spec = tmp_path / "runs" / "compression" / "spec" / "compression"
    for level, drop in ((-20, 0.2), (-10, 1.4)):
        write_post(spec / f"tt_rf_dbm_{level:.1f}", f"rf_dbm = {level}\ndrop_db = {drop}\n")
    write_post(spec / "ss_rf_dbm_-20.0", "rf_dbm = -20\nlinearity compression: no figures\n")
    for cell in ("switch_quad", "lo_driver"):
        (tmp_path / "runs" / "compression" / "cells" / cell).mkdir(parents=True)
    output = tmp_path / "linearity.md"
    found = linearity.write_record(tmp_path / "runs", output, [-20.0, -10.0], [-30.0, -25.0],
                                   "make linearity")
    text = output.read_text()
    assert "compression at ss, -20 dBm: unparsed line" in text
    assert "compression at ff, -10 dBm: no run" in text
    assert "iq_two_tone at tt, -30 dBm: no run" in text
    assert any(line.startswith("P1dB of the mixer at ss") for line in found)
    assert not any(line.startswith("P1dB of the mixer at tt") for line in found)
    assert "| mixer | -13.3 | failed |" in text
    assert ("In every sweep lo_driver and switch_quad were simulated from their extracted layouts"
            in " ".join(text.split()))
