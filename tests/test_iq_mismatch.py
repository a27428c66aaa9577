# ----------------------------------------------------------------------
# test_iq_mismatch.py   record of the pair's mismatch runs
# ----------------------------------------------------------------------
from pumice_quad import iq_mismatch


def sample(folder, name, irr, rf_if=45.0):
    run = folder / "iq" / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"iq_gain_db = 7.5\nirr_db = {irr}\nlo_if_db = 70\nrf_if_db = {rf_if}\n"
                                  "gain_imbalance_db = 0.01\nphase_error_deg = 1\npower_mw = 8\n")


def test_every_sample_met(tmp_path):
    for number, irr in enumerate([35.0, 41.0, 50.0], start=1):
        sample(tmp_path, f"tt_sample_{number}", irr)
    output = tmp_path / "record.md"
    assert iq_mismatch.main(["iq_mismatch", str(tmp_path), str(output), "make iq-mismatch"]) == 0
    assert "Every sample meets" in output.read_text()


def test_misses_and_failed_samples_are_recorded(tmp_path):
    sample(tmp_path, "tt_sample_1", 29.5)
    sample(tmp_path, "tt_sample_2", 45.0, rf_if=35.0)
    (tmp_path / "iq" / "tt_sample_3").mkdir()
    output = tmp_path / "record.md"
    assert iq_mismatch.main(["iq_mismatch", str(tmp_path), str(output), "make iq-mismatch"]) == 1
    text = output.read_text()
    assert "tt sample 1: irr_db = 29.50" in text
    assert "tt sample 2: rf_if_db = 35.00" in text
    assert "tt_sample_3: no figures" in text


def test_no_samples_fails(tmp_path):
    (tmp_path / "iq").mkdir()
    assert iq_mismatch.main(["iq_mismatch", str(tmp_path), str(tmp_path / "r.md"), "cmd"]) == 1
