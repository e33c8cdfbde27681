# iq_core layout: both mixer cores around one shared CB array, run by `make layout`
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "iq_core.gds")
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# A failed run must leave no GDS behind for signoff to pick up.
if os.path.exists(OUTPUT):
    os.remove(OUTPUT)
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["v1", "v2", "v3", "v4", "tv1"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("iq_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


# drawing helpers, in um; s = -1 draws the I side (x < 0), s = +1 the Q side

def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)


def side_rect(layer, s, u1, y1, u2, y2):
    rect(layer, s * u1, y1, s * u2, y2)


def wire(layer, points, width=0.3):
    """A Manhattan wire through (x, y) points, squared off half a width past each end."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def side_wire(layer, s, points, width=0.3):
    wire(layer, [(s * u, y) for u, y in points], width)


def via(x, y, low, high, pad=0.39):
    """A stack of single vias from metal low to metal high, with square landing pads."""
    for level in range(METALS.index(low), METALS.index(high)):
        if VIAS[level] == "tv1":
            rect("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            rect("m5", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
            rect("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            continue
        rect(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (METALS[level], METALS[level + 1]):
            if metal != "tm1":
                rect(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def side_via(s, u, y, low, high, pad=0.39):
    via(s * u, y, low, high, pad)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def placement(s, u, y, flip=False):
    """Local (lx, ly) lands on (s * (u + lx), y +- ly)."""
    if s > 0:
        rotation = db.DTrans.M0 if flip else db.DTrans.R0
    else:
        rotation = db.DTrans.R180 if flip else db.DTrans.M90
    return db.DCplxTrans(db.DTrans(rotation, db.DVector(s * u, y)))


def place(cell, s, u, y, flip=False):
    top.insert(db.DCellInstArray(cell.cell_index(), placement(s, u, y, flip)))


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}: is KLAYOUT_PATH set to the kit's klayout folder?")
        pcells[key] = cell
    return pcells[key]


# kit npn13G2, copied from the fixed cells of the PDK

kit = db.Layout()
kit.read(KIT_CELLS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

# npn13G2 geometry about its origin: the emitter (Metal2 pad) sits at the origin
COLLECTOR_Y = 1.14
BASE_Y = -1.13
STRIP = 0.975


def transistor(s, u, y, flip=False, tie_side=1):
    """One npn13G2 with its p+ ring contacted to gnd on top, bottom and one side.

    tie_side = +1 contacts the ring side further from the axis, -1 the side nearer it.
    Returns the heights of its collector and base strips; the emitter is at y.
    """
    place(npn, s, u, y, flip)
    sign = -1 if flip else 1

    def ring(lx1, ly1, lx2, ly2, layer):
        side_rect(layer, s, u + lx1, y + sign * ly1, u + lx2, y + sign * ly2)

    for step in range(16):
        lx = -2.9 + 0.376 * step
        ring(lx, 3.15, lx + 0.16, 3.31, "cont")
        ring(lx, -2.86, lx + 0.16, -2.70, "cont")
    for step in range(14):
        ly = -2.5 + 0.4 * step
        ring(tie_side * 2.72, ly, tie_side * 2.88, ly + 0.16, "cont")
    ring(-2.95, 3.08, 2.95, 3.38, "m1")
    ring(-2.95, -2.93, 2.95, -2.63, "m1")
    ring(tie_side * 2.65, -2.93, tie_side * 2.95, 3.38, "m1")
    return {"collector": y + sign * COLLECTOR_Y, "base": y + sign * BASE_Y}


TAP = 1.45              # strip taps sit beyond the emitter's Metal2, which ends at 0.925


def collector_tap(s, u, y_strip, end):
    """Via from the collector strip up to Metal3, past one end of the strip (end = +1 outward)."""
    side_rect("m1", s, u, y_strip - 0.12, u + end * (TAP + 0.2), y_strip + 0.12)
    x = s * (u + end * TAP)
    via(x, y_strip, "m1", "m3")
    return x


def base_tap(s, u, y_strip, end):
    """Via from the base strip up to Metal2, past one end of the strip."""
    side_rect("m1", s, u, y_strip - 0.12, u + end * (TAP + 0.2), y_strip + 0.12)
    x = s * (u + end * TAP)
    via(x, y_strip, "m1", "m2")
    return x


def emitter_tap(s, u, y, high):
    via(s * u, y, "m2", high)


# floorplan, in um

COLUMN = 3.35           # array column and inner quad column, either side of the axis
QUAD_COLUMNS = [COLUMN + 6.7 * k for k in range(4)]
QUAD_ROW = 3.9          # quad rows at +-QUAD_ROW, bases facing the middle
ROW0 = 11.4             # first CB row above (p) and below (n) the quads
PITCH = 7.4             # CB row pitch
ROWS = 6                # CB rows per half
BUS = 7.2               # ep and en buses on Metal4, one each side of the array
FAR_TAP = 2.1           # collector taps that cross the other column, off the row's middle
RPPD = 8.5              # inner edge of the degeneration resistors
RCB_L = 2.48            # degeneration resistor length
RF_RAIL = 11.8          # rfp and rfn rails on Metal2
LO_Y = 1.2              # LO lines at +-LO_Y on Metal3
TOP_Y = ROW0 + PITCH * (ROWS - 1) + 6.6
BAR_Y = TOP_Y - 1.0     # rfp bar (rfn at -BAR_Y) on Metal3
GND_BAR = BAR_Y - 1.4   # gnd bars across the array on Metal1
VDD_Y = TOP_Y + 2.5     # vdd rail on Metal4
SIDE = 13.4             # the side blocks start this far beyond the quad's outer column
O_RISER = SIDE + 14.0   # o up to the load on Metal2
D_RISER = SIDE + 14.6   # d up to the load on Metal4
SPINE = SIDE + 15.3     # gnd spine of each side on Metal1
GND_RAIL = 9.6          # gnd rail under the IF blocks on Metal1
EDGE = SIDE + 48.6      # pins of the side blocks
FOLLOWER = SIDE + 20.0  # IF follower
DIODE = SIDE + 27.1     # follower's collector diode

# CB array
# We draw the array as a two-column checkerboard. Every row holds one I and one Q
# unit, and the rows alternate which of them takes the left column, so both channels
# share the array's centroid in x and y. The p units sit above the quads and the n
# units below, so each of ep and en runs on its own side and only over one half of
# the array. A single column would double that run, and a common-centroid block
# would take each channel's wiring across the other's. I units stand upright and Q
# units upside down, so that the collector taps of a row never cross each other.

for half, polarity in ((1, "p"), (-1, "n")):
    units = {"I": 0, "Q": 0}
    reach = {-1: 0.0, 1: 0.0}
    for row in range(ROWS):
        y = half * (ROW0 + PITCH * row)
        for s in (-1, 1):
            channel = "I" if (s < 0) == (row % 2 == 1) else "Q"
            own = -1 if channel == "I" else 1
            units[channel] += 1
            unit = transistor(s, COLUMN, y, flip=channel == "Q", tie_side=1)

            # collector to the own channel's bus
            # A tap that crosses the other column runs further out from the row's
            # middle, away from the other unit's emitter and the other channel's tap.
            end = 1 if own == s else -1
            x = collector_tap(s, COLUMN, unit["collector"], end)
            away = 1 if unit["collector"] > y else -1
            y_tap = unit["collector"] if own == s else y + away * FAR_TAP
            wire("m3", [(x, unit["collector"]), (x, y_tap), (own * BUS, y_tap)])
            via(own * BUS, y_tap, "m3", "m4")
            reach[own] = max(reach[own], abs(y_tap))

            # base to the vb rail on the axis
            wire("m1", [(s * (COLUMN - STRIP), unit["base"]), (0, unit["base"])], 0.24)
            via(0, unit["base"], "m1", "m2")

            # emitter through its degeneration resistor to rfp or rfn
            resistor = pcell("rppd", w="2u", l=f"{RCB_L}u", b="0")
            place(resistor, s, RPPD, y - RCB_L - 0.28)
            emitter_tap(s, COLUMN, y, "m3")
            side_wire("m3", s, [(COLUMN, y), (RPPD + 1.0, y)])
            label("m3", f"x{channel.lower()}/deg{polarity}{units[channel]}", s * (COLUMN + 1.5), y)
            side_via(s, RPPD + 1.0, y, "m1", "m3")
            side_via(s, RPPD + 1.0, y - RCB_L - 0.56, "m1", "m2")
            side_wire("m2", s, [(RPPD + 1.0, y - RCB_L - 0.56), (RF_RAIL, y - RCB_L - 0.56)])

    # rfp or rfn rails, joined on the axis
    for s in (-1, 1):
        side_wire("m2", s, [(RF_RAIL, half * (ROW0 - RCB_L - 0.56)), (RF_RAIL, half * BAR_Y)])
        side_via(s, RF_RAIL, half * BAR_Y, "m2", "m3")
    wire("m3", [(-RF_RAIL, half * BAR_Y), (RF_RAIL, half * BAR_Y)], 0.6)
    label("m3", "rf" + polarity, 0, half * BAR_Y)

    # ep or en buses of both channels
    for s in (-1, 1):
        wire("m4", [(s * BUS, half * QUAD_ROW), (s * BUS, half * reach[s])])

    # gnd rails along the outer ring sides, joined across the array beyond the last row
    for s in (-1, 1):
        side_wire("m1", s, [(COLUMN + 2.8, half * (QUAD_ROW + 3.23)), (COLUMN + 2.8, half * GND_BAR)])
    wire("m1", [(-(COLUMN + 2.8), half * GND_BAR), (COLUMN + 2.8, half * GND_BAR)])

# vb rail on the axis, from the top row down to the decoupling feed
VB_Y = -TOP_Y - 3.5
wire("m2", [(0, ROW0 + PITCH * (ROWS - 1) + 1.2), (0, VB_Y)])
label("m2", "vb", 0, VB_Y)
wire("m4", [(-EDGE, VDD_Y), (EDGE, VDD_Y)], 0.6)
label("m4", "vdd", 0, VDD_Y)


def draw_core(s, lo_pins, if_pin):
    """The quad, load, feedback, follower and base decoupling of one channel, mirrored by s."""

    # switching quad
    # Each device is two units, and the four columns run d, o, o, d from the axis, so
    # that each base net holds the middle of one row and the ends of the other. The
    # emitter rows face the ep and en buses. Every base reaches the LO lines in the
    # middle on Metal2, and each LO line takes two bases from under the other line.
    lines = {"p": LO_Y, "n": -LO_Y}
    rows = {QUAD_ROW: ("n", "p"), -QUAD_ROW: ("p", "n")}
    for y, (end_base, middle_base) in rows.items():
        for k, u in enumerate(QUAD_COLUMNS):
            unit = transistor(s, u, y, flip=y < 0, tie_side=-1 if k == 0 else 1)
            emitter_tap(s, u, y, "m4")
            end = -1 if k == 2 else 1
            side_rect("m1", s, u, unit["collector"] - 0.12, u + end * (TAP + 0.2), unit["collector"] + 0.12)
            side_via(s, u + end * TAP, unit["collector"], "m1", "m2")
            riser = {0: COLUMN + 3.35, 1: COLUMN + 10.05, 2: COLUMN + 10.05, 3: QUAD_COLUMNS[3] + 2.45}[k]
            side_wire("m2", s, [(u + end * TAP, unit["collector"]), (riser, unit["collector"])])
            base = end_base if k in (0, 3) else middle_base
            xb = base_tap(s, u, unit["base"], 1 if y > 0 else -1)
            wire("m2", [(xb, unit["base"]), (xb, lines[base])], 0.2)
            via(xb, lines[base], "m2", "m3")
        side_wire("m4", s, [(QUAD_COLUMNS[0], y), (QUAD_COLUMNS[3], y)])
    for y in (LO_Y, -LO_Y):
        side_wire("m3", s, [(COLUMN - TAP, y), (EDGE, y)])
    label("m3", lo_pins[0], s * EDGE, LO_Y)
    label("m3", lo_pins[1], s * EDGE, -LO_Y)

    # quad collectors out to the load on Metal4, o beside lop and d beside lon
    top_collector = QUAD_ROW + COLLECTOR_Y
    o_quad = COLUMN + 10.05
    d_quads = (COLUMN + 3.35, QUAD_COLUMNS[3] + 2.45)
    for u in (o_quad, *d_quads):
        side_wire("m2", s, [(u, -top_collector), (u, top_collector)])
    # o starts level with d, so that lop and lon see the same neighbour
    for u in (o_quad, O_RISER):
        side_via(s, u, 0.45, "m2", "m4")
    side_wire("m4", s, [(d_quads[0], 0.45), (O_RISER, 0.45)])
    for u in d_quads:
        side_via(s, u, -0.45, "m2", "m4")
    side_wire("m4", s, [(d_quads[0], -0.45), (D_RISER, -0.45)])

    # quad rings to the array rails and the side's gnd spine
    for y in (QUAD_ROW + 3.23, -QUAD_ROW - 3.23):
        for u in QUAD_COLUMNS[:3]:
            side_wire("m1", s, [(u + 2.9, y), (u + 6.7 - 2.9, y)])
    for y in (6.5, -6.5):
        side_wire("m1", s, [(QUAD_COLUMNS[3] + 2.8, y), (SPINE, y)])
    side_wire("m1", s, [(SPINE, -20.0), (SPINE, GND_RAIL)])
    side_wire("m1", s, [(SPINE, GND_RAIL), (SIDE + 43.5, GND_RAIL)])

    # PMOS mirror load
    # xpd and xpo share one 34-finger device: the outer fingers are dummies tied to
    # vdd, and the 16 drain strips between them alternate d, o, o, d.
    x0, y0 = SIDE + 16.5, 36.0
    place(pcell("pmosHV", w="425u", l="0.5u", ng="34"), s, x0, y0)
    strip = lambda k: x0 + 0.15 + 0.88 * k
    gate = lambda g: x0 + 0.59 + 0.88 * g
    buses = {"o": y0 + 13.05, "d": y0 + 13.7, "vdd": y0 + 14.35}
    for k in range(35):
        if k % 2 == 0 and 2 <= k <= 32:
            net = "d" if ((k - 2) // 2) % 4 in (0, 3) else "o"
        else:
            net = "vdd"
        side_rect("m1", s, strip(k) - 0.08, y0 + 12.5, strip(k) + 0.08, buses[net])
        side_via(s, strip(k), buses[net], "m1", "m2", pad=0.29)
    side_rect("poly", s, gate(1) - 0.25, y0 - 0.48, gate(32) + 0.25, y0 - 0.18)
    for g in range(1, 33):
        side_rect("cont", s, gate(g) - 0.08, y0 - 0.41, gate(g) + 0.08, y0 - 0.25)
    side_rect("m1", s, gate(1) - 0.25, y0 - 0.46, gate(32) + 0.25, y0 - 0.2)
    side_via(s, gate(2), y0 - 0.33, "m1", "m2", pad=0.29)
    side_wire("m2", s, [(gate(2), y0 - 0.33), (D_RISER, y0 - 0.33)])
    side_via(s, D_RISER, y0 - 0.33, "m2", "m4")
    for g, k in ((0, 0), (33, 34)):
        side_rect("poly", s, gate(g) - 0.25, y0 - 0.48, gate(g) + 0.25, y0 - 0.18)
        side_rect("cont", s, gate(g) - 0.08, y0 - 0.41, gate(g) + 0.08, y0 - 0.25)
        side_rect("m1", s, min(gate(g), strip(k)) - 0.17, y0 - 0.46, max(gate(g), strip(k)) + 0.17, y0 - 0.2)
        side_rect("m1", s, strip(k) - 0.08, y0 - 0.46, strip(k) + 0.08, y0)
    side_wire("m2", s, [(O_RISER, buses["o"]), (strip(32), buses["o"])])
    side_wire("m2", s, [(D_RISER, buses["d"]), (strip(32), buses["d"])])
    side_via(s, D_RISER, buses["d"], "m2", "m4")
    side_wire("m2", s, [(O_RISER, 0.45), (O_RISER, buses["o"])])
    side_wire("m4", s, [(D_RISER, -0.45), (D_RISER, buses["d"])])

    # NWell tap and vdd
    place(pcell("ntap1", w="28u", l="1u"), s, x0 + 1.1, y0 + 14.9)
    side_rect("nwell", s, x0 + 1.1, y0 + 13.0, x0 + 29.1, y0 + 14.9)
    side_rect("m2", s, x0, y0 + 14.2, strip(34) + 0.3, y0 + 15.9)
    for step in range(13):
        side_via(s, x0 + 2.1 + 2.2 * step, y0 + 15.4, "m1", "m2", pad=0.29)
    for u in (SIDE + 20.0, SIDE + 31.0, SIDE + 42.0):
        side_via(s, u, y0 + 15.4, "m2", "m4")
        side_wire("m4", s, [(u, y0 + 15.4), (u, VDD_Y)], 0.6)

    # Cf across o (top plate) and d
    place(pcell("cmim", w="11.5u", l="11.5u"), s, SIDE + 18.0, 22.0)
    side_via(s, O_RISER, 27.75, "m2", "tm1")
    side_wire("tm1", s, [(O_RISER, 27.75), (SIDE + 19.0, 27.75)], 1.64)
    side_via(s, D_RISER, 23.0, "m4", "m5")
    side_wire("m5", s, [(D_RISER, 23.0), (SIDE + 18.0, 23.0)], 0.6)

    # Rf between two dummy stripes tied to gnd
    rf_y = 23.0
    for u in (SIDE + 32.0, SIDE + 35.0, SIDE + 38.0):
        place(pcell("rppd", w="2u", l="8.25u", b="0"), s, u, rf_y)
    bottom, top_end = rf_y - 0.28, rf_y + 8.53
    side_via(s, SIDE + 36.0, top_end, "m1", "m3")
    side_wire("m3", s, [(SIDE + 36.0, top_end), (O_RISER, top_end)])
    side_via(s, O_RISER, top_end, "m2", "m3")
    side_via(s, SIDE + 36.0, bottom, "m1", "m4")
    side_wire("m4", s, [(SIDE + 36.0, bottom), (D_RISER, bottom)])
    for u in (SIDE + 33.0, SIDE + 39.0):
        side_via(s, u, top_end, "m1", "m2")
        side_via(s, u, bottom, "m1", "m2")
        side_wire("m2", s, [(u, top_end), (u, GND_RAIL)])
        side_via(s, u, GND_RAIL, "m1", "m2")

    # follower and its collector diode
    follower = transistor(s, FOLLOWER, 14.5, tie_side=1)
    diode = transistor(s, DIODE, 14.5, tie_side=-1)
    for u in (FOLLOWER, DIODE):
        side_wire("m1", s, [(u, 14.5 - 2.78), (u, GND_RAIL)])
    side_wire("m1", s, [(FOLLOWER - STRIP, follower["base"]), (SIDE + 17.4, follower["base"])], 0.24)
    side_via(s, SIDE + 17.4, follower["base"], "m1", "m2")
    side_wire("m2", s, [(SIDE + 17.4, follower["base"]), (O_RISER, follower["base"])])
    for y in (diode["collector"], diode["base"]):
        side_wire("m1", s, [(DIODE + STRIP - 0.2, y), (SIDE + 29.5, y)], 0.24)
    side_wire("m1", s, [(SIDE + 29.5, diode["base"]), (SIDE + 29.5, diode["collector"])])
    side_via(s, SIDE + 29.5, diode["base"], "m1", "m3")
    side_wire("m3", s, [(SIDE + 29.5, diode["base"]), (SIDE + 29.5, 12.6), (SIDE + 46.5, 12.6), (SIDE + 46.5, y0 + 14.6)])
    side_via(s, SIDE + 46.5, y0 + 14.6, "m2", "m3")
    emitter_tap(s, DIODE, 14.5, "m3")
    collector_tap(s, FOLLOWER, follower["collector"], 1)
    side_wire("m3", s, [(DIODE, 14.5), (SIDE + 24.0, 14.5), (SIDE + 24.0, follower["collector"]), (FOLLOWER + TAP, follower["collector"])])
    emitter_tap(s, FOLLOWER, 14.5, "m4")
    side_wire("m4", s, [(FOLLOWER, 14.5), (FOLLOWER, 19.5), (EDGE, 19.5)])
    label("m4", if_pin, s * EDGE, 19.5)

    # follower pull-down
    place(pcell("rppd", w="1u", l="10u", b="0"), s, SIDE + 42.5, 11.0)
    side_via(s, SIDE + 43.0, 11.0 + 10.28, "m1", "m4")
    side_wire("m4", s, [(SIDE + 43.0, 19.5), (SIDE + 43.0, 11.0 + 10.28)])
    side_wire("m1", s, [(SIDE + 43.0, 11.0 - 0.28), (SIDE + 43.0, GND_RAIL)])

    # CB base decoupling beside the n half of the array, fed on TopMetal1 from the vb rail
    # Its plates keep 6.8 um from the en buses, which the static plate would load.
    place(pcell("cmim", w="36u", l="36u"), s, 14.6, -45.0)
    side_via(s, SPINE, -20.0, "m1", "m5")
    side_wire("m2", s, [(0, VB_Y), (32.6, VB_Y)])
    side_via(s, 32.6, VB_Y, "m2", "tm1")
    side_wire("tm1", s, [(32.6, VB_Y), (32.6, -44.0)], 1.64)


draw_core(-1, ("lo_ip", "lo_in"), "if_i")
draw_core(1, ("lo_qp", "lo_qn"), "if_q")
label("m1", "gnd", -SPINE, 0)

layout.write(OUTPUT)
