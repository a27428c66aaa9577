# ----------------------------------------------------------------------
# test_lo_iq_bench.py   crossings, tones and duty of the LO buffer bench
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from pumice_quad import fft, lo_iq_bench

TIME = np.arange(0, 20e-9, 1e-12)


def test_frequency_of_a_known_tone():
    values = np.sin(2 * np.pi * 2.5e9 * TIME)
    assert lo_iq_bench.frequency(TIME, values, 5e-9, 15e-9) == pytest.approx(2.5e9, rel=1e-4)
    assert abs(lo_iq_bench.frequency(TIME, values, 5e-9, 15e-9) / 1.25e9 - 1) > 0.5


def test_lag_sign_and_size():
    lead = lo_iq_bench.tone(TIME, np.cos(2 * np.pi * 2.5e9 * TIME), 2.5e9, 5e-9, 15e-9)
    lag = lo_iq_bench.tone(TIME, np.cos(2 * np.pi * 2.5e9 * TIME - math.radians(92)), 2.5e9, 5e-9, 15e-9)
    assert lo_iq_bench.lag_deg(lead, lag) == pytest.approx(92.0, abs=0.01)
    assert lo_iq_bench.lag_deg(lag, lead) == pytest.approx(-92.0, abs=0.01)


def test_duty_of_a_known_square():
    values = np.where((TIME * 2.5e9) % 1 < 0.45, 1.0, 0.0)
    assert lo_iq_bench.duty_pct(TIME, values, 4e-9, 16e-9) == pytest.approx(45.0, abs=0.2)


def test_flat_or_short_records_fail():
    with pytest.raises(fft.RecordError):
        lo_iq_bench.frequency(TIME, np.full_like(TIME, 0.5), 5e-9, 15e-9)
    with pytest.raises(fft.RecordError):
        lo_iq_bench.tone(TIME[:5000], np.cos(2 * np.pi * 2.5e9 * TIME[:5000]), 2.5e9, 5e-9, 15e-9)


def test_record_starting_a_fraction_of_a_step_late():
    time = np.linspace(5.0005e-9, 15e-9, 9997)
    amplitude = lo_iq_bench.tone(time, 0.3 * np.cos(2 * np.pi * 2.5e9 * time), 2.5e9, 5e-9, 15e-9)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-3)


def test_record_starting_late_fails():
    time = np.linspace(6e-9, 15e-9, 9001)
    with pytest.raises(fft.RecordError):
        lo_iq_bench.tone(time, 0.3 * np.cos(2 * np.pi * 2.5e9 * time), 2.5e9, 5e-9, 15e-9)
