# ----------------------------------------------------------------------
# test_sweeps.py   record of the model sweeps
# ----------------------------------------------------------------------
from pumice_quad import sweeps


def run_folder(root, sweep, bench, name, text):
    folder = root / sweep / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / ("command.log" if bench == "sweep" else "post.log")).write_text(text)


def full_sweep(root, garbled=None, low=None):
    run_folder(root, "band", "sweep", "tt_lo_hz_2500000000.0", "model_cg_db = 8.2\nnf_dsb_db = 11.6\n")
    for corner in ("tt", "ss", "ff"):
        for amplitude in ("0.15", "0.6"):
            gain = "3.5" if (corner, amplitude) == low else "8.0"
            text = "model_cg_db = oops\n" if (corner, amplitude) == garbled else f"model_cg_db = {gain}\n"
            run_folder(root, "lo_amp", "sweep", f"{corner}_lo_amp_{amplitude}", text)
    for points in sweeps.TEMPERATURES.values():
        for name, _ in points:
            run_folder(root, "temperature", "sweep", name,
                       "model_cg_db = 8.0\nnf_dsb_db = 11.0\nmodel_cg_db_if_100mhz = 8.0\n"
                       "nf_dsb_db_if_100mhz = 11.0\n")
    run_folder(root, "check_temperature", "mixer", "tt_85", "cg_db = 7.9\n")
    run_folder(root, "check_lo_amp", "mixer", "tt_lo_amp_0.15", "cg_db = 8.1\n")


def test_complete_sweep_has_no_misses(tmp_path):
    full_sweep(tmp_path)
    output = tmp_path / "sweeps.md"
    assert sweeps.write(tmp_path, output, "make sweeps") == []
    text = output.read_text()
    assert "| tt at 85 C | 8.00 | 7.90 | +0.10 |" in text
    assert "Every run finished" in text


def test_garbled_run_is_listed_and_fails(tmp_path):
    full_sweep(tmp_path, garbled=("ss", "0.6"))
    output = tmp_path / "sweeps.md"
    problems = sweeps.write(tmp_path, output, "make sweeps")
    assert any("LO 600 mV at ss" in text for text in problems)
    assert "| 600 | 8.00 | failed | 8.00 |" in output.read_text()


def test_gain_below_the_limit_is_listed(tmp_path):
    full_sweep(tmp_path, low=("ff", "0.15"))
    problems = sweeps.write(tmp_path, tmp_path / "sweeps.md", "make sweeps")
    assert problems == ["LO 150 mV at ff: 3.50 dB"]


def test_missing_sweep_fails(tmp_path):
    full_sweep(tmp_path)
    for path in sorted((tmp_path / "check_lo_amp").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    problems = sweeps.write(tmp_path, tmp_path / "sweeps.md", "make sweeps")
    assert any("transistors tt, LO 150 mV: no run" in text for text in problems)
