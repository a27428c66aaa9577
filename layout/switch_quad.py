# ----------------------------------------------------------------------
# switch_quad.py   layout of the switching quad
# ----------------------------------------------------------------------

from sheet import *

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

