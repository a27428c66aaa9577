# ----------------------------------------------------------------------
# sheet.py   layers and drawing helpers of the cell scripts
# ----------------------------------------------------------------------

import os

import klayout.db as db

# ----------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2), TOPMETAL1: (126, 2)}

# ----------------------------------------------------------------------
# unit geometry, um
# ----------------------------------------------------------------------
# The kit's ng=1 device has its source strip at x 0.07..0.23, its drain
# strip at 0.58..0.74 and its gate at 0.34..0.47.
PITCH = 1.3
SOURCE_X = 0.15
DRAIN_X = 0.66
GATE_X = 0.405
CUT = 0.19
CUT_SPACE = 0.22
ENDCAP = 0.05

# gate head above the channel: poly, contact and the first metal stub
HEAD_POLY = (0.18, 0.48)
HEAD_CONT = (0.25, 0.41)
STUB_START = 0.20
STUB_HALF = 0.105


class Sheet:
    """One cell being drawn, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def device(self, kind, params, x, y, mirror=False):
        pcell = self.layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError(f"SG13_dev has no {kind}: is KLAYOUT_PATH on the kit's klayout folder?")
        trans = db.DCplxTrans(1, 0, mirror, x, y)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))

    def via_column(self, cut, lower, x, y, count, width=0.21):
        """count cuts stacked in y about (x, y), with the pad below them."""
        span = count * CUT + (count - 1) * CUT_SPACE
        for k in range(count):
            bottom = y - span / 2 + k * (CUT + CUT_SPACE)
            self.box(cut, x - CUT / 2, bottom, x + CUT / 2, bottom + CUT)
        self.box(lower, x - width / 2, y - span / 2 - ENDCAP, x + width / 2, y + span / 2 + ENDCAP)

    def label(self, metal, text, x, y):
        index = self.layout.layer(*PIN[metal])
        self.cell.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def finish(self, path):
        self.cell.flatten(True)
        self.layout.cleanup()
        options = db.SaveLayoutOptions()
        options.select_cell(self.cell.cell_index())
        self.layout.write(path, options)


def gate_head(sheet, x, top, up, stub_end):
    """Poly head, contact and first metal stub of a gate whose channel ends at top."""
    sign = 1 if up else -1
    edge = lambda d: top + sign * d
    sheet.box(GATPOLY, x + GATE_X - 0.065, top, x + GATE_X + 0.065, edge(HEAD_POLY[0]))
    sheet.box(GATPOLY, x + GATE_X - 0.15, edge(HEAD_POLY[0]), x + GATE_X + 0.15, edge(HEAD_POLY[1]))
    sheet.box(CONT, x + GATE_X - 0.08, edge(HEAD_CONT[0]), x + GATE_X + 0.08, edge(HEAD_CONT[1]))
    sheet.box(METAL1, x + GATE_X - STUB_HALF, edge(STUB_START), x + GATE_X + STUB_HALF, stub_end)


def tap_ring(sheet, x1, y1, x2, y2, width):
    """A ptap guard ring, inner edge on the box given, from four ptap1 bars."""
    size = lambda value: f"{value:.3f}u"
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sheet.device("ptap1", {"w": size(outer[2] - outer[0]), "l": size(width)}, outer[0], outer[1])
    sheet.device("ptap1", {"w": size(outer[2] - outer[0]), "l": size(width)}, outer[0], y2)
    for x in (outer[0], x2):
        sheet.device("ptap1", {"w": size(width), "l": size(y2 - y1)}, x, y1)
    sheet.box(METAL1, outer[0], outer[1], outer[2], y1)
    sheet.box(METAL1, outer[0], y2, outer[2], outer[3])
    sheet.box(METAL1, outer[0], outer[1], x1, outer[3])
    sheet.box(METAL1, x2, outer[1], outer[2], outer[3])


def straps(sheet, orders, tracks, x_inner, step, width, ends):
    """Vertical Metal3 straps beyond both ends of the array, one per net.

    orders gives the nets from the array outwards at the left and at the
    right end; tracks maps a net to its Metal2 tracks as (y centre, cuts).
    """
    nets = orders[0]
    reach = lambda cuts: (cuts * CUT + (cuts - 1) * CUT_SPACE) / 2 + 0.15
    low = min(y - reach(cuts) for net in nets for y, cuts in tracks[net])
    high = max(y + reach(cuts) for net in nets for y, cuts in tracks[net])
    placed = {}
    for side, order in enumerate(orders):
        for k, net in enumerate(order):
            x = ends[0] - x_inner - k * step if side == 0 else ends[1] + x_inner + k * step
            placed.setdefault(net, x)
            sheet.box(METAL3, x - width / 2, low, x + width / 2, high)
            for y, cuts in tracks[net]:
                sheet.via_column(VIA2, METAL2, x, y, cuts, width=width)
    return placed, low, high

