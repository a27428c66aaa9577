# ----------------------------------------------------------------------
# lo_driver.py   layout of the final LO inverters
# ----------------------------------------------------------------------

from sheet import *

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

