import os
import sys

import klayout.db as db

kit = os.environ["KLAYOUT_PATH"]
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {"Activ": 1, "GatPoly": 5, "pSD": 14, "Metal1": 8, "Metal2": 10, "Via1": 19, "Metal3": 30, "NWell": 31,
          "Metal4": 50, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}
LABEL = 25

# 12.9 um MIM, 0.6 um Metal5 around it, 0.6 um between the plates
UNIT = 12.9
PITCH = 14.7
UNITS = 8
WIDTH = (UNITS - 1) * PITCH + UNIT
CENTRE = WIDTH / 2
PLATE = UNIT / 2

# core rows 2 and 3 hold Cb; the others hold Cs
CB_ROWS = (2, 3)

# p lines low and n lines high in every row. Alternating them by row left the two sides'
# couplings about 6 fF apart.
LOW, HIGH = 3.45, 9.45

# trunk centres on the p side; the n side is their mirror image
TOP_TRUNK = -2.5
CB_TRUNK = -6.2

# heights of the sampling switch's drain bar and of the n-well's Metal2 bar
DRAIN = 2.9
WELL = 5.8

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("swpair")
MIRROR = db.DTrans(db.DTrans.M90, WIDTH, 0)
SAME = db.DTrans()


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def rect(name, x1, y1, x2, y2, side=SAME):
    top.shapes(layer(name)).insert(db.DBox(x1, y1, x2, y2).transformed(side))


def label(name, text, x, y, side=SAME):
    top.shapes(layer(name, LABEL)).insert(db.DText(text, db.DTrans(x, y)).transformed(side))


def place(pcell, x, y, side=SAME, **params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), side * db.DTrans(x, y)))


def via(bottom, top_layer, x, y, side=SAME, columns=2, rows=2):
    counts = {"vn_columns": columns, "vn_rows": rows, "vt1_columns": 1, "vt1_rows": 1,
              "vt2_columns": columns, "vt2_rows": rows}
    place("via_stack", x, y, side, b_layer=bottom, t_layer=top_layer, **counts)


def core_units():
    """(array row, array column, side, kind) of every unit that is not a dummy."""
    for row in range(1, UNITS - 1):
        for column in range(1, UNITS - 1):
            side = "p" if (row + column) % 2 == 0 else "n"
            kind = "cb" if row - 1 in CB_ROWS else "cs"
            yield row, column, side, kind


def slot(row, side):
    return row * PITCH + (LOW if side == "p" else HIGH)


# capacitor array
for row in range(UNITS):
    for column in range(UNITS):
        place("cmim", column * PITCH, row * PITCH, w="12.9u", l="12.9u")

# dummy ring: plates bridged to their neighbours on Metal5 and TopMetal1, and shorted between them
ring = [(row, column) for row in range(UNITS) for column in range(UNITS) if row in (0, UNITS - 1) or column in (0, UNITS - 1)]
for row, column in ring:
    x, y = column * PITCH, row * PITCH
    if (row, column + 1) in ring and row in (0, UNITS - 1):
        gap = x + UNIT + (PITCH - UNIT) / 2
        rect("Metal5", x + UNIT + 0.6, y + PLATE - 1, x + PITCH - 0.6, y + PLATE + 1)
        rect("TopMetal1", x + UNIT - 0.15, y + PLATE - 1, x + PITCH + 0.15, y + PLATE + 1)
        via("Metal5", "TopMetal1", gap, y + PLATE)
    if (row + 1, column) in ring and column in (0, UNITS - 1):
        gap = y + UNIT + (PITCH - UNIT) / 2
        rect("Metal5", x + PLATE - 1, y + UNIT + 0.6, x + PLATE + 1, y + PITCH - 0.6)
        rect("TopMetal1", x + PLATE - 1, y + UNIT - 0.15, x + PLATE + 1, y + PITCH + 0.15)
        via("Metal5", "TopMetal1", x + PLATE, gap)

# row lines: TopMetal2 over the top plates, Metal4 under the bottom plates.
# A 1 um Metal4 line stays under 9 ohm end to end, against the switch's 150 ohm.
lines = {}
for row, column, side, kind in core_units():
    x, y = column * PITCH + PLATE, slot(row, side)
    via("TopMetal1", "TopMetal2", x, y, columns=2, rows=1)
    via("Metal4", "Metal5", x, y)
    lines.setdefault((row, side, kind), []).append(x)

trunk_ends = {}
for (row, side, kind), xs in lines.items():
    y = slot(row, side)
    trunk = TOP_TRUNK if kind == "cs" else CB_TRUNK
    if side == "n":
        trunk = WIDTH - trunk
        rect("TopMetal2", min(xs) - 2, y - 1, trunk + 1, y + 1)
        rect("Metal4", min(xs) - 0.5, y - 0.5, trunk + 0.5, y + 0.5)
    else:
        rect("TopMetal2", trunk - 1, y - 1, max(xs) + 2, y + 1)
        rect("Metal4", trunk - 0.5, y - 0.5, max(xs) + 0.5, y + 0.5)
    via("TopMetal1", "TopMetal2", trunk, y, columns=1, rows=1)
    via("Metal3", "Metal4", trunk, y)
    low, high = trunk_ends.get((side, kind), (y, y))
    trunk_ends[side, kind] = (min(low, y), max(high, y))


def switch(side, name):
    """One side's devices beside the bottom dummy row, and its trunks. The n side is drawn mirrored."""
    net = {key: key + name for key in ("in", "bot", "top", "cbbot", "cbtop", "gate", "ser", "dn")}
    edge = -7.2

    # trunks outside the dummy ring
    low, high = trunk_ends[name, "cs"]
    rect("TopMetal1", TOP_TRUNK - 1, low - 1, TOP_TRUNK + 1, high + 1, side)
    rect("Metal3", TOP_TRUNK - 1, DRAIN - 0.305, TOP_TRUNK + 1, high + 1, side)
    label("TopMetal1", net["top"], TOP_TRUNK, low, side)
    label("Metal3", net["bot"], TOP_TRUNK, low, side)
    low, high = trunk_ends[name, "cb"]
    rect("TopMetal1", CB_TRUNK - 1, WELL - 0.82, CB_TRUNK + 1, high + 1, side)
    rect("Metal3", CB_TRUNK - 0.5, low - 1, CB_TRUNK + 0.5, high + 1, side)
    label("TopMetal1", net["cbtop"], CB_TRUNK, low, side)
    label("Metal3", net["cbbot"], CB_TRUNK, low, side)

    # substrate tie, also tied to the dummy ring
    place("ptap1", edge, -0.6, side, w="5.8u", l="0.78u")
    rect("Metal1", -2.4, -0.51, 0.95, 0.09, side)
    via("Metal1", "Metal5", 0.6, -0.21, side)

    # sampling switch: source bar below, drain bar on Metal2, gate bar above
    xs = edge + 1.4
    place("nmos", xs, 1.9, side, w="16u", l="0.13u", ng="8")
    rect("Metal1", xs + 0.07, 0.7, xs + 4.31, 1.3, side)
    label("Metal1", net["in"], xs + 2.2, 1.0, side)
    for finger in range(5):
        rect("Metal1", xs + 0.07 + 1.02 * finger, 1.0, xs + 0.23 + 1.02 * finger, 1.95, side)
    for finger in range(4):
        via("Metal1", "Metal2", xs + 0.66 + 1.02 * finger, DRAIN, side, columns=1, rows=2)
    rect("Metal2", xs + 0.45, DRAIN - 0.35, TOP_TRUNK + 1, DRAIN + 0.35, side)
    via("Metal2", "Metal3", TOP_TRUNK + 0.5, DRAIN, side)
    rect("GatPoly", xs + 0.25, 4.06, xs + 4.13, 4.42, side)
    for finger in range(8):
        via("GatPoly", "Metal1", xs + 0.405 + 0.51 * finger, 4.26, side, columns=1, rows=1)
    rect("Metal1", edge + 0.05, 4.13, xs + 4.13, 4.39, side)
    label("Metal1", net["gate"], xs + 2.2, 4.26, side)

    # cascode
    xc, yt = edge, 4.8
    place("nmos", xc, yt, side, w="2u", l="0.13u", ng="1")
    rect("Metal1", xc + 0.07, 4.2, xc + 0.23, 4.85, side)
    label("Metal1", net["dn"], xc + 0.66, yt + 1, side)
    rect("GatPoly", xc + 0.34, yt + 2, xc + 0.47, 7.3, side)
    via("GatPoly", "Metal1", xc + 0.405, 7.4, side, columns=1, rows=1)
    rect("Metal1", xc + 0.25, 7.25, xc + 0.56, 7.55, side)
    via("Metal1", "Metal2", xc + 0.405, 7.4, side, columns=1, rows=1)

    # n-well on Cb's top plate: series PMOS, charging PMOS and their tap
    xr, xm, xt = edge + 1.5, edge + 3.32, edge + 5.13
    rect("NWell", xr - 0.35, 4.3, xt + 1.27, 7.2, side)
    rect("pSD", xr - 0.18, 4.5, xm + 0.99, 7.1, side)
    place("pmos", xr, yt, side, w="4u", l="0.13u", ng="2")
    rect("Metal1", xr + 0.58, 4.2, xr + 0.74, 4.85, side)
    rect("GatPoly", xr + 0.34, yt + 2, xr + 0.47, 7.31, side)
    rect("GatPoly", xr + 0.85, yt + 2, xr + 0.98, 7.31, side)
    rect("GatPoly", xr + 0.34, 7.01, xr + 0.98, 7.31, side)
    via("GatPoly", "Metal1", xr + 0.66, 7.16, side, columns=1, rows=1)
    rect("Metal1", xr + 0.48, 7.02, xr + 0.84, 7.31, side)
    label("Metal1", net["ser"], xr + 0.66, 7.16, side)
    place("pmos", xm, yt, side, w="2u", l="0.13u", ng="1")
    rect("GatPoly", xm + 0.34, 4.35, xm + 0.47, 4.85, side)  # into the switch's gate bar
    rect("Metal1", xm + 0.58, 6.75, xm + 0.74, 7.6, side)
    rect("Metal1", xm + 0.51, 7.2, xm + 0.81, 7.6, side)
    via("Metal1", "Metal2", xm + 0.66, 7.4, side, columns=1, rows=1)
    # ntap1 is 1 um wide for NBL.a, and its nBuLay keeps 1 um from the switch's N+ for NBL.e
    place("ntap1", xt, 5.3, side, w="1u", l="1u")
    for x in (xr + 0.15, xr + 1.17, xm + 0.15):
        via("Metal1", "Metal2", x, WELL, side, columns=1, rows=2)
    via("Metal1", "Metal2", xt + 0.5, WELL, side)
    rect("Metal2", CB_TRUNK - 0.35, WELL - 0.35, xt + 0.87, WELL + 0.35, side)
    via("Metal2", "TopMetal1", CB_TRUNK, WELL, side)
    label("Metal2", net["cbtop"], xm - 0.4, WELL, side)


switch(SAME, "p")
switch(MIRROR, "n")

# supplies: vdd on Metal2 under the bottom dummy row, vss through the ring
rect("Metal2", -6.95, 7.1, WIDTH + 6.95, 7.7)
label("Metal2", "vdd", CENTRE, 7.4)
label("Metal1", "vss", -4.3, -0.21)

layout.write(sys.argv[1])
