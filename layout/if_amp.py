# ----------------------------------------------------------------------
# if_amp.py   layout of the IF amplifier
# ----------------------------------------------------------------------

from sheet import *

# The cell is mirrored about a vertical differential axis at x = 0. The p
# half of every split device lies left of it and the n half right, and
# each net that leaves an array for one half leaves it on that half's
# side, so the two outputs see mirrored wiring. From the bottom up: the
# tail array, the degeneration resistors, the input pair, the loads, the
# bleed sources, the filter and neutralization MIMs, and the input MIMs.
# The fast-charge switches and bias resistors sit in two mirrored tiles
# beside the loads and bleed sources.
#
# The pair is two rows of sixteen units, mirrored about the gate channel,
# ABBA in the first row and BAAB in the second, with a dummy at each end
# of each row. Both halves share one centroid in x and in y. Every unit
# has its source on the left and its drain on the right, so only the via
# positions tell the halves apart. Each output has one drain track next
# to the channel and one on the outer edge, and the one next to the
# channel lies beside the gate track of its own side.
#
# The tail is 140 like fingers in four rows of 35, with a dummy at each
# end of each row. Its fingers have the width, length and orientation of
# the diode fingers in if_reference. Every finger is its own one-finger
# unit, so each keeps the schematic's junction areas and its own
# mismatch draw.
#
# The degeneration resistors are stacked between two dummies, mirrored
# about the line between them, so their tail ends face each other. The
# loads stand side by side on the axis between two dummies. The bleed
# sources are two rows of ten, ABAB over BABA, with dummies at the ends.

# ----------------------------------------------------------------------
# unit geometry, um
# ----------------------------------------------------------------------
# A one-finger unit of length l has its source strip centred 0.15 in from
# its diffusion edge, its gate at 0.34 + l/2 and its drain at 0.53 + l.
STRIP_HALF = 0.08


def centres(x, l):
    return x + 0.15, x + 0.34 + l / 2, x + 0.53 + l


def mos(sheet, kind, w, l, x, y, mirror=False):
    sheet.device(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1}, x, y, mirror)


def head(sheet, gate, l, edge, up, stub_end):
    """Poly head, contact and Metal1 stub of a gate whose channel ends at edge."""
    sign = 1 if up else -1
    half = max(l, 0.3) / 2
    sheet.box(GATPOLY, gate - half, edge + sign * HEAD_POLY[0], gate + half, edge + sign * HEAD_POLY[1])
    sheet.box(CONT, gate - 0.08, edge + sign * HEAD_CONT[0], gate + 0.08, edge + sign * HEAD_CONT[1])
    sheet.box(METAL1, gate - STUB_HALF, edge + sign * STUB_START, gate + STUB_HALF, stub_end)


def strip(sheet, x, y1, y2):
    sheet.box(METAL1, x - STRIP_HALF, y1, x + STRIP_HALF, y2)


METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]


def cut_grid(sheet, cut, x, y, columns, rows):
    pitch = CUT + CUT_SPACE
    for i in range(columns):
        for j in range(rows):
            left = x - (columns * CUT + (columns - 1) * CUT_SPACE) / 2 + i * pitch
            bottom = y - (rows * CUT + (rows - 1) * CUT_SPACE) / 2 + j * pitch
            sheet.box(cut, left, bottom, left + CUT, bottom + CUT)


def stack(sheet, x, y, lower, upper, pad=0.5, grid=1):
    """Vias from metal number lower up to metal number upper, with square pads."""
    for level in range(lower, upper):
        cut_grid(sheet, VIAS[level - 1], x, y, grid, grid)
        for metal in (METALS[level - 1], METALS[level]):
            sheet.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def via_row(sheet, cut, x1, x2, y, step=0.8, skip=()):
    """A row of cuts along a bar, clear of the x positions in skip."""
    count = int((x2 - x1) / step) + 1
    start = (x1 + x2) / 2 - (count - 1) * step / 2
    for k in range(count):
        x = start + k * step
        if all(abs(x - other) > 0.6 for other in skip):
            sheet.box(cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


# ----------------------------------------------------------------------
# tail array
# ----------------------------------------------------------------------
TAIL_W = 2.0
TAIL_L = 0.3
TAIL_PITCH = 1.5
TAIL_COLUMNS = 37
TAIL_X = -27.49

# Rows 0 and 2 face their gates up, rows 1 and 3 down. The sources go out
# to the ptap bars beyond each row, the drains to one Metal2 track over it.
TAIL_ROWS = [(0.0, False), (6.0, True), (8.6, False), (14.6, True)]
TAIL_BAR = [3.0, 11.6]
TAIL_STRAPS = [-6.0, 0.0, 6.0]
TAIL_RING = (-28.49, -1.0, 28.49, 15.6)
TAIL_MIDDLE_TAP = (7.0, 7.6)
TAIL_GATE_X = -29.9


def draw_tail(sheet):
    ring = TAIL_RING
    last = TAIL_X + (TAIL_COLUMNS - 1) * TAIL_PITCH

    for row, (base, mirror) in enumerate(TAIL_ROWS):
        sign = -1 if mirror else 1
        bottom = base - TAIL_W if mirror else base
        edge = bottom if mirror else base + TAIL_W
        outer = bottom + TAIL_W if mirror else bottom
        reach = {0: ring[1] - 0.1, 1: TAIL_MIDDLE_TAP[0] + 0.1,
                 2: TAIL_MIDDLE_TAP[1] - 0.1, 3: ring[3] + 0.1}[row]
        bar = TAIL_BAR[row // 2]
        centre = bottom + TAIL_W / 2

        for column in range(TAIL_COLUMNS):
            x = TAIL_X + column * TAIL_PITCH
            source, gate, drain = centres(x, TAIL_L)
            mos(sheet, "nmos", TAIL_W, TAIL_L, x, base, mirror)
            dummy = column in (0, TAIL_COLUMNS - 1)
            head(sheet, gate, TAIL_L, edge, not mirror, bar + sign * 0.15)
            strip(sheet, source, outer, reach)
            if dummy:
                strip(sheet, drain, outer, reach)
                side = ring[0] - 0.3 if column == 0 else ring[2] + 0.3
                sheet.box(METAL1, gate, bar - 0.15, side, bar + 0.15)
            else:
                sheet.via_column(VIA1, METAL1, drain, centre, 2)

        # drain track
        x1 = centres(TAIL_X + TAIL_PITCH, TAIL_L)[2] - 0.4
        x2 = centres(last - TAIL_PITCH, TAIL_L)[2] + 0.4
        sheet.box(METAL2, x1, centre - 0.6, x2, centre + 0.6)
        for x in TAIL_STRAPS:
            cut_grid(sheet, VIA2, x, centre, 2, 2)

    # gate bars and tracks
    first_gate = centres(TAIL_X + TAIL_PITCH, TAIL_L)[1]
    last_gate = centres(last - TAIL_PITCH, TAIL_L)[1]
    for bar in TAIL_BAR:
        sheet.box(METAL1, first_gate - STUB_HALF, bar - 0.15, last_gate + STUB_HALF, bar + 0.15)
        sheet.box(METAL2, TAIL_GATE_X - 0.3, bar - 0.25, last_gate + 0.3, bar + 0.25)
        for column in range(1, TAIL_COLUMNS - 1, 5):
            gate = centres(TAIL_X + column * TAIL_PITCH, TAIL_L)[1]
            cut_grid(sheet, VIA1, gate, bar, 1, 1)
        sheet.via_column(VIA2, METAL2, TAIL_GATE_X, bar, 1, width=0.6)
    sheet.box(METAL3, TAIL_GATE_X - 0.3, TAIL_BAR[0] - 0.4, TAIL_GATE_X + 0.3, TAIL_BAR[1] + 0.4)
    sheet.label(METAL3, "tail_gate", TAIL_GATE_X, (TAIL_BAR[0] + TAIL_BAR[1]) / 2)

    # ties
    tap_ring(sheet, *ring, 0.6)
    width = ring[2] - ring[0]
    sheet.device("ptap1", {"w": f"{width:.3f}u", "l": "0.6u"}, ring[0], TAIL_MIDDLE_TAP[0])
    sheet.box(METAL1, ring[0], TAIL_MIDDLE_TAP[0], ring[2], TAIL_MIDDLE_TAP[1])
    sheet.label(METAL1, "vss", ring[0] - 0.3, 3.0)


# ----------------------------------------------------------------------
# degeneration resistors
# ----------------------------------------------------------------------
# Stack from the bottom, with the PCell origin and whether it is mirrored,
# so that both tail ends lie in the middle. Head centres are measured from
# the origin.
DEGENERATION = [("dummy", 17.5, False), ("p", 19.72, True), ("n", 20.94, False), ("dummy", 22.66, False)]
DEGENERATION_W = 16.4
DEGENERATION_HEAD = {False: (-0.28, 0.78), True: (-0.78, 0.28)}
DEGENERATION_TIE_X = 8.75
DEGENERATION_TAIL_Y = (19.8, 20.86)


def draw_degeneration(sheet, strap_x, strap_low):
    half = DEGENERATION_W / 2
    tail_heads = []
    for name, y, mirror in DEGENERATION:
        sheet.device("rppd", {"w": f"{DEGENERATION_W:g}u", "l": "0.5u", "b": 0}, -half, y, mirror)
        heads = [y + offset for offset in DEGENERATION_HEAD[mirror]]
        if name == "dummy":
            for head_y in heads:
                for sign in (-1, 1):
                    sheet.box(METAL1, sign * (half - 0.02), head_y - 0.15, sign * (DEGENERATION_TIE_X + 0.15), head_y + 0.15)
            continue
        source_y, tail_y = (heads[0], heads[1]) if mirror else (heads[1], heads[0])
        tail_heads.append(tail_y)

        # source end out to its strap
        x = strap_x["source_" + name]
        sheet.box(METAL2, min(x - 0.3, -half + 0.02), source_y - 0.25, max(x + 0.3, half - 0.02), source_y + 0.25)
        via_row(sheet, VIA1, -half + 0.4, half - 0.4, source_y)
        cut_grid(sheet, VIA2, x, source_y, 1, 1)
        sheet.box(METAL3, x - STRAP_W / 2, source_y - 0.25, x + STRAP_W / 2, strap_low)

    # tail ends
    sheet.box(METAL2, -half + 0.02, DEGENERATION_TAIL_Y[0], half - 0.02, DEGENERATION_TAIL_Y[1])
    for tail_y in tail_heads:
        via_row(sheet, VIA1, -half + 0.4, half - 0.4, tail_y, skip=TAIL_STRAPS)
    for x in TAIL_STRAPS:
        cut_grid(sheet, VIA2, x, sum(DEGENERATION_TAIL_Y) / 2, 2, 2)
        sheet.box(METAL3, x - 0.4, TAIL_ROWS[0][0] + 0.4, x + 0.4, DEGENERATION_TAIL_Y[1])

    # dummy ties between the tail ring and the pair ring
    for sign in (-1, 1):
        x = sign * DEGENERATION_TIE_X
        sheet.box(METAL1, x - 0.15, TAIL_RING[3] + 0.4, x + 0.15, PAIR_RING[1] - 0.4)


# ----------------------------------------------------------------------
# input pair
# ----------------------------------------------------------------------
PAIR_W = 2.5
PAIR_L = 0.13
PAIR_X = -11.455
PAIR_CHANNEL = 6.0
PAIR_BASE = [27.3, 27.3 + 2 * PAIR_W + PAIR_CHANNEL]
PAIR_UNITS = {"A": ("source_p", "if_n", "ifa_p"), "B": ("source_n", "if_p", "ifa_n")}
PAIR_ROWS = ["ABBA" * 4, "BAAB" * 4]

# Tracks of each row, in um from the row's outer diffusion edge towards
# the channel. The drain tracks lie over the row, the sources outside it
# and the gates in the channel. Input and output tracks of the two halves
# are at least 0.9 um apart, because a capacitance across the inputs or
# the outputs loads each side with twice its value.
PAIR_TRACKS = [
    {"source_n": -1.6, "source_p": -0.6, "if_n": 0.4, "if_p": 2.1, "ifa_p": 3.4, "ifa_n": 4.7},
    {"source_p": -1.6, "source_n": -0.6, "if_p": 0.4, "if_n": 2.1, "ifa_n": 3.4, "ifa_p": 4.7},
]
PAIR_TRACK_W = {"source": 0.4, "if": 0.5, "ifa": 0.4}
PAIR_DUMMY_BAR = 5.3
PAIR_RING = (-12.455, 25.0, 12.455, PAIR_BASE[1] + 2.3)

# Metal3 straps at the end of each half's side, from the array outwards.
# The source strap lies between the input and output straps, so that the
# input does not couple to its own side's output, which would add to the
# neutralization capacitance.
PAIR_STRAPS = [["ifa_p", "source_p", "if_p"], ["ifa_n", "source_n", "if_n"]]
STRAP_INNER = 2.6
STRAP_STEP = 1.5
STRAP_W = 0.6


def draw_pair(sheet):
    columns = len(PAIR_ROWS[0]) + 2
    end = PAIR_X + (columns - 1) * PITCH + 0.81
    ring = PAIR_RING
    tracks = {net: [] for net in PAIR_TRACKS[0]}

    for row in (0, 1):
        mirror = row == 1
        base = PAIR_BASE[row]
        sign = -1 if mirror else 1
        y_of = lambda local: base + sign * local
        edge = y_of(PAIR_W)

        for column in range(columns):
            x = PAIR_X + column * PITCH
            source, gate, drain = centres(x, PAIR_L)
            mos(sheet, "nmos", PAIR_W, PAIR_L, x, base, mirror)
            if column in (0, columns - 1):
                head(sheet, gate, PAIR_L, edge, not mirror, y_of(PAIR_DUMMY_BAR))
                for centre in (source, drain):
                    strip(sheet, centre, y_of(0), (ring[1] if row == 0 else ring[3]) - sign * 0.1)
                side = ring[0] - 0.3 if column == 0 else ring[2] + 0.3
                sheet.box(METAL1, gate, y_of(PAIR_DUMMY_BAR), side, y_of(PAIR_DUMMY_BAR - 0.3))
                continue
            source_net, drain_net, gate_net = PAIR_UNITS[PAIR_ROWS[row][column - 1]]
            gate_local = PAIR_TRACKS[row][gate_net]
            head(sheet, gate, PAIR_L, edge, not mirror, y_of(gate_local + 0.2))
            local = PAIR_TRACKS[row][source_net]
            strip(sheet, source, y_of(0), y_of(local - 0.15))
            sheet.via_column(VIA1, METAL1, source, y_of(local), 1)
            sheet.via_column(VIA1, METAL1, drain, y_of(PAIR_TRACKS[row][drain_net]), 1)
            sheet.via_column(VIA1, METAL1, gate, y_of(gate_local), 1)

        for net, local in PAIR_TRACKS[row].items():
            tracks[net].append((y_of(local), 1))

    tap_ring(sheet, *ring, 0.6)

    # each track runs from its strap across the array
    strap_x, low, _ = straps(sheet, PAIR_STRAPS, tracks, STRAP_INNER, STRAP_STEP, STRAP_W, (PAIR_X, end))
    for net, rows in tracks.items():
        half = PAIR_TRACK_W[net.split("_")[0]] / 2
        x = strap_x[net]
        for y, _ in rows:
            sheet.box(METAL2, min(x - 0.35, PAIR_X), y - half, max(x + 0.35, end), y + half)
    return strap_x, low


# ----------------------------------------------------------------------
# loads
# ----------------------------------------------------------------------
LOAD_Y = 42.4
LOAD_L = 11.0
LOADS = [("dummy", -4.5), ("if_p", -1.5), ("if_n", 1.5), ("dummy", 4.5)]
LOAD_HEAD = (-0.28, 11.28)
LOAD_TIE_X = 6.15


def draw_loads(sheet, strap_x):
    bottom, top = (LOAD_Y + offset for offset in LOAD_HEAD)
    for net, centre in LOADS:
        sheet.device("rppd", {"w": "2u", "l": f"{LOAD_L:g}u", "b": 0}, centre - 1.0, LOAD_Y)
        if net == "dummy":
            sign = 1 if centre > 0 else -1
            for y in (bottom, top):
                sheet.box(METAL1, centre - sign * 0.98, y - 0.15, sign * (LOAD_TIE_X + 0.15), y + 0.15)
            continue

        # output end out to the riser of its own side
        x = strap_x[net]
        sheet.box(METAL2, min(x - 0.3, centre - 0.98), bottom - 0.25, max(x + 0.3, centre + 0.98), bottom + 0.25)
        via_row(sheet, VIA1, centre - 0.7, centre + 0.7, bottom, step=0.7)
        cut_grid(sheet, VIA2, x, bottom, 1, 1)

    # supply ends, joined on the axis and taken up to the bleed well tie
    sheet.box(METAL1, -2.48, top - 0.15, 2.48, top + 0.15)
    sheet.box(METAL1, -0.3, top - 0.15, 0.3, BLEED_TAP[0][0] + 0.2)

    # dummy ties down to the pair ring
    for sign in (-1, 1):
        x = sign * LOAD_TIE_X
        sheet.box(METAL1, x - 0.15, PAIR_RING[3] + 0.4, x + 0.15, top + 0.15)


# ----------------------------------------------------------------------
# bleed sources
# ----------------------------------------------------------------------
BLEED_W = 2.0
BLEED_L = 0.5
BLEED_PITCH = 1.7
BLEED_X = -9.94
BLEED_BASE = [57.8, 63.8]
BLEED_UNITS = {"A": "if_p", "B": "if_n"}
BLEED_ROWS = ["AB" * 5, "BA" * 5]

# Drain tracks over each row, from its outer edge, and the vdd_bias source
# track outside it. Each output has one track next to the channel.
BLEED_TRACKS = [{"if_n": 0.35, "if_p": 1.65}, {"if_p": 0.35, "if_n": 1.65}]
BLEED_SOURCE = -0.7
BLEED_BAR = 60.8
BLEED_TAP = [(55.6, 56.6), (65.0, 66.0)]
BLEED_TIE_X = 10.59
BLEED_WELL = (-11.5, 55.1, 11.5, 66.5)
BLEED_STRAPS = {"beta_p": 0.0, "vdd_bias": [-2.5, 2.5]}


def draw_bleed(sheet, strap_x):
    columns = len(BLEED_ROWS[0]) + 2
    end = BLEED_X + (columns - 1) * BLEED_PITCH + 1.18
    for row in (0, 1):
        mirror = row == 1
        base = BLEED_BASE[row]
        sign = -1 if mirror else 1
        y_of = lambda local: base + sign * local
        edge = y_of(BLEED_W)
        tap = BLEED_TAP[row]

        for column in range(columns):
            x = BLEED_X + column * BLEED_PITCH
            source, gate, drain = centres(x, BLEED_L)
            mos(sheet, "pmos", BLEED_W, BLEED_L, x, base, mirror)
            dummy = column in (0, columns - 1)
            head(sheet, gate, BLEED_L, edge, not mirror, BLEED_BAR + sign * 0.15)
            if dummy:
                reach = tap[0] + 0.5
                for centre in (source, drain):
                    strip(sheet, centre, y_of(0), reach)
                side = -BLEED_TIE_X - 0.15 if column == 0 else BLEED_TIE_X + 0.15
                sheet.box(METAL1, gate, BLEED_BAR - 0.15, side, BLEED_BAR + 0.15)
                continue
            strip(sheet, source, y_of(0), y_of(BLEED_SOURCE - 0.15))
            sheet.via_column(VIA1, METAL1, source, y_of(BLEED_SOURCE), 1)
            net = BLEED_UNITS[BLEED_ROWS[row][column - 1]]
            sheet.via_column(VIA1, METAL1, drain, y_of(BLEED_TRACKS[row][net]), 1)

        # drain tracks, each run out to the riser of its own side
        for net, local in BLEED_TRACKS[row].items():
            x = strap_x[net]
            y = y_of(local)
            sheet.box(METAL2, min(x - 0.3, BLEED_X), y - 0.2, max(x + 0.3, end), y + 0.2)
            cut_grid(sheet, VIA2, x, y, 1, 1)

        # source track
        y = y_of(BLEED_SOURCE)
        sheet.box(METAL2, BLEED_X + BLEED_PITCH, y - 0.25, end - BLEED_PITCH, y + 0.25)
        for x in BLEED_STRAPS["vdd_bias"]:
            cut_grid(sheet, VIA2, x, y, 1, 1)

        # well tie
        sheet.device("ntap1", {"w": f"{2 * 11.2:.3f}u", "l": "1u"}, -11.2, tap[0])
        sheet.box(METAL1, -11.2, tap[0] + 0.03, 11.2, tap[1] - 0.03)

    # gate bar
    first = centres(BLEED_X + BLEED_PITCH, BLEED_L)[1]
    last = centres(end - 1.18 - BLEED_PITCH, BLEED_L)[1]
    sheet.box(METAL1, first - STUB_HALF, BLEED_BAR - 0.15, last + STUB_HALF, BLEED_BAR + 0.15)

    # well, implant and ties
    sheet.box(PSD, BLEED_X - 0.18, BLEED_BASE[0] - 0.3, end + 0.18, BLEED_BASE[1] + 0.3)
    sheet.box(NWELL, *BLEED_WELL)
    for sign in (-1, 1):
        x = sign * BLEED_TIE_X
        sheet.box(METAL1, x - 0.15, BLEED_TAP[0][0] + 0.3, x + 0.15, BLEED_TAP[1][1] - 0.3)

    # pins
    top = BLEED_WELL[3] + 0.3
    x = BLEED_STRAPS["beta_p"]
    cut_grid(sheet, VIA1, x, BLEED_BAR, 1, 1)
    sheet.box(METAL2, x - 0.25, BLEED_BAR - 0.25, x + 0.25, BLEED_BAR + 0.25)
    cut_grid(sheet, VIA2, x, BLEED_BAR, 1, 1)
    sheet.box(METAL3, x - 0.3, BLEED_BAR - 0.3, x + 0.3, top)
    sheet.label(METAL3, "beta_p", x, top - 0.3)
    for x in BLEED_STRAPS["vdd_bias"]:
        sheet.box(METAL3, x - 0.3, BLEED_BASE[0] + BLEED_SOURCE - 0.3, x + 0.3, top)
    sheet.label(METAL3, "vdd_bias", BLEED_STRAPS["vdd_bias"][0], top - 0.3)
    sheet.label(METAL1, "vdd", -5.0, sum(BLEED_TAP[1]) / 2)


# ----------------------------------------------------------------------
# fast-charge tiles
# ----------------------------------------------------------------------
# Each tile holds the bias resistor, the bypass switch and the input
# clamp of one half, drawn in u, the distance outwards from TILE_INNER.
TILE_INNER = 20.5
TILE_BIAS = (0.7, 44.2)
TILE_BYPASS = (2.6, 45.2)
TILE_WELL_TAP = (4.4, 45.2, 9.8)
TILE_WELL = (2.2, 44.7, 5.8, 55.5)
TILE_CLAMP = (2.6, 57.2)
TILE_SUB_TAP = (7.0, 45.2, 16.0)
TILE_DROP_U = 4.6

# Metal4 lines across the cell, joining both tiles, and their pins
LINES = {"bias": 43.92, "vss": 46.7, "charge_n": 52.2, "vdd": 54.7, "charge_i": 60.4}


def draw_tile(sheet, half, strap_x, taps):
    side = -1 if half == "p" else 1
    X = lambda u: side * (TILE_INNER + u)
    place = lambda u, width: X(u) if side > 0 else X(u) - width

    # bias resistor
    u, y = TILE_BIAS
    sheet.device("rhigh", {"w": "0.5u", "l": "7u", "b": 0}, place(u, 0.5), y)
    bias_head, ifa_head = y - 0.28, y + 7.28

    # bypass switch in its own well
    u, y = TILE_BYPASS
    sheet.device("pmos", {"w": "6u", "l": "0.13u", "ng": 1}, place(u, 0.81), y)
    source, switch_gate, drain = (X(u + offset) for offset in (0.15, 0.405, 0.66))
    head(sheet, switch_gate, 0.13, y + 6.0, True, LINES["charge_n"] + 0.2)
    stack(sheet, switch_gate, LINES["charge_n"], 1, 4)
    strip(sheet, source, bias_head, y)
    sheet.box(METAL1, X(TILE_BIAS[0] + 0.02), bias_head - 0.15, source, bias_head + 0.15)
    stack(sheet, X(1.9), bias_head, 1, 4, pad=0.4)

    u, y, length = TILE_WELL_TAP
    sheet.device("ntap1", {"w": "1u", "l": f"{length:g}u"}, place(u, 1.0), y)
    sheet.box(METAL1, X(u), y + 0.03, X(u + 1.0), y + length - 0.03)
    stack(sheet, X(u + 0.5), LINES["vdd"], 1, 4)
    sheet.box(NWELL, X(TILE_WELL[0]), TILE_WELL[1], X(TILE_WELL[2]), TILE_WELL[3])

    # ifa out to the riser, through the resistor end and the switch drain
    riser = strap_x["ifa_" + half]
    sheet.box(METAL2, riser - side * 0.3, ifa_head - 1.03, X(3.5), ifa_head + 0.25)
    cut_grid(sheet, VIA1, X(TILE_BIAS[0] + 0.25), ifa_head, 1, 1)
    sheet.box(METAL1, X(TILE_BIAS[0] + 0.145), ifa_head - 0.145, X(TILE_BIAS[0] + 0.355), ifa_head + 0.145)
    sheet.via_column(VIA1, METAL1, drain, ifa_head - 0.78, 1)
    cut_grid(sheet, VIA2, riser, ifa_head - 0.4, 1, 2)

    # input clamp
    u, y = TILE_CLAMP
    sheet.device("nmos", {"w": "2u", "l": "0.13u", "ng": 1}, place(u, 0.81), y)
    source, clamp_gate, drain = (X(u + offset) for offset in (0.15, 0.405, 0.66))
    head(sheet, clamp_gate, 0.13, y + 2.0, True, LINES["charge_i"] + 0.2)
    stack(sheet, clamp_gate, LINES["charge_i"], 1, 4)
    strip(sheet, source, y - 0.65, y)
    sheet.box(METAL1, source - side * STRIP_HALF, y - 0.65, X(TILE_SUB_TAP[0] + 0.3), y - 0.35)
    sheet.via_column(VIA1, METAL1, drain, y + 1.0, 1)
    drop = X(TILE_DROP_U)
    sheet.box(METAL2, drain - side * 0.15, y + 0.75, drop + side * 0.3, y + 1.25)
    cut_grid(sheet, VIA2, drop, y + 1.0, 1, 1)
    taps["ifq_" + half] = (drop, y + 0.7)

    u, y, length = TILE_SUB_TAP
    sheet.device("ptap1", {"w": "0.6u", "l": f"{length:g}u"}, place(u, 0.6), y)
    sheet.box(METAL1, X(u), y, X(u + 0.6), y + length)
    stack(sheet, X(u + 0.3), LINES["vss"], 1, 4, pad=0.4)

    return {"bias": X(1.9), "charge_n": switch_gate, "charge_i": clamp_gate, "vdd": X(TILE_WELL_TAP[0] + 0.5),
            "vss": X(TILE_SUB_TAP[0] + 0.3)}


def draw_lines(sheet, ends):
    for net, y in LINES.items():
        half = 0.4 if net in ("vss", "vdd") else 0.25
        reach = max(abs(x) for x in ends[net]) + 0.3
        sheet.box(METAL4, -reach, y - half, reach, y + half)
        if net in ("bias", "charge_n", "charge_i"):
            sheet.label(METAL4, net, -reach + 0.3, y)

    # taps onto the centre column
    stack(sheet, 0.0, LINES["vdd"], 1, 4, pad=0.5)
    for sign in (-1, 1):
        stack(sheet, sign * LOAD_TIE_X, LINES["vss"], 1, 4, pad=0.4)


# ----------------------------------------------------------------------
# capacitors
# ----------------------------------------------------------------------
# top plate, bottom plate
INPUT = {"p": ("ifa_p", "ifq_p"), "n": ("ifa_n", "ifq_n")}
FILTER = {"p": ("if_p", "if_n"), "n": ("if_n", "if_p")}
NEUTRAL = {"p": ("ifa_p", "if_p"), "n": ("ifa_n", "if_n")}

INPUT_SIZE = 27.0
FILTER_SIZE = 8.5
NEUTRAL_SIZE = 3.3
INPUT_ORIGIN = (-28.2, 82.5)
FILTER_ORIGIN = (-9.7, 72.0)
NEUTRAL_ORIGIN = (-16.6, 74.6)
PLATE_MARGIN = 0.6

# Metal4 buses under the filter and neutralization MIMs. Each plate drops
# to the bus of its own net, and each riser from the array ends on one.
BUSES = {"if_p": 67.1, "if_n": 68.7, "ifa_p": 70.3, "ifa_n": 70.3}
LANDING_TM1 = 1.64
LANDING_M5 = 1.0


def landing(sheet, x, y):
    """TopMetal1 down to Metal4 at (x, y)."""
    sheet.box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    h = LANDING_TM1 / 2
    sheet.box(TOPMETAL1, x - h, y - h, x + h, y + h)
    stack(sheet, x, y, 4, 5, pad=LANDING_M5, grid=2)


def plate_tab(sheet, x1, x2, plate_bottom, y):
    """A Metal5 tab from a bottom plate down to a Metal4 bus at y."""
    sheet.box(METAL5, x1, y - 0.5, x2, plate_bottom + 0.1)
    cut_grid(sheet, VIA4, (x1 + x2) / 2, y, 2, 1)


def small_mim(sheet, x, y, size, nets, side, top_end, bus_taps):
    """A filter or neutralization MIM, its top plate and bottom tab on their buses."""
    sheet.device("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    top, bottom = nets
    centre = x + size / 2
    h = LANDING_TM1 / 2
    landing(sheet, centre, BUSES[top])
    sheet.box(TOPMETAL1, centre - h, BUSES[top], centre + h, top_end)
    bus_taps[top].append(centre)
    outer = x - PLATE_MARGIN if side < 0 else x + size + PLATE_MARGIN
    plate_tab(sheet, outer, outer - side * 0.8, y - PLATE_MARGIN, BUSES[bottom])
    bus_taps[bottom].append(outer - side * 0.4)


def draw_capacitors(sheet, strap_x, taps):
    bus_taps = {net: [] for net in BUSES}
    for half, side in (("p", -1), ("n", 1)):
        mirror_x = lambda x, size: x if side < 0 else -x - size

        # filter
        x, y = FILTER_ORIGIN
        small_mim(sheet, mirror_x(x, FILTER_SIZE), y, FILTER_SIZE, FILTER[half], side, y + 1.0, bus_taps)

        # neutralization, with the input MIM's top plate brought down onto its own
        x, y = NEUTRAL_ORIGIN
        small_mim(sheet, mirror_x(x, NEUTRAL_SIZE), y, NEUTRAL_SIZE, NEUTRAL[half], side,
                  INPUT_ORIGIN[1] + 1.0, bus_taps)

        # input
        x, y = INPUT_ORIGIN
        x = mirror_x(x, INPUT_SIZE)
        sheet.device("cmim", {"w": f"{INPUT_SIZE:g}u", "l": f"{INPUT_SIZE:g}u"}, x, y)
        top, bottom = INPUT[half]
        drop, start = taps[bottom]
        via_y = y - PLATE_MARGIN / 2
        sheet.box(METAL3, drop - 0.3, start, drop + 0.3, via_y + 0.25)
        stack(sheet, drop, via_y, 3, 5, pad=0.4)
        sheet.label(METAL5, bottom, x + INPUT_SIZE / 2, y + INPUT_SIZE - 1.0)

        # risers from the pair
        for net in ("if_" + half, "ifa_" + half):
            riser = strap_x[net]
            sheet.box(METAL3, riser - STRAP_W / 2, PAIR_BASE[1] - PAIR_W, riser + STRAP_W / 2, BUSES[net] + 0.25)
            stack(sheet, riser, BUSES[net], 3, 4, pad=0.5)
            bus_taps[net].append(riser)
        sheet.label(METAL3, "if_" + half, strap_x["if_" + half], LOAD_Y + 4.0)

    for net, xs in bus_taps.items():
        y = BUSES[net]
        sheet.box(METAL4, min(xs) - 0.5, y - 0.25, max(xs) + 0.5, y + 0.25)


# ----------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------
def draw_if_amp(layout):
    sheet = Sheet(layout, "if_amp")
    draw_tail(sheet)
    strap_x, low = draw_pair(sheet)
    draw_degeneration(sheet, strap_x, low)
    draw_loads(sheet, strap_x)
    draw_bleed(sheet, strap_x)

    taps, ends = {}, {net: [] for net in LINES}
    for half in ("p", "n"):
        for net, x in draw_tile(sheet, half, strap_x, taps).items():
            ends[net].append(x)
    draw_lines(sheet, ends)
    draw_capacitors(sheet, strap_x, taps)
    return sheet
