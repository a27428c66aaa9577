# ----------------------------------------------------------------------
# test_rules.py   LU.b and wide-line spacing on small layouts
# ----------------------------------------------------------------------
import json
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from pumice_quad import rules

KIT_DRC = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc")

# contacted tie and an N+ area 1 um away
TIE = {
    "Activ": [(0, 0, 1, 1)],
    "pSD":   [(-0.2, -0.2, 1.2, 1.2)],
    "Cont":  [(0.42, 0.42, 0.58, 0.58)],
}
DEVICE = {"Activ": [(2, 0, 4, 1)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def write(path, shapes, top="cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, boxes in shapes.items():
        index = layout.layer(*rules.LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def results(tmp_path, *parts):
    found = rules.check(write(tmp_path / "cell.gds", merge(TIE, DEVICE, *parts)))
    return {result.rule: result for result in found}


def lines(layer, width, space, run, other_width=0.2):
    """A line of the given width and a neighbour beside it over the run."""
    return {layer: [(0, 10, run, 10 + width),
                    (0, 10 + width + space, run, 10 + width + space + other_width)]}


# ----------------------------------------------------------------------
# typed figures against the kit
# ----------------------------------------------------------------------

def test_typed_spacing_rules_match_the_kit_deck():
    deck = KIT_DRC / "rule_decks" / "sg13g2_tech_default.json"
    values = json.loads(deck.read_text())["drc_rules"]
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule in rules.SPACING_RULES:
        key = keys.get(rule.name) or "Mn_" + rule.name[-1]
        assert (rule.space, rule.width, rule.run) == (
            values[key], values[key + "_w"], values[key + "_cr"]), rule.name
    assert values["LU_b"] == rules.LATCHUP_DISTANCE


def test_typed_layers_match_the_kit_deck():
    text = (KIT_DRC / "rule_decks" / "layers_def.drc").read_text()
    deck = {name: (int(layer), int(datatype)) for name, layer, datatype
            in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)}
    names = {"Activ": "activ_drw", "Cont": "cont_drw", "nSD": "nsd_drw", "nSD:block": "nsd_block",
             "pSD": "psd_drw", "IND": "ind_drw", "NWell": "nwell_drw", "PWell": "pwell_drw",
             "PWell:block": "pwell_block", "TopMetal2": "topmetal2_drw"}
    names.update({f"Metal{n}": f"metal{n}_drw" for n in range(1, 6)})
    assert {name: deck[names[name]] for name in rules.LAYERS} == rules.LAYERS


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------

@pytest.mark.parametrize("reach, passed", [(19.5, True), (20.5, False)])
def test_latchup_along_a_line(tmp_path, reach, passed):
    device = {"Activ": [(2, 0, 1 + reach, 1)]}
    result = rules.check(write(tmp_path / "cell.gds", merge(TIE, device)))[0]
    assert result.figure == pytest.approx(reach, abs=0.01)
    assert result.passed is passed


@pytest.mark.parametrize("offset, passed", [(14.0, True), (14.5, False)])
def test_latchup_is_euclidean(tmp_path, offset, passed):
    # The far corner lies diagonally at 19.80 um or 20.51 um, which a square
    # or octagon growth would pass
    device = {"Activ": [(1 + offset - 1, 1 + offset - 1, 1 + offset, 1 + offset)]}
    result = rules.check(write(tmp_path / "cell.gds", merge(TIE, device)))[0]
    assert result.figure == pytest.approx(offset * 2 ** 0.5, abs=0.01)
    assert result.passed is passed


@pytest.mark.parametrize("near, far", [((-6, 0, -2, 1), (2, 0, 19, 1)),
                                       ((2, 0, 6, 1), (-18, 0, -2, 1))])
def test_latchup_takes_the_farthest_area(tmp_path, near, far):
    device = {"Activ": [near, far]}
    result = rules.check(write(tmp_path / "cell.gds", merge(TIE, device)))[0]
    assert result.figure == pytest.approx(18.0, abs=0.01)


def test_latchup_interior_point(tmp_path):
    # Ties just outside the four corners of a 30 um square of N+: the
    # farthest point is the centre, which is no vertex of the N+
    corners = [(-1, -1, 0, 0), (30, -1, 31, 0), (-1, 30, 0, 31), (30, 30, 31, 31)]
    ties = {"Activ": corners, "pSD": corners,
            "Cont": [(x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58) for x0, y0, _, _ in corners]}
    device = {"Activ": [(0, 0, 30, 30)]}
    result = rules.check(write(tmp_path / "cell.gds", merge(ties, device)))[0]
    assert result.figure == pytest.approx(15 * 2 ** 0.5, abs=0.01)
    assert not result.passed


def test_latchup_ignores_nplus_in_nwell(tmp_path):
    device = {"Activ": [(30, 0, 40, 1)], "NWell": [(29, -1, 41, 2)]}
    result = rules.check(write(tmp_path / "cell.gds", merge(TIE, DEVICE, device)))[0]
    assert result.figure == pytest.approx(3.0, abs=0.01)
    assert result.passed


def test_latchup_tie_needs_a_contact(tmp_path):
    tie = {"Activ": [(0, 0, 1, 1)], "pSD": [(-0.2, -0.2, 1.2, 1.2)]}
    path = write(tmp_path / "cell.gds", merge(tie, DEVICE))
    result = rules.check(path)[0]
    assert result.note == "no substrate tie"
    assert not result.passed
    assert rules.main([str(path)]) == 1


def test_latchup_tie_in_nwell_does_not_count(tmp_path):
    result = rules.check(write(tmp_path / "cell.gds",
                               merge(TIE, DEVICE, {"NWell": [(-1, -1, 1.5, 2)]})))[0]
    assert not result.passed


# ----------------------------------------------------------------------
# wide-line spacing
# ----------------------------------------------------------------------

@pytest.mark.parametrize("space, passed", [(0.23, True), (0.21, False)])
def test_metal1_wide_line(tmp_path, space, passed):
    result = results(tmp_path, lines("Metal1", 0.4, space, 5))["M1.e"]
    assert result.figure == pytest.approx(space, abs=1e-6)
    assert result.passed is passed


@pytest.mark.parametrize("width, run, note", [(0.3, 5, "no wide line"), (0.4, 1.0, "no neighbour")])
def test_metal1_rule_needs_width_and_run(tmp_path, width, run, note):
    # exactly 0.3 um wide, or a run of exactly 1 um, is not above the bound
    result = results(tmp_path, lines("Metal1", width, 0.19, run))["M1.e"]
    assert result.note == note
    assert result.passed


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, passed", [(0.25, True), (0.23, False)])
def test_metaln_wide_line(tmp_path, layer, space, passed):
    found = results(tmp_path, lines(layer, 0.5, space, 5))
    number = layer[-1]
    assert found[f"M{number}.e"].figure == pytest.approx(space, abs=1e-6)
    assert found[f"M{number}.e"].passed is passed
    assert found[f"M{number}.f"].note == "no wide line"


def test_metaln_width_is_strict(tmp_path):
    assert results(tmp_path, lines("Metal3", 0.39, 0.22, 5))["M3.e"].note == "no wide line"


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal5"])
@pytest.mark.parametrize("space, passed", [(0.61, True), (0.59, False)])
def test_very_wide_line(tmp_path, layer, space, passed):
    rule = f"M{layer[-1]}.f"
    found = results(tmp_path, lines(layer, 10.5, space, 12))
    assert found[rule].figure == pytest.approx(space, abs=1e-6)
    assert found[rule].passed is passed
    assert found[f"M{layer[-1]}.e"].passed


def test_very_wide_line_needs_the_run(tmp_path):
    # a neighbour of exactly 10 um beside a longer line
    found = results(tmp_path, {"Metal2": [(0, 10, 30, 20.5), (5, 21, 15, 21.2)]})
    assert found["M2.f"].note == "no neighbour"
    assert found["M2.f"].passed


@pytest.mark.parametrize("space, passed", [(5.1, True), (4.9, False)])
def test_topmetal2_wide_line(tmp_path, space, passed):
    result = results(tmp_path, lines("TopMetal2", 6, space, 60, other_width=2))["TM2.bR"]
    assert result.figure == pytest.approx(space, abs=1e-6)
    assert result.passed is passed


def test_topmetal2_not_checked_in_inductor(tmp_path):
    shapes = lines("TopMetal2", 6, 4.9, 60, other_width=2)
    shapes["IND"] = [(-1, 0, 70, 30)]
    assert results(tmp_path, shapes)["TM2.bR"].note == "no wide line"


def test_smallest_space_of_several(tmp_path):
    # neighbours on both sides, the nearer one in either order
    for below, above in [(0.25, 0.3), (0.3, 0.25)]:
        shapes = {"Metal2": [(0, 10, 5, 10.5), (0, 10.5 + above, 5, 10.7 + above),
                             (0, 9.8 - below, 5, 10 - below)]}
        assert results(tmp_path, shapes)["M2.e"].figure == pytest.approx(0.25, abs=1e-6)


def test_neighbour_at_the_end_of_a_line(tmp_path):
    # a line that continues the wide one end to end faces it over its
    # width only, which is no parallel run
    shapes = {"Metal1": [(0, 10, 5, 10.4), (5.21, 10, 10, 10.4)]}
    result = results(tmp_path, shapes)["M1.e"]
    assert result.note == "no neighbour"


def test_absent_layer_is_reported(tmp_path):
    found = results(tmp_path, lines("Metal1", 0.4, 0.23, 5))
    assert found["M5.e"].note == "no Metal5"
    assert found["M5.e"].passed


# ----------------------------------------------------------------------
# inputs that must fail
# ----------------------------------------------------------------------

def test_missing_activ_fails(tmp_path):
    path = write(tmp_path / "cell.gds", lines("Metal1", 0.4, 0.23, 5))
    with pytest.raises(rules.RulesError, match="no Activ"):
        rules.check(path)
    assert rules.main([str(path)]) != 0


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    with pytest.raises(rules.RulesError, match="cannot read"):
        rules.check(path)
    assert rules.main([str(path)]) != 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="no such file"):
        rules.check(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) != 0


def test_layout_without_top_cell_fails(tmp_path):
    path = tmp_path / "cell.gds"
    db.Layout().write(str(path))
    with pytest.raises(rules.RulesError, match="no top cell"):
        rules.check(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name)
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    with pytest.raises(rules.RulesError, match="2 top cells"):
        rules.check(path)


# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------

def test_command_exit_and_table(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds",
                  merge(TIE, DEVICE, lines("Metal1", 0.4, 0.23, 5)), "clean")
    tight = write(tmp_path / "tight.gds",
                  merge(TIE, DEVICE, lines("Metal1", 0.4, 0.21, 5)), "tight")
    assert rules.main([str(clean)]) == 0
    output = capsys.readouterr().out
    assert re.search(r"clean\s+M1\.e\s+Metal1\s+0\.230\s+>= 0\.22\s+pass", output)
    assert re.search(r"clean\s+M5\.e\s+Metal5\s+no Metal5", output)
    assert rules.main([str(clean), str(tight)]) == 1
    assert "violation: tight M1.e 0.210 um" in capsys.readouterr().err
