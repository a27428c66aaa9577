# ----------------------------------------------------------------------
# test_area.py   area estimate against hand sums
# ----------------------------------------------------------------------
import pytest

from pumice_quad import area

NETLIST = """
.subckt leaf a b vss
xc   a b            cap_cmim     w=10u l=10u
xr   a b vss        rppd         w=1u  l=5u  b=0
.ends leaf
.subckt drawn a b vss
xm   a b vss vss    sg13_lv_nmos w=4u  l=0.13u ng=2
.ends drawn
.subckt top a b vss
xl1  a b vss  leaf
xl2  a b vss  leaf
xd   a b vss  drawn
xcrf a b      cap_cmim w=20u l=20u
.ends top
"""


def draw_box(path, width, height):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("drawn")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))


def test_footprints_by_hand():
    circuits = area.read_subcircuits(NETLIST)
    leaf = area.own_footprint(circuits, "leaf")
    assert leaf.mim == pytest.approx(11.2 * 11.2)
    assert leaf.devices == pytest.approx(1.8 * 6.8)
    drawn = area.own_footprint(circuits, "drawn")
    assert drawn.devices == pytest.approx((2.0 + 0.6) * (2 * 0.65 + 0.52))


def test_top_sums_drawn_box_estimates_and_its_own_devices(tmp_path):
    draw_box(tmp_path / "drawn.gds", 10.0, 5.0)
    circuits = area.read_subcircuits(NETLIST)
    cells, spread, tops = area.estimate(circuits, tmp_path)
    devices = (2.0 + 0.6) * (2 * 0.65 + 0.52)
    assert spread == pytest.approx(50.0 / devices)
    leaf = 11.2 * 11.2 + spread * 1.8 * 6.8
    assert cells["leaf"].area == pytest.approx(leaf)
    assert cells["top"].parent
    assert tops == {}
    total = 2 * leaf + 50.0 + 21.2 * 21.2
    area.TOPS, saved = ("top",), area.TOPS
    try:
        assert area.estimate(circuits, tmp_path)[2]["top"] == pytest.approx(total)
    finally:
        area.TOPS = saved


def test_no_drawn_cell_is_refused(tmp_path):
    with pytest.raises(area.AreaError):
        area.estimate(area.read_subcircuits(NETLIST), tmp_path)


def test_unknown_device_is_refused():
    circuits = area.read_subcircuits(".subckt odd a b\nxq a b mystery w=1u l=1u\n.ends odd\n")
    with pytest.raises(area.AreaError):
        area.own_footprint(circuits, "odd")
