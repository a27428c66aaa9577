# ----------------------------------------------------------------------
# test_groups.py   mismatch held off by group
# ----------------------------------------------------------------------
import pytest

from pumice_quad import groups

NETLIST = """.subckt chain in out vdd vss
xn1  out in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stage
xp1a out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xc1  out vss cap_cmim w=8u l=8u
cw   out vss 3f
.ends chain
.subckt other a vss
xr   a vss vss rhigh w=0.5u l=6.7u b=0
.ends other
"""


def held(lines):
    return [line.split()[0] for line in lines if "mm_ok=0" in line]


def test_only_keeps_the_group_drawn():
    lines, changed, seen = groups.hold_mismatch(NETLIST.splitlines(keepends=True),
                                                [groups.parse_group("chain:xp1.")], only=True)
    assert held(lines) == ["xn1", "xc1", "xr"]
    assert changed == 3
    assert seen == {"chain", "other"}


def test_hold_switches_off_the_group_alone():
    lines, changed, _ = groups.hold_mismatch(NETLIST.splitlines(keepends=True),
                                             [groups.parse_group("chain")], only=False)
    assert held(lines) == ["xn1", "xp1a", "xc1"]
    assert "mm_ok=0 $ stage" in lines[1]


def test_unknown_subcircuit_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "chain.sp").write_text(NETLIST)
    with pytest.raises(groups.GroupError):
        groups.copy_tree(tmp_path, tmp_path / "copy", [groups.parse_group("nochain")], only=True)
