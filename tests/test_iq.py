# ----------------------------------------------------------------------
# test_iq.py   quadrature and image rejection against known records
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from pumice_quad import fft, iq, post

STEP = 2e-12


def pair_record(lo_pin_hz=5e9, gain_i=2.0, gain_q=2.0, lag_deg=90.0, start=29e-9, stop=50e-9,
                rf_leak_i=0.0, rf_leak_q=0.0, lo_leak_i=0.0, lo_leak_q=0.0):
    """Synthetic I/Q record: I and Q at the IF with a set ratio and Q lag."""
    time = np.arange(start, stop + STEP / 2, STEP)
    lo_hz = lo_pin_hz / 2
    rf_hz = lo_hz - iq.IF_HZ
    rf = 5e-3
    omega_if = 2 * np.pi * iq.IF_HZ * time
    rfd = rf * np.cos(2 * np.pi * rf_hz * time) + 2e-4 * np.cos(2 * np.pi * lo_pin_hz * time)
    ifid = gain_i * rf * np.cos(omega_if + 0.3) + rf_leak_i * np.cos(2 * np.pi * rf_hz * time) \
        + lo_leak_i * np.cos(2 * np.pi * lo_hz * time)
    ifqd = gain_q * rf * np.cos(omega_if + 0.3 - math.radians(lag_deg)) \
        + rf_leak_q * np.cos(2 * np.pi * rf_hz * time) + lo_leak_q * np.cos(2 * np.pi * lo_hz * time)
    goid = 0.8 * np.cos(2 * np.pi * lo_hz * time) + 0.1 * np.cos(2 * np.pi * 3 * lo_hz * time)
    goqd = 0.8 * np.sin(2 * np.pi * lo_hz * time)
    return {"time": time, "rfd": rfd, "ifid": ifid, "ifqd": ifqd, "goid": goid, "goqd": goqd,
            "psup": np.full_like(time, 8e-3), "lo_hz": np.full_like(time, lo_pin_hz)}


def figures(data):
    return iq.iq_figures(data, 30e-9, 50e-9)


# ----------------------------------------------------------------------
# tones at known frequencies
# ----------------------------------------------------------------------

def test_fit_matches_coherent_bin():
    data = pair_record()
    fitted = iq.fit_tones(data["time"], data["ifid"], [100e6, 2.4e9], 30e-9, 50e-9)[100e6]
    binned = fft.tone(data["time"], data["ifid"], 100e6, 30e-9, 50e-9)
    assert fitted == pytest.approx(binned, rel=1e-4)
    assert abs(fitted) == pytest.approx(10e-3, rel=1e-4)
    assert np.angle(fitted) == pytest.approx(0.3, abs=1e-4)


def test_fit_reads_band_edge_tones():
    # 2.4835 GHz and 2.5835 GHz are not whole cycles in 20 ns
    data = pair_record(lo_pin_hz=5.167e9)
    tones = iq.fit_tones(data["time"], data["rfd"], iq.pair_tones(5.167e9)[2], 30e-9, 50e-9)
    assert abs(tones[2.4835e9]) == pytest.approx(5e-3, rel=1e-4)
    assert abs(tones[5.167e9]) == pytest.approx(2e-4, rel=1e-3)


def test_fit_refuses_tones_too_close():
    data = pair_record()
    with pytest.raises(fft.RecordError):
        iq.fit_tones(data["time"], data["ifid"], [100e6, 120e6], 30e-9, 50e-9)


# ----------------------------------------------------------------------
# quadrature and image rejection
# ----------------------------------------------------------------------

def test_image_rejection_known_answers():
    # small errors: 4 over the sum of the squared amplitude and phase errors
    assert iq.image_rejection_db(10 ** (0.2 / 20), 2.0) == pytest.approx(33.6, abs=0.3)
    assert iq.image_rejection_db(10 ** (0.5 / 20), 2.0) == pytest.approx(29.7, abs=0.3)
    assert iq.image_rejection_db(1.0, 1.0) == pytest.approx(41.2, abs=0.1)
    assert iq.image_rejection_db(1.0, 0.0) == iq.IRR_CEILING_DB
    assert iq.image_rejection_db(1.0, 180.0) == -iq.IRR_CEILING_DB


def test_set_phase_and_amplitude_error_read_back():
    data = pair_record(gain_q=2.0 * 10 ** (0.3 / 20), lag_deg=92.5)
    result = figures(data)
    assert result["gain_imbalance_db"] == pytest.approx(0.3, abs=1e-3)
    assert result["phase_error_deg"] == pytest.approx(2.5, abs=1e-3)
    ratio = 10 ** (0.3 / 20)
    cross = 2 * ratio * math.cos(math.radians(2.5))
    expected = 10 * math.log10((1 + cross + ratio ** 2) / (1 - cross + ratio ** 2))
    assert result["irr_db"] == pytest.approx(expected, abs=1e-3)
    assert 30 < result["irr_db"] < 35


def test_phase_error_sign():
    assert figures(pair_record(lag_deg=88.0))["phase_error_deg"] == pytest.approx(-2.0, abs=1e-3)
    assert figures(pair_record(lag_deg=92.0))["phase_error_deg"] == pytest.approx(2.0, abs=1e-3)


def test_swapped_channels_flip_the_phase():
    data = pair_record(lag_deg=91.0)
    swapped = dict(data, ifid=data["ifqd"], ifqd=data["ifid"])
    right, wrong = figures(data), figures(swapped)
    assert right["phase_error_deg"] == pytest.approx(1.0, abs=1e-3)
    # Q now leads by 91 degrees, 181 degrees from the wanted lag
    assert wrong["phase_error_deg"] == pytest.approx(179.0, abs=1e-3)
    assert right["irr_db"] > 40
    assert wrong["irr_db"] < -40


def test_leading_q_selects_the_image():
    result = figures(pair_record(lag_deg=-90.0))
    assert abs(abs(result["phase_error_deg"]) - 180.0) < 1e-3
    assert result["irr_db"] < -60


# ----------------------------------------------------------------------
# the lower channel is reported, in both orders
# ----------------------------------------------------------------------

def test_lower_gain_in_both_orders():
    low_i = figures(pair_record(gain_i=1.0, gain_q=2.0))
    low_q = figures(pair_record(gain_i=2.0, gain_q=1.0))
    assert low_i["iq_gain_db"] == pytest.approx(20 * math.log10(1.0), abs=1e-3)
    assert low_q["iq_gain_db"] == pytest.approx(20 * math.log10(1.0), abs=1e-3)
    assert low_i["cg_q_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    assert low_q["cg_i_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    assert low_i["gain_imbalance_db"] == pytest.approx(-low_q["gain_imbalance_db"], abs=1e-6)


def test_lower_isolation_in_both_orders():
    leak_i = figures(pair_record(rf_leak_i=5e-5, rf_leak_q=5e-6, lo_leak_i=8e-5, lo_leak_q=8e-6))
    leak_q = figures(pair_record(rf_leak_i=5e-6, rf_leak_q=5e-5, lo_leak_i=8e-6, lo_leak_q=8e-5))
    for result in (leak_i, leak_q):
        assert result["rf_if_db"] == pytest.approx(40.0, abs=0.01)
        assert result["lo_if_db"] == pytest.approx(20 * math.log10(0.8 / 8e-5), abs=0.01)


def test_later_channel_wakes_the_pair():
    assert iq.later_settle([40e-9, 70e-9]) == 70e-9
    assert iq.later_settle([70e-9, 40e-9]) == 70e-9
    with pytest.raises(fft.RecordError):
        iq.later_settle([])


# ----------------------------------------------------------------------
# records that must fail
# ----------------------------------------------------------------------

def test_truncated_record_fails():
    data = pair_record(stop=45e-9)
    with pytest.raises(fft.RecordError):
        figures(data)


def test_missing_column_fails():
    data = pair_record()
    del data["ifqd"]
    with pytest.raises(fft.RecordError):
        figures(data)


def test_missing_frequency_column_fails():
    data = pair_record()
    del data["lo_hz"]
    with pytest.raises(fft.RecordError):
        figures(data)


def test_dead_channel_fails():
    with pytest.raises(fft.RecordError):
        figures(pair_record(gain_q=0.0))


def write_record(folder, name, data, columns):
    rows = np.column_stack([data[column] for column in columns])
    np.savetxt(folder / name, rows, header=" ".join(columns), comments="")


def test_post_iq_on_synthetic_record(tmp_path, capsys):
    data = pair_record(gain_q=2.0 * 10 ** (0.1 / 20), lag_deg=91.0)
    write_record(tmp_path, "iq.txt", data, ["time", "rfd", "ifid", "ifqd", "goid", "goqd", "psup", "lo_hz"])
    assert post.main(["post", "iq", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(lines["iq_gain_db"]) == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    assert float(lines["phase_error_deg"]) == pytest.approx(1.0, abs=1e-3)
    assert float(lines["power_mw"]) == pytest.approx(8.0, rel=1e-6)


def test_post_iq_without_record_fails(tmp_path, capsys):
    assert post.main(["post", "iq", str(tmp_path)]) == 1
    assert "irr_db" not in capsys.readouterr().out


def test_post_iq_on_truncated_file_fails(tmp_path, capsys):
    data = pair_record()
    write_record(tmp_path, "iq.txt", data, ["time", "rfd", "ifid", "ifqd", "goid", "goqd", "psup", "lo_hz"])
    text = (tmp_path / "iq.txt").read_text().splitlines()
    (tmp_path / "iq.txt").write_text("\n".join(text[:len(text) // 2]) + "\n1.0e-9 0.1\n")
    assert post.main(["post", "iq", str(tmp_path)]) == 1
    assert "irr_db" not in capsys.readouterr().out


# ----------------------------------------------------------------------
# divider gate stress
# ----------------------------------------------------------------------

LATCH = """
.subckt latch clk d q qb vdd vss
xck   tail  clk  vss   vss  sg13_lv_nmos w=12u l=0.25u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ clock
xdp   qb    d    tail  vss  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrl   vdd   q    vss   rppd w=1u l=6u b=0
.ends latch
"""


def test_mos_terminals_read_drain_gate_source():
    assert iq.mos_terminals(LATCH) == [("xck", "tail", "clk", "vss"), ("xdp", "qb", "d", "tail")]
    with pytest.raises(fft.RecordError):
        iq.mos_terminals("xrl vdd q vss rppd w=1u l=6u b=0\n")


def test_gate_stress_finds_the_worst_pair_in_either_order():
    time = np.linspace(0, 1e-9, 11)
    quiet = np.full_like(time, 0.5)
    swing = np.where(time > 0.5e-9, -0.6, 0.0)
    devices = iq.mos_terminals(LATCH)
    clock_worst = {"clk": swing, "tail": quiet + 0.35, "d": quiet, "qb": quiet}
    data_worst = {"clk": quiet * 0, "tail": quiet, "d": quiet + 1.0, "qb": quiet - 0.45}
    assert iq.gate_stress(clock_worst, devices) == pytest.approx(1.45)
    assert iq.gate_stress(data_worst, devices) == pytest.approx(1.45)
    assert iq.gate_stress(clock_worst, devices[::-1]) == pytest.approx(1.45)


def test_gate_stress_without_a_node_fails():
    devices = iq.mos_terminals(LATCH)
    with pytest.raises(fft.RecordError):
        iq.gate_stress({"clk": np.zeros(3), "tail": np.zeros(3), "d": np.zeros(3)}, devices)


def test_decaying_offset_is_not_read_as_if():
    data = pair_record()
    drift = 6e-3 * np.exp(-(data["time"] - 29e-9) / 22e-9)
    drifting = dict(data, ifid=data["ifid"] + drift)
    true = 10e-3 * np.exp(0.3j)
    plain = fft.tone(drifting["time"], drifting["ifid"], 100e6, 30e-9, 50e-9)
    fitted = figures(drifting)
    assert abs(plain - true) / abs(true) > 0.02
    assert fitted["cg_i_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert abs(fitted["phase_error_deg"]) < 0.05
    assert fitted["irr_db"] > 50


def wake_records(folder, step_i, step_q):
    """Settled run and a wake run whose channels reach full gain at their own steps."""
    settled = pair_record()
    write_record(folder, "iq_wake_settled.txt", settled, ["time", "rfd", "ifid", "ifqd"])
    time = np.arange(0.0, 250e-9 + STEP, 4 * STEP)
    omega = 2 * np.pi * iq.IF_HZ * time
    rfd = 5e-3 * np.cos(2 * np.pi * 2.4e9 * time)
    ifid = np.where(time >= step_i, 10e-3, 1e-3) * np.cos(omega)
    ifqd = np.where(time >= step_q, 10e-3, 1e-3) * np.sin(omega)
    write_record(folder, "iq_wake.txt", {"time": time, "rfd": rfd, "ifid": ifid, "ifqd": ifqd},
                 ["time", "rfd", "ifid", "ifqd"])


@pytest.mark.parametrize("steps", [(60e-9, 80e-9), (80e-9, 60e-9)])
def test_post_iq_wake_takes_the_later_channel(tmp_path, capsys, steps):
    wake_records(tmp_path, *steps)
    assert post.main(["post", "iq_wake", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    # the first frame wholly after the later step ends 10 ns after it
    assert float(lines["wake_ns"]) == pytest.approx(80.0, abs=0.01)
    assert min(float(lines["wake_i_ns"]), float(lines["wake_q_ns"])) == pytest.approx(60.0, abs=0.01)
