# ----------------------------------------------------------------------
# draw_cells.py   layouts of switch_quad and lo_driver
# ----------------------------------------------------------------------
# Run by `make gds`: klayout -zz -r layout/draw_cells.py -rd out=build/gds,
# with KLAYOUT_PATH on the kit's klayout folder so that SG13_dev is loaded.

import os

import klayout.db as db

OUT = globals().get("out", "build/gds")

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
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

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


# ----------------------------------------------------------------------
# switch_quad
# ----------------------------------------------------------------------
# Two rows of 16 units, mirrored about the gate channel between them, with
# a dummy at each end of each row. Every switch has four units in each row
# at positions symmetric about the centre, so the four switches share one
# centroid. Every unit has its source on the left, its drain on the right
# and the same gate stub, so only the via positions tell the switches apart.
#
# The drain strip of each unit faces the source strip of the next. In a
# row that reads the same both ways, the pairs of two different switches
# cancel in the differential RF coupled into the IF, and only pairs of a
# switch beside itself are left: m1 or m4 beside itself couples +1, m2 or
# m3 -1. The first row has two m3 pairs and one m1 pair (-1), the second
# two m1 pairs and one m3 pair (+1), so the quad as a whole couples none.

SWITCHES = {
    "m1": ("src_p", "ifq_p", "g_p"),
    "m2": ("src_p", "ifq_n", "g_n"),
    "m3": ("src_n", "ifq_p", "g_n"),
    "m4": ("src_n", "ifq_n", "g_p"),
}
QUAD_ROWS = [
    ["m1", "m2", "m4", "m3", "m3", "m4", "m2", "m1"] * 2,
    ["m3", "m4", "m2", "m1", "m1", "m2", "m4", "m3"] * 2,
]
UNIT_W = 5.0

# Metal2 tracks over each row, counted from the row's outer edge. Both IF
# tracks lie between a src_p and a src_n track in each row, so they see the
# same load and couple no differential RF into the IF, and a source track,
# not an IF track, lies next to the gate channel. The source net with two
# tracks alternates between the rows.
QUAD_TRACKS = [
    ["src_n", "ifq_p", "src_p", "ifq_n", "src_n"],
    ["src_p", "ifq_p", "src_n", "ifq_n", "src_p"],
]
TRACK_Y = [0.5, 1.5, 2.5, 3.5, 4.5]
TRACK_W = 0.7

# Gate tracks, near and far from each row. Every stub crosses both, so
# each switch has four short and four long gate paths.
GATE_TRACKS = [["g_p", "g_n"], ["g_n", "g_p"]]
GATE_Y = [0.95, 1.85]
GATE_W = 0.5
STUB_END = 2.0
MIRROR_GAP = 2.5

# Metal3 straps join the rows at both ends. ifq_p lies between the source
# straps and ifq_n between the gate straps, and the right end swaps p and n
# of those, so that straps at any distance couple no differential RF or LO
# into the IF and g_p and g_n see the same load.
STRAPS = [
    ["src_p", "ifq_p", "src_n", "g_p", "ifq_n", "g_n"],
    ["src_n", "ifq_p", "src_p", "g_n", "ifq_n", "g_p"],
]


def draw_switch_quad(layout):
    sheet = Sheet(layout, "switch_quad")
    columns = len(QUAD_ROWS[0]) + 2
    width = (columns - 1) * PITCH + 0.81
    row_base = [0.0, 2 * (UNIT_W + MIRROR_GAP)]
    tracks = {net: [] for net in ("src_p", "src_n", "ifq_p", "ifq_n", "g_p", "g_n")}

    def y_of(row, local):
        return local if row == 0 else row_base[1] - local

    ring = (-1.0, -1.0, width + 1.0, row_base[1] + 1.0)

    for row in (0, 1):
        mirror = row == 1
        gate_top = y_of(row, UNIT_W)
        up = row == 0

        # units and dummies
        for column in range(columns):
            x = column * PITCH
            sheet.device("nmos", {"w": "5u", "l": "0.13u", "ng": 1}, x, row_base[row], mirror)
            gate_head(sheet, x, gate_top, up, y_of(row, UNIT_W + STUB_END))
            if column in (0, columns - 1):
                edge = ring[1] - 0.1 if row == 0 else ring[3] + 0.1
                for strip in (SOURCE_X, DRAIN_X):
                    sheet.box(METAL1, x + strip - 0.08, y_of(row, 0), x + strip + 0.08, edge)
                bar = y_of(row, UNIT_W + STUB_END)
                reach = ring[0] - 0.3 if column == 0 else ring[2] + 0.3
                sheet.box(METAL1, x + GATE_X, bar, reach, bar - (0.3 if up else -0.3))
                continue
            source, drain, gate = SWITCHES[QUAD_ROWS[row][column - 1]]
            for net, strip in ((source, SOURCE_X), (drain, DRAIN_X)):
                for local, name in zip(TRACK_Y, QUAD_TRACKS[row]):
                    if name == net:
                        sheet.via_column(VIA1, METAL1, x + strip, y_of(row, local), 2)
            local = UNIT_W + GATE_Y[GATE_TRACKS[row].index(gate)]
            sheet.via_column(VIA1, METAL1, x + GATE_X, y_of(row, local), 1)

        # tracks of this row
        for local, net in zip(TRACK_Y, QUAD_TRACKS[row]):
            tracks[net].append((y_of(row, local), 2))
        for local, net in zip(GATE_Y, GATE_TRACKS[row]):
            tracks[net].append((y_of(row, UNIT_W + local), 1))

    tap_ring(sheet, *ring, 0.6)

    nets = STRAPS[0]
    left, low, high = straps(sheet, STRAPS, tracks, 2.6, 1.0, 0.6, (0.0, width))
    span = (min(left.values()) - 0.35, width - min(left.values()) + 0.35)
    for net, rows in tracks.items():
        for y, cuts in rows:
            half = TRACK_W / 2 if cuts == 2 else GATE_W / 2
            sheet.box(METAL2, span[0], y - half, span[1], y + half)

    # ports
    for net in nets:
        sheet.label(METAL3, net, left[net], high - 0.3)
    sheet.label(METAL1, "vss", ring[0] - 0.3, ring[1] + 2.0)
    return sheet


# ----------------------------------------------------------------------
# lo_driver
# ----------------------------------------------------------------------
# Every device is drawn as two equal halves, placed p n n p about one axis
# in each row, so both phases share one centroid. The PMOS row sits over
# the NMOS row with the gate channel between them. lod_p and lod_n have a
# track of the same length over each row.

DRIVER_P = [("p", "in_p", "lod_p"), ("n", "in_n", "lod_n"), ("n", "in_n", "lod_n"), ("p", "in_p", "lod_p")]
DRIVER_N = [("clamp", "lod_p"), ("nmos", "lod_p"), ("nmos", "lod_n"), ("clamp", "lod_n"),
            ("clamp", "lod_n"), ("nmos", "lod_n"), ("nmos", "lod_p"), ("clamp", "lod_p")]
NMOS_H = 4.0
CLAMP_H = 0.5
PMOS_H = 10.0

# Metal2 tracks: lod over each row, then in_n, pd_i and in_p in the channel
# on the NMOS side, and in_n and in_p again on the PMOS side. pd_i lies
# between the two inputs so that it loads them alike. lod_n lies at the
# channel edge of the NMOS row and lod_p at that of the PMOS row, so each
# channel track next to a row is the input of the lod track beside it, and
# neither input couples to the opposite output more than the other.
N_LOD_Y = {"lod_p": 0.65, "lod_n": 3.35}
P_LOD_Y = {"lod_p": 0.65, "lod_n": PMOS_H + 1.0 - 1.25}
LOD_W = 1.1
CHANNEL_N = {"in_n": 0.95, "pd_i": 1.85, "in_p": 2.75}
CHANNEL_P = {"in_n": 0.75, "in_p": 2.25}
CHANNEL_W = 0.5
N_STUB = 3.0
P_STUB = 3.0

# Metal3 straps, mirrored about the middle of the cell, join the tracks of
# both rows.
DRIVER_STRAPS = ["lod_p", "in_p", "in_n", "lod_n"]
DRIVER_STRAP_STEP = 1.5


def draw_lo_driver(layout):
    sheet = Sheet(layout, "lo_driver")
    width = (len(DRIVER_N) - 1) * PITCH + 0.81
    offset = (len(DRIVER_N) - len(DRIVER_P)) // 2 * PITCH
    p_bottom = NMOS_H + N_STUB + 0.4 + P_STUB + 0.2
    vss_y = (-1.6, -0.6)
    vdd_y = (p_bottom + PMOS_H + 1.0, p_bottom + PMOS_H + 2.0)

    # NMOS row and clamps
    for column, (kind, drain) in enumerate(DRIVER_N):
        x = column * PITCH
        if kind == "nmos":
            gate = "in_p" if drain == "lod_p" else "in_n"
            sheet.device("nmos", {"w": "4u", "l": "0.13u", "ng": 1}, x, 0.0)
            bottom, stub = 0.0, NMOS_H + N_STUB
        else:
            gate = "pd_i"
            sheet.device("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, x, NMOS_H - CLAMP_H)
            bottom, stub = NMOS_H - CLAMP_H, NMOS_H + CHANNEL_N["pd_i"] + 0.2
        gate_head(sheet, x, NMOS_H, True, stub)
        sheet.via_column(VIA1, METAL1, x + GATE_X, NMOS_H + CHANNEL_N[gate], 1)
        sheet.box(METAL1, x + SOURCE_X - 0.08, vss_y[1] - 0.1, x + SOURCE_X + 0.08, bottom + 0.1)
        sheet.box(METAL1, x + DRAIN_X - 0.08, N_LOD_Y[drain], x + DRAIN_X + 0.08, bottom + 0.1)
        sheet.via_column(VIA1, METAL1, x + DRAIN_X, N_LOD_Y[drain], 3)

    # PMOS row, mirrored so that its gates face the channel
    for column, (_, gate, drain) in enumerate(DRIVER_P):
        x = offset + column * PITCH
        sheet.device("pmos", {"w": "10u", "l": "0.13u", "ng": 1}, x, p_bottom + PMOS_H, True)
        gate_head(sheet, x, p_bottom, False, NMOS_H + N_STUB + 0.4)
        sheet.via_column(VIA1, METAL1, x + GATE_X, NMOS_H + N_STUB + 0.4 + CHANNEL_P[gate], 1)
        sheet.box(METAL1, x + SOURCE_X - 0.08, p_bottom + PMOS_H - 0.1, x + SOURCE_X + 0.08, vdd_y[0] + 0.1)
        sheet.via_column(VIA1, METAL1, x + DRAIN_X, p_bottom + P_LOD_Y[drain], 3)

    # well, taps and rails
    # The PMOS halves stand closer than the pSD space, so one pSD covers them.
    sheet.box(PSD, offset - 0.18, p_bottom - 0.3, offset + 3 * PITCH + 0.99, p_bottom + PMOS_H + 0.3)
    sheet.box(NWELL, offset - 0.6, p_bottom - 0.31, offset + 3 * PITCH + 0.81 + 0.6, vdd_y[1] + 0.5)
    sheet.device("ntap1", {"w": f"{3 * PITCH + 0.81:.3f}u", "l": "1u"}, offset, vdd_y[0])
    sheet.device("ptap1", {"w": f"{width:.3f}u", "l": "1u"}, 0.0, vss_y[0])
    sheet.box(METAL1, offset, vdd_y[0] + 0.03, offset + 3 * PITCH + 0.81, vdd_y[1] - 0.03)
    sheet.box(METAL1, 0.0, vss_y[0] + 0.03, width, vss_y[1] - 0.03)

    # tracks, with straps over the middle of the rows to keep them short
    p_span = (offset - 0.3, offset + 3 * PITCH + 0.81 + 0.3)
    tracks = [(net, y, 3, (0.0, width)) for net, y in N_LOD_Y.items()]
    tracks += [(net, p_bottom + y, 3, p_span) for net, y in P_LOD_Y.items()]
    tracks += [(net, NMOS_H + y, 1, (0.0, width)) for net, y in CHANNEL_N.items() if net != "pd_i"]
    tracks += [(net, NMOS_H + N_STUB + 0.4 + y, 1, p_span) for net, y in CHANNEL_P.items()]
    for net, y, cuts, (x1, x2) in tracks:
        half = LOD_W / 2 if cuts == 3 else CHANNEL_W / 2
        sheet.box(METAL2, x1, y - half, x2, y + half)
    pd_y = NMOS_H + CHANNEL_N["pd_i"]
    sheet.box(METAL2, -1.0, pd_y - CHANNEL_W / 2, width, pd_y + CHANNEL_W / 2)

    reach = lambda cuts: (cuts * CUT + (cuts - 1) * CUT_SPACE) / 2 + 0.15
    low = min(y - reach(cuts) for _, y, cuts, _ in tracks)
    high = max(y + reach(cuts) for _, y, cuts, _ in tracks)
    for k, net in enumerate(DRIVER_STRAPS):
        x = width / 2 + (k - 1.5) * DRIVER_STRAP_STEP
        sheet.box(METAL3, x - 0.3, low, x + 0.3, high)
        for name, y, cuts, _ in tracks:
            if name == net:
                sheet.via_column(VIA2, METAL2, x, y, cuts, width=0.6)
        sheet.label(METAL3, net, x, high - 0.3)

    # ports
    sheet.label(METAL2, "pd_i", -0.7, pd_y)
    sheet.label(METAL1, "vdd", offset + 0.5, (vdd_y[0] + vdd_y[1]) / 2)
    sheet.label(METAL1, "vss", 0.5, (vss_y[0] + vss_y[1]) / 2)

    # en_i has no device in this cell, so its port is a labelled stub
    sheet.box(METAL2, -2.0, vss_y[0], -1.0, vss_y[1])
    sheet.label(METAL2, "en_i", -1.5, (vss_y[0] + vss_y[1]) / 2)
    return sheet


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------
# Each cell gets its own layout, so the PCells are drawn one at a time.
os.makedirs(OUT, exist_ok=True)
for draw in (draw_switch_quad, draw_lo_driver):
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = draw(layout)
    path = os.path.join(OUT, sheet.cell.name + ".gds")
    sheet.finish(path)
    print(f"wrote {path}")
