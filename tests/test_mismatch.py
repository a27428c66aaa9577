# ----------------------------------------------------------------------
# test_mismatch.py   the spread of figures over mismatch samples
# ----------------------------------------------------------------------
import pytest

from pumice_quad import mismatch


def write_samples(root, corner, values, name="cg_db"):
    for sample, value in enumerate(values, start=1):
        folder = root / "mixer" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"{name} = {value}\npower_mw = 4.6\n")


def test_spread_of_known_values(tmp_path):
    write_samples(tmp_path, "ss", [7.0, 8.0, 9.0])
    corners = mismatch.read_samples(tmp_path / "mixer")
    (line,) = mismatch.table(corners, ["cg_db"])
    assert "lowest=    7.000 (sample 1)" in line
    assert "sigma=  1.000" in line


def test_corners_are_apart(tmp_path):
    write_samples(tmp_path, "tt", [8.0, 8.2])
    write_samples(tmp_path, "ff", [8.4, 8.4])
    corners = mismatch.read_samples(tmp_path / "mixer")
    assert sorted(corners) == ["ff", "tt"]


def test_missing_post_log_fails(tmp_path):
    write_samples(tmp_path, "tt", [8.0, 8.2])
    (tmp_path / "mixer" / "tt_sample_3").mkdir()
    assert mismatch.main(["mismatch", str(tmp_path), "mixer"]) == 1


def test_unparsed_line_fails(tmp_path):
    write_samples(tmp_path, "tt", [8.0, 8.2])
    (tmp_path / "mixer" / "tt_sample_2" / "post.log").write_text("cg_db 8.2\n")
    with pytest.raises(mismatch.RecordError):
        mismatch.read_samples(tmp_path / "mixer")


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", [8.0, 8.2])
    corners = mismatch.read_samples(tmp_path / "mixer")
    with pytest.raises(mismatch.RecordError):
        mismatch.table(corners, ["rf_if_db"])


def test_no_samples_fails(tmp_path):
    (tmp_path / "mixer" / "tt").mkdir(parents=True)
    assert mismatch.main(["mismatch", str(tmp_path), "mixer"]) == 1
