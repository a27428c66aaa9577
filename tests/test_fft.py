# ----------------------------------------------------------------------
# test_fft.py   tone measurement against known records
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from pumice_quad import fft

CASES = Path(__file__).parent / "cases"


def record(tones, start=0.0, stop=40e-9, step=2e-12, jitter=True):
    time = np.arange(start, stop + step / 2, step)
    if jitter:
        # uneven steps, as ngspice writes them
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-0.3, 0.3, len(time) - 2) * step
    values = np.zeros_like(time)
    for amplitude, frequency, phase in tones:
        values += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return time, values


# ----------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------

def test_known_amplitude():
    time, values = record([(3e-3, 100e6, 0.4), (0.25, 2.5e9, 1.0), (2e-3, 2.4e9, -0.2)])
    assert fft.amplitude(time, values, 100e6, 0, 40e-9) == pytest.approx(3e-3, rel=1e-3)
    assert fft.amplitude(time, values, 2.5e9, 0, 40e-9) == pytest.approx(0.25, rel=1e-3)
    assert fft.amplitude(time, values, 2.4e9, 0, 40e-9) == pytest.approx(2e-3, rel=2e-3)


def test_half_and_double_are_told_apart():
    time, values = record([(1e-3, 100e6, 0.0)])
    measured = fft.amplitude(time, values, 100e6, 0, 40e-9)
    assert abs(measured / 1e-3 - 1) < 0.01
    assert abs(measured / 2e-3 - 1) > 0.4


def test_phase_and_sign():
    time, values = record([(1e-3, 100e6, 0.0)])
    _, inverted = record([(-1e-3, 100e6, 0.0)])
    assert fft.tone(time, values, 100e6, 0, 40e-9).real > 0
    assert fft.tone(time, inverted, 100e6, 0, 40e-9).real < 0


def test_tone_in_wrong_bin_is_not_read():
    time, values = record([(0.3, 2.4e9, 0.0)])
    assert fft.amplitude(time, values, 2.5e9, 0, 40e-9) < 1e-5
    assert fft.amplitude(time, values, 100e6, 0, 40e-9) < 1e-5


def test_decibel_ratio():
    assert fft.ratio_db(10.0, 1.0) == pytest.approx(20.0)
    assert fft.ratio_db(1.0, 10.0) == pytest.approx(-20.0)
    with pytest.raises(fft.RecordError):
        fft.ratio_db(0.0, 1.0)


# ----------------------------------------------------------------------
# records that must fail
# ----------------------------------------------------------------------

def test_truncated_record_fails():
    time, values = record([(1e-3, 100e6, 0.0)], stop=35e-9)
    with pytest.raises(fft.RecordError):
        fft.amplitude(time, values, 100e6, 0, 40e-9)


def test_incoherent_window_fails():
    time, values = record([(1e-3, 100e6, 0.0)])
    with pytest.raises(fft.RecordError):
        fft.amplitude(time, values, 100e6, 0, 35e-9)


def test_truncated_file_fails():
    with pytest.raises(fft.RecordError):
        data = fft.read_record(CASES / "record_truncated.txt")
        fft.amplitude(data["time"], data["ifd"], 100e6, 0, 10e-9)


def test_garbled_file_fails():
    with pytest.raises(fft.RecordError):
        fft.read_record(CASES / "record_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(fft.RecordError):
        fft.read_record(CASES / "no_such_record.txt")


def test_record_without_names_fails():
    with pytest.raises(fft.RecordError):
        fft.read_record(CASES / "record_unnamed.txt")


def test_good_file_reads():
    data = fft.read_record(CASES / "record_short.txt")
    assert set(data) == {"time", "ifd"}
    assert len(data["time"]) == 5


# ----------------------------------------------------------------------
# settling picks the last frame outside the band
# ----------------------------------------------------------------------

def test_settle_time_late_miss_counts():
    starts = np.arange(10) * 10e-9
    early = [0, -3, 0.2, 0.1, 0, 0, 0, 0, 0, 0]
    late = [0, 0, 0, 0, 0, -3, 0.2, 0.1, 0, 0]
    assert fft.settle_time(starts, early, 0.0, 1.0, 100e-9) == pytest.approx(30e-9)
    assert fft.settle_time(starts, late, 0.0, 1.0, 100e-9) == pytest.approx(70e-9)


def test_settle_time_both_signs():
    starts = np.arange(8) * 10e-9
    high = [2, 0, 0, 0, 0, 0, 0, 0]
    low = [-2, 0, 0, 0, 0, 0, 0, 0]
    assert fft.settle_time(starts, high, 0.0, 1.0, 80e-9) == pytest.approx(20e-9)
    assert fft.settle_time(starts, low, 0.0, 1.0, 80e-9) == pytest.approx(20e-9)


def test_settle_time_unsettled_fails():
    starts = np.arange(8) * 10e-9
    with pytest.raises(fft.RecordError):
        fft.settle_time(starts, [0, 0, 0, 0, 0, 0, 0, -1.5], 0.0, 1.0, 80e-9)


def test_settle_time_past_record_fails():
    starts = np.arange(8) * 10e-9
    with pytest.raises(fft.RecordError):
        fft.settle_time(starts, np.zeros(8), 0.0, 1.0, 75e-9)


# ----------------------------------------------------------------------
# bench post scripts refuse what they cannot read
# ----------------------------------------------------------------------

def test_post_without_record_fails(tmp_path, capsys):
    from pumice_quad import post
    assert post.main(["post", "mixer", str(tmp_path)]) == 1
    assert "cg_db" not in capsys.readouterr().out


def test_post_without_folder_fails(tmp_path):
    from pumice_quad import post
    assert post.main(["post", "mixer", str(tmp_path / "missing")]) == 2


def test_post_mixer_on_synthetic_record(tmp_path, capsys):
    from pumice_quad import post
    step = 2e-12
    time = np.arange(49e-9, 90e-9 + step / 2, step)
    rfd = 5e-3 * np.cos(2 * np.pi * 2.4e9 * time)
    ifd = 10e-3 * np.cos(2 * np.pi * 100e6 * time) + 5e-5 * np.cos(2 * np.pi * 2.4e9 * time) \
        + 1e-4 * np.cos(2 * np.pi * 2.5e9 * time)
    god = 0.8 * np.cos(2 * np.pi * 2.5e9 * time)
    psup = np.full_like(time, 6e-3)
    impedance = 40.0 - 120.0j
    ird = np.real(5e-3 / impedance * np.exp(2j * np.pi * 2.4e9 * time))
    rows = np.column_stack([time, rfd, ifd, god, psup, ird])
    np.savetxt(tmp_path / "mixer.txt", rows, header="time rfd ifd god psup ird", comments="")
    assert post.main(["post", "mixer", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(lines["cg_db"]) == pytest.approx(20 * math.log10(2), abs=0.01)
    assert float(lines["rf_if_db"]) == pytest.approx(40.0, abs=0.01)
    assert float(lines["lo_if_db"]) == pytest.approx(20 * math.log10(0.8 / 1e-4), abs=0.01)
    assert float(lines["power_mw"]) == pytest.approx(6.0, rel=1e-6)
    assert float(lines["lo_gate_mv"]) == pytest.approx(400.0, rel=1e-4)
    assert float(lines["zin_re_ohm"]) == pytest.approx(40.0, rel=1e-3)
    assert float(lines["zin_im_ohm"]) == pytest.approx(-120.0, rel=1e-3)


def test_post_mixer_without_pin_current_fails(tmp_path, capsys):
    from pumice_quad import post
    step = 2e-12
    time = np.arange(49e-9, 90e-9 + step / 2, step)
    tone = np.cos(2 * np.pi * 2.4e9 * time)
    rows = np.column_stack([time, tone, tone, tone, tone])
    np.savetxt(tmp_path / "mixer.txt", rows, header="time rfd ifd god psup", comments="")
    assert post.main(["post", "mixer", str(tmp_path)]) == 1
    assert "zin_re_ohm" not in capsys.readouterr().out
