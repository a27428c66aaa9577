# ----------------------------------------------------------------------
# test_crossings.py   the record writer of `make crossings`
# ----------------------------------------------------------------------
import pytest

from pumice_quad import crossings

CORNERS = list(crossings.CORNERS)


def full_log(bench="restart"):
    lines = [f"{bench} {corner}: tail_ua=700, restart_ns=90" for corner in CORNERS]
    lines.append(f"row reference_restart, met on the extracted layout: 700 uA at {CORNERS[0]}")
    return "\n".join(lines) + "\n"


def write_values(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    text = "row,where,value,unit\n" + "".join(f"{r},{w},{v},{u}\n" for r, w, v, u in rows)
    (folder / "values.csv").write_text(text)


def run(tmp_path, log_text, rows, benches=("restart",)):
    log = tmp_path / "sim.log"
    log.write_text(log_text)
    spec = tmp_path / "spec"
    if rows is not None:
        write_values(spec, rows)
    output = tmp_path / "crossings.md"
    status = crossings.main(["crossings", str(log), str(spec), str(output), "signoff sim", *benches])
    return status, output


def test_a_parameter_setting_is_read_apart_from_the_bench_as_written():
    figures = crossings.read_figures("mixer ss_hot: cg_db=7.9\nmixer ss_hot lo_amp=0.15: cg_db=7.5\n")
    assert figures[("mixer", "ss_hot", "")] == {"cg_db": "7.9"}
    assert figures[("mixer", "ss_hot", "lo_amp=0.15")] == {"cg_db": "7.5"}


def test_figures_at_a_corner_outside_the_crossings_are_left_out():
    assert crossings.read_figures("mixer tt: cg_db=8.1\n") == {}


def test_an_unparsed_figure_fails():
    with pytest.raises(crossings.LogError):
        crossings.read_figures("mixer ss_hot: cg_db=7.9, broken\n")


def test_every_bench_at_every_crossing_with_its_row_met_passes(tmp_path):
    status, output = run(tmp_path, full_log(), [("reference_restart", CORNERS[0], "700", "uA")])
    assert status == 0
    assert "Every row was met" in output.read_text()


def test_a_bench_without_figures_at_one_crossing_fails_and_is_recorded(tmp_path):
    log_text = "\n".join(line for line in full_log().splitlines() if "ff_low" not in line)
    status, output = run(tmp_path, log_text, [])
    assert status == 1
    assert "restart at ff_low: no figures" in output.read_text()


def test_a_missed_row_fails_and_is_recorded(tmp_path):
    log_text = full_log() + f"row reference_restart, missed on the extracted layout: 300 uA at ss_hot\n"
    status, output = run(tmp_path, log_text, [("reference_restart", "ss_hot", "300", "uA")])
    assert status == 1
    text = output.read_text()
    assert "| reference_restart | ss_hot | 300 | uA | missed |" in text
    assert "row reference_restart missed" in text


def test_a_missing_values_file_fails(tmp_path):
    status, output = run(tmp_path, full_log(), None)
    assert status == 1
    assert not output.exists()
