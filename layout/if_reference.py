# ----------------------------------------------------------------------
# if_reference.py   layout of the IF amplifier bias reference
# ----------------------------------------------------------------------

from sheet import *

# Five rows are stacked under one another, each with its gate heads on one
# side and its source and drain strips carried to Metal2 tracks on the
# other. Metal3 straps left of the tap ring join the tracks of the rows.
#
# The PMOS mirror row is one 34-finger device. Every drain strip serves
# the two fingers beside it, and the drain strips of the multiplier diode,
# the multiplier mirror, the tail feed and the bias and clock feeds read
# the same both ways, so all five share one centroid. The end fingers are
# dummies with gate, source and drain on vdd_bias.
#
# In the multiplier row the four 2.5 um units and the four 10 um K units
# alternate symmetrically about the centre of the row, with a 10 um dummy
# at each end. The tail diode is a separate 18-finger device beside them,
# whose two end fingers are dummies on vss. Header, boost copy, start-up
# and power-down devices sit in their own rows, away from both arrays.
#
# The multiplier resistor stands between two dummies of its own size in
# the resistor bank. The boost resistor follows them, and the replica
# resistor has a dummy of its own size at the end of the bank.

# ----------------------------------------------------------------------
# devices, one row at a time from the top
# ----------------------------------------------------------------------
# (kind, w, l, ng, strip nets left to right, gate nets left to right)
MIRROR_HALF = ["bias", "beta_p", "beta_n", "tail_gate", "clk_bias", "tail_gate", "beta_n", "beta_p"]
MIRROR_DRAINS = MIRROR_HALF + MIRROR_HALF[::-1]


def mirror_strips():
    strips = ["vdd_bias", "vdd_bias"]
    for drain in MIRROR_DRAINS:
        strips += [drain, "vdd_bias"]
    return strips + ["vdd_bias"]


SUPPLY_ROW = [
    ("pmos", 40.0, 0.13, 8,  ["vdd", "vdd_bias"] * 4 + ["vdd"],           ["pd_i"] * 8),
    ("pmos", 32.0, 0.5,  16, ["vdd_bias", "bias"] * 8 + ["vdd_bias"],     ["boost_gate"] * 16),
    ("pmos", 1.0,  0.13, 1,  ["vdd_bias", "boost_gate"],                  ["charge_i"]),
    ("pmos", 1.0,  0.13, 1,  ["vdd", "beta_p"],                           ["en_i"]),
    ("pmos", 0.15, 2.0,  1,  ["vdd", "start"],                            ["pd_i"]),
]

MIRROR_ROW = [
    ("pmos", 68.0, 0.5,  34, mirror_strips(),                             ["vdd_bias"] + ["beta_p"] * 32 + ["vdd_bias"]),
]

DUMMY_UNIT = ("nmos", 10.0, 0.13, 1, ["vss", "vss"],                       ["vss"])
K_UNIT     = ("nmos", 10.0, 0.13, 1, ["beta_r", "beta_p"],                 ["beta_n"])
BETA_UNIT  = ("nmos", 2.5,  0.13, 1, ["vss", "beta_n"],                    ["beta_n"])
MULTIPLIER_ROW = [
    DUMMY_UNIT, K_UNIT, BETA_UNIT, K_UNIT, BETA_UNIT,
    BETA_UNIT, K_UNIT, BETA_UNIT, K_UNIT, DUMMY_UNIT,
    ("nmos", 36.0, 0.3,  18, ["vss", "vss"] + ["tail_gate", "vss"] * 8 + ["vss"], ["vss"] + ["tail_gate"] * 16 + ["vss"]),
]

SWITCH_ROW = [
    ("nmos", 5.0,  0.13, 2,  ["replica", "bias", "replica"],              ["bias"] * 2),
    ("nmos", 20.0, 0.13, 8,  ["boost_source", "bias"] * 4 + ["boost_source"], ["bias"] * 8),
    ("nmos", 8.0,  0.13, 2,  ["boost_res", "boost_source", "boost_res"],  ["charge_i"] * 2),
    ("nmos", 1.0,  0.13, 1,  ["beta_p", "boost_gate"],                    ["charge_i"]),
    ("nmos", 1.0,  0.13, 1,  ["vss", "start"],                            ["beta_n"]),
    ("nmos", 1.0,  0.13, 1,  ["vss", "beta_p"],                           ["start"]),
    ("nmos", 1.0,  0.13, 1,  ["vss", "beta_n"],                           ["pd_i"]),
    ("nmos", 1.0,  0.13, 1,  ["vss", "tail_gate"],                        ["pd_i"]),
    ("nmos", 1.0,  0.13, 1,  ["vss", "bias"],                             ["pd_i"]),
    ("nmos", 1.0,  0.13, 1,  ["vss", "start"],                            ["pd_i"]),
]

# (row, side of its gate heads); a tap rail lies above each row and one
# below the last, and the vdd rails and the rows between them are in NWell
ROWS = [
    (SUPPLY_ROW,     "down"),
    (MIRROR_ROW,     "up"),
    (MULTIPLIER_ROW, "up"),
    (SWITCH_ROW,     "up"),
]
RAILS = ["vdd", "vdd", "vss", "vss", "vss"]

# rppd bank, left to right: (w, l, top net); every bottom end is on vss
RESISTORS = [
    (4.0, 15.2, "vss"),
    (4.0, 15.2, "beta_r"),
    (4.0, 15.2, "vss"),
    (4.0, 24.0, "boost_res"),
    (1.0, 26.0, "replica"),
    (1.0, 26.0, "vss"),
]

PORTS = ["tail_gate", "beta_p", "vdd_bias", "bias", "clk_bias", "en_i", "pd_i", "charge_i"]

# ----------------------------------------------------------------------
# spacing, um
# ----------------------------------------------------------------------
PIECE_GAP     = 1.0
RESISTOR_GAP  = 1.0
TRACK_PITCH   = 0.7
TRACK_W       = 0.36
RAIL_H        = 1.0
RAIL_GAP      = 0.6
GATE_CLEAR    = 1.0
WIRE_CLEAR    = 0.6
NWELL_GAP     = 1.5
RING_MARGIN   = 2.5
RING_W        = 0.6
STRAP_W       = 0.38
STRAP_PITCH   = 1.0
STRAP_OFFSET  = 1.2
STRIP_HALF    = 0.08
RES_STRIP     = 0.3


def unit_params(kind, w, l, ng):
    return {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}


class Piece:
    """One kit PCell of a row, with its gates and strips in its own um."""

    def __init__(self, layout, kind, w, l, ng, strips, gates):
        self.kind, self.params = kind, unit_params(kind, w, l, ng)
        self.strip_nets, self.gate_nets = strips, gates
        cell = layout.create_cell(kind, "SG13_dev", self.params)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no {kind}: is KLAYOUT_PATH on the kit's klayout folder?")
        poly = boxes(layout, cell, GATPOLY)
        metal = boxes(layout, cell, METAL1)

        # the kit draws the gate poly 0.18 um past the channel at both ends
        self.fingers = sorted({(box[0], box[2]) for box in poly})
        self.channel = (min(box[1] for box in poly) + 0.18, max(box[3] for box in poly) - 0.18)
        self.strips = sorted({round((box[0] + box[2]) / 2, 3) for box in metal})
        self.metal = (min(box[1] for box in metal), max(box[3] for box in metal))
        self.width = max(box[2] for box in metal) + 0.07
        if len(self.fingers) != ng or len(self.strips) != ng + 1:
            raise RuntimeError(f"{kind} {self.params}: {len(self.fingers)} gates and {len(self.strips)} strips")
        if len(strips) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{kind} {self.params}: nets given for {len(gates)} gates and {len(strips)} strips")


def boxes(layout, cell, layer):
    found = set()
    shapes = cell.begin_shapes_rec(layout.layer(*layer))
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        if box.width() > 0 and box.height() > 0:
            found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        shapes.next()
    return sorted(found)


def draw_if_reference(layout):
    sheet = Sheet(layout, "if_reference")
    rows = [([Piece(layout, *spec) for spec in row], side) for row, side in ROWS]
    widths = [sum(piece.width for piece in row) + PIECE_GAP * (len(row) - 1) for row, _ in rows]
    widths.append(sum(w for w, _, _ in RESISTORS) + RESISTOR_GAP * (len(RESISTORS) - 1))
    width = max(widths)
    x_left, x_right = -RING_MARGIN, width + RING_MARGIN
    tracks = {}

    def connect(net, x, y):
        sheet.via_column(VIA1, METAL1, x, y, 1)
        tracks.setdefault((net, round(y, 3)), []).append(x)

    # ------------------------------------------------------------------
    # rows of devices
    # ------------------------------------------------------------------
    rails = [(-RAIL_H, 0.0, RAILS[0])]
    cursor = -RAIL_H
    nwell = [0.5, None]
    for index, (row, side) in enumerate(rows):
        up = side == "up"
        sign = 1 if up else -1
        above, below = RAILS[index], RAILS[index + 1]
        gate_rail, wire_rail = (above, below) if up else (below, above)
        gate_nets = list(dict.fromkeys(net for piece in row for net in piece.gate_nets if net != gate_rail))
        wire_nets = list(dict.fromkeys(net for piece in row for net in piece.strip_nets if net != wire_rail))
        height = max(piece.channel[1] - piece.channel[0] for piece in row)
        reach = max(max(piece.metal[1], piece.channel[1]) - piece.channel[0] for piece in row)

        # channels and gate line, from the rail above downwards
        upper = [cursor - RAIL_GAP - k * TRACK_PITCH for k in range(len(gate_nets if up else wire_nets))]
        upper_end = upper[-1] if upper else cursor - RAIL_GAP + TRACK_PITCH
        if up:
            edge = upper_end - GATE_CLEAR
            lower_start = edge - reach - WIRE_CLEAR
        else:
            edge = upper_end - WIRE_CLEAR - reach
            lower_start = edge - GATE_CLEAR
        lower = [lower_start - k * TRACK_PITCH for k in range(len(wire_nets if up else gate_nets))]
        bottom = (lower[-1] if lower else lower_start + TRACK_PITCH) - RAIL_GAP
        gate_y = dict(zip(gate_nets, upper if up else lower))
        wire_y = dict(zip(wire_nets, lower if up else upper))
        gate_edge, wire_edge = (cursor, bottom) if up else (bottom, cursor)

        x = 0.0
        for piece in row:
            # device, channel end on the gate line
            y = edge - piece.channel[1] if up else edge - piece.channel[0]
            sheet.device(piece.kind, piece.params, x, y)
            if piece.kind == "pmos":
                sheet.box(PSD, x - 0.18, y + piece.metal[0] - 0.3, x + piece.width + 0.18, y + piece.metal[1] + 0.3)

            # gate heads
            for (left, right), net in zip(piece.fingers, piece.gate_nets):
                centre = x + (left + right) / 2
                half = max(0.15, min(right - left, 0.5) / 2)
                sheet.box(GATPOLY, centre - half, edge + sign * HEAD_POLY[0], centre + half, edge + sign * HEAD_POLY[1])
                sheet.box(CONT, centre - 0.08, edge + sign * 0.25, centre + 0.08, edge + sign * 0.41)
                end = gate_edge + sign * 0.1 if net == gate_rail else gate_y[net] + sign * 0.1
                sheet.box(METAL1, centre - STUB_HALF, edge + sign * STUB_START, centre + STUB_HALF, end)
                if net != gate_rail:
                    connect(net, centre, gate_y[net])

            # source and drain strips
            start = y + (piece.metal[0] if up else piece.metal[1])
            for strip, net in zip(piece.strips, piece.strip_nets):
                centre = x + strip
                end = wire_edge - sign * 0.1 if net == wire_rail else wire_y[net] - sign * 0.1
                sheet.box(METAL1, centre - STRIP_HALF, start, centre + STRIP_HALF, end)
                if net != wire_rail:
                    connect(net, centre, wire_y[net])
            x += piece.width + PIECE_GAP

        # rail below, after the well edge where the supply changes
        cursor = bottom
        if above == "vdd" and below != "vdd":
            nwell[1] = cursor
            cursor -= NWELL_GAP
        rails.append((cursor - RAIL_H, cursor, below))
        cursor -= RAIL_H

    # ------------------------------------------------------------------
    # resistor bank
    # ------------------------------------------------------------------
    # Tops are aligned under their tracks, bottoms run down to the ring.
    res_nets = list(dict.fromkeys(net for _, _, net in RESISTORS if net != "vss"))
    res_y = {net: cursor - RAIL_GAP - k * TRACK_PITCH for k, net in enumerate(res_nets)}
    head = min(res_y.values()) - WIRE_CLEAR - 0.45
    ring_bottom = head - max(l for _, l, _ in RESISTORS) - 0.43 - 1.4
    x = 0.0
    for w, l, net in RESISTORS:
        y = head - 0.43 - l
        centre = x + w / 2
        sheet.device("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}, x, y)
        end = cursor + 0.1 if net == "vss" else res_y[net] + 0.1
        sheet.box(METAL1, centre - RES_STRIP / 2, head - 0.3, centre + RES_STRIP / 2, end)
        if net != "vss":
            connect(net, centre, res_y[net])
        sheet.box(METAL1, centre - RES_STRIP / 2, ring_bottom - 0.1, centre + RES_STRIP / 2, y - 0.13)
        x += w + RESISTOR_GAP

    # ------------------------------------------------------------------
    # wells, taps and rails
    # ------------------------------------------------------------------
    ring_top = nwell[0] + NWELL_GAP
    sheet.box(NWELL, -1.0, nwell[1], width + 1.0, nwell[0])
    for low, high, net in rails:
        if net == "vdd":
            sheet.device("ntap1", {"w": f"{width + 1.0:.3f}u", "l": f"{RAIL_H:g}u"}, -0.5, low)
            sheet.box(METAL1, -0.5, low + 0.03, width + 0.5, high - 0.03)
        else:
            sheet.device("ptap1", {"w": f"{x_right - x_left:.3f}u", "l": f"{RAIL_H:g}u"}, x_left, low)
            sheet.box(METAL1, x_left, low, x_right, high)
    supply = [rail for rail in rails if rail[2] == "vdd"]
    sheet.box(METAL1, width - 0.2, supply[-1][0] + 0.03, width + 0.5, supply[0][1] - 0.03)
    tap_ring(sheet, x_left, ring_bottom, x_right, ring_top, RING_W)

    # ------------------------------------------------------------------
    # straps and tracks
    # ------------------------------------------------------------------
    # A net gets a Metal3 strap left of the ring when it is a port or has
    # tracks in two channels. Straps whose spans do not meet share a column.
    levels = {}
    for net, y in tracks:
        levels.setdefault(net, []).append(y)
    columns = []
    strap_x = {}
    for net in sorted(levels, key=lambda name: -max(levels[name])):
        ys = levels[net]
        if len(ys) < 2 and net not in PORTS:
            continue
        span = (min(ys) - 0.3, max(ys) + 0.3)
        for column, used in enumerate(columns):
            if all(span[1] < low - 1.0 or span[0] > high + 1.0 for low, high in used):
                used.append(span)
                break
        else:
            column = len(columns)
            columns.append([span])
        x = x_left - RING_W - STRAP_OFFSET - column * STRAP_PITCH
        strap_x[net] = x
        sheet.box(METAL3, x - STRAP_W / 2, span[0], x + STRAP_W / 2, span[1])
        for y in ys:
            sheet.via_column(VIA2, METAL2, x, y, 1, width=STRAP_W)
        if net in PORTS:
            sheet.label(METAL3, net, x, span[1] - 0.3)

    for (net, y), xs in tracks.items():
        start = strap_x[net] - 0.25 if net in strap_x else min(xs) - 0.3
        sheet.box(METAL2, start, y - TRACK_W / 2, max(xs) + 0.3, y + TRACK_W / 2)

    # supply ports
    sheet.label(METAL1, "vdd", width / 2, -RAIL_H / 2)
    sheet.label(METAL1, "vss", x_left - RING_W / 2, (ring_bottom + ring_top) / 2)
    return sheet
