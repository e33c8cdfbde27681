# iq_core layout: both mixer cores around one shared CB array, run by `make layout`
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
drawing = Drawing("iq_core", os.path.join(ROOT, "build", "gds", "iq_core.gds"))
rect, wire, via, label, pcell = drawing.rect, drawing.wire, drawing.via, drawing.label, drawing.pcell


# drawing helpers, in um; s = -1 draws the I side (x < 0), s = +1 the Q side

def side_rect(layer, s, u1, y1, u2, y2):
    rect(layer, s * u1, y1, s * u2, y2)


def side_wire(layer, s, points, width=0.3):
    wire(layer, [(s * u, y) for u, y in points], width)


def side_via(s, u, y, low, high, pad=0.39):
    via(s * u, y, low, high, pad)


def placement(s, u, y, flip=False, turn=False):
    """Local (lx, ly) lands on (s * (u + lx), y +- ly), or with turn on (s * (u + ly), y + lx)."""
    if turn:
        rotation = db.DTrans.M45 if s > 0 else db.DTrans.R90
    elif s > 0:
        rotation = db.DTrans.M0 if flip else db.DTrans.R0
    else:
        rotation = db.DTrans.R180 if flip else db.DTrans.M90
    return db.DCplxTrans(db.DTrans(rotation, db.DVector(s * u, y)))


def place(cell, s, u, y, flip=False, turn=False):
    drawing.insert(cell, placement(s, u, y, flip, turn))


# thick-oxide MOS from the kit's PCells
# Fingers are drawn upright from (u, y): diffusion strip k sits at u + 0.15 + 0.88 k and
# gate g at u + 0.59 + 0.88 g. A turned device runs its channel up the page instead.

def mosfet(kind, s, u, y, w, l, ng=1, turn=False):
    place(pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng)), s, u, y, turn=turn)


def strip_at(u, k):
    return u + 0.15 + 0.88 * k


def gate_at(u, g):
    return u + 0.59 + 0.88 * g


def gate_bar(s, u, y_edge, ng, side):
    """Poly bar, contacts and Metal1 across all gates, past the diffusion edge at y_edge (side = +1 above)."""
    y = y_edge + side * 0.33
    x1, x2 = gate_at(u, 0) - 0.25, gate_at(u, ng - 1) + 0.25
    side_rect("poly", s, x1, y - 0.15, x2, y + 0.15)
    for g in range(ng):
        side_rect("cont", s, gate_at(u, g) - 0.08, y - 0.08, gate_at(u, g) + 0.08, y + 0.08)
    side_rect("m1", s, x1, y - 0.13, x2, y + 0.13)
    return y


def poly_contact(s, u, y, width=0.34, height=0.5):
    """Contact on a poly shape drawn by the caller, with a Metal1 pad and a Via1 to Metal2."""
    side_rect("cont", s, u - 0.08, y - 0.08, u + 0.08, y + 0.08)
    side_rect("m1", s, u - width / 2, y - height / 2, u + width / 2, y + height / 2)
    side_via(s, u, y, "m1", "m2", pad=0.29)


# kit npn13G2, copied from the fixed cells of the PDK

npn = drawing.kit_cell("npn13G2")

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
BUS = 7.2               # tailp and tailn buses on Metal4, one each side of the array
FAR_TAP = 2.1           # collector taps that cross the other column, off the row's middle
RPPD = 8.5              # inner edge of the degeneration resistors
RCB_L = 2.48            # degeneration resistor length
RF_RAIL = 11.8          # rfp and rfn rails on Metal2
LO_Y = 1.2              # LO lines at +-LO_Y on Metal3
TOP_Y = ROW0 + PITCH * (ROWS - 1) + 6.6
BAR_Y = TOP_Y - 1.0     # rfp bar (rfn at -BAR_Y) on Metal3
GND_BAR = BAR_Y - 1.4   # gnd bars across the array on Metal1
VDD_Y = TOP_Y + 5.2     # vdd rail on Metal4, above the hold devices
EN_Y = TOP_Y + 6.3      # en rail on Metal4, shared by both cores
SIDE = 13.4             # the side blocks start this far beyond the quad's outer column
O_RISER = SIDE + 14.0   # o up to the load on Metal2
D_RISER = SIDE + 14.6   # d up to the load on Metal4
SPINE = SIDE + 15.3     # gnd spine of each side on Metal1
GND_RAIL = 9.6          # gnd rail under the IF blocks on Metal1
EDGE = SIDE + 48.6      # pins of the side blocks
FOLLOWER = SIDE + 20.0  # IF follower
DIODE = SIDE + 27.1     # follower's collector diode
SINK = SPINE + 0.6      # emitter-node sinks, drain end, on the tail rows
SINK_GATE = SINK + 25.0 # their gate contacts and the hold riser on Metal2
SINK_GND = SINK + 26.8  # gnd line on Metal1 from their sources down to xhdn

# CB array
# We draw the array as a two-column checkerboard. Every row holds one I and one Q
# unit, and the rows alternate which of them takes the left column, so both channels
# share the array's centroid in x and y. The p units sit above the quads and the n
# units below, so each of tailp and tailn runs on its own side and only over one
# half of the array. A single column would double that run, and a common-centroid
# block would take each channel's wiring across the other's. I units stand upright
# and Q units upside down, so that the collector taps of a row never cross each other.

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

    # tailp or tailn buses of both channels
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


# power-down floorplan, in um
# The enable logic, the switch and the holds fill the column between the CB array's
# rf rails and the load's risers, more than 5 um from the tailp and tailn buses.
HOLD_Y = 8.6            # holds and xfdn stand on the quad ring from here
HOLD_D, HOLD_O = 13.2, 14.5
GND_TRUNK = 16.4
FDN = 17.8
TRACK_VDD, TRACK_EN, TRACK_ENB, TRACK_ENL = 18.05, 19.0, 19.65, 20.3   # Metal3 up the column
CELL_N = 9.0            # inverter NMOS row, PMOS 2.4 um higher
FUP, INV, LATE = 20.0, 22.0, 24.0
SWITCH = 20.5           # diode-connection switch, NMOS below and PMOS above on shared strips
SWITCH_N, SWITCH_P = 24.0, 31.1
GOFF, GOFF_Y = 17.9, 34.67      # gate pull-up, left of the switch under the vdd track
MIRROR_Y = 36.0
G_Y = MIRROR_Y - 0.33   # mirror gate bar, and g on Metal3 to the switch
O_HOLD_Y, D_HOLD_Y = 58.2, 59.13
FSW_Y = 8.75            # fsw under the follower to xfsw and xfcoff on Metal3
FSW, FSW_Y0 = SIDE + 34.2, 11.0
FCOFF, FCOFF_Y0 = SIDE + 31.1, 14.0
ENB_CAP, ENB_CAP_Y = 14.0, 45.5     # enb capacitor over the holds, short of their o and d taps
PULL_UP, PULL_UP_Y = SINK + 28.9, -58.4         # xhup, turned, beside the base decoupling
PULL_UP_TIE = PULL_UP + 1.5                     # its NWell ties under the vdd riser
PULL_DOWN, PULL_DOWN_Y = SINK_GATE - 0.15, -57.0  # xhdn, drain strip under the hold riser


def inverter(s, u, p_width, nmos=True):
    """A 1 um NMOS at CELL_N and a PMOS above it on one poly gate, drains joined."""
    p_bottom = CELL_N + 2.4
    if nmos:
        mosfet("nmosHV", s, u, CELL_N, 1, 0.5)
        side_rect("m1", s, strip_at(u, 0) - 0.08, 7.0, strip_at(u, 0) + 0.08, CELL_N)
    mosfet("pmosHV", s, u, p_bottom, p_width, 0.5)
    side_rect("poly", s, gate_at(u, 0) - 0.25, CELL_N + 1.0, gate_at(u, 0) + 0.25, p_bottom)
    poly_contact(s, gate_at(u, 0), CELL_N + 1.7, width=0.32)
    side_rect("m1", s, strip_at(u, 1) - 0.08, CELL_N if nmos else p_bottom, strip_at(u, 1) + 0.08, p_bottom + p_width)
    side_rect("m1", s, strip_at(u, 0) - 0.08, p_bottom + p_width, strip_at(u, 0) + 0.08, CELL_N + 6.0)


def draw_power_down(s):
    """Enable inverters, the mirror's diode-connection switch, gate pull-up and the d and o holds."""

    # holds on d and o
    # The 50 um channels are drawn turned, standing on the quad ring, which takes
    # their sources. Their drains reach o and d above the top of the load.
    length = 50.68
    for u in (HOLD_D, HOLD_O):
        mosfet("nmosHV", s, u, HOLD_Y, 0.5, 50, turn=True)
        side_rect("m1", s, u, 7.0, u + 0.5, HOLD_Y + 0.23)
    side_rect("poly", s, HOLD_D + 0.6, 12.2, HOLD_O - 0.1, 12.8)
    poly_contact(s, (HOLD_D + HOLD_O + 0.5) / 2, 12.5)
    side_via(s, HOLD_D + 0.25, D_HOLD_Y, "m1", "m4")
    side_wire("m4", s, [(HOLD_D + 0.25, D_HOLD_Y), (D_RISER, D_HOLD_Y), (D_RISER, MIRROR_Y + 13.7)])
    side_rect("m1", s, HOLD_O, O_HOLD_Y - 0.15, HOLD_O + 0.5, HOLD_Y + length - 0.07)
    side_via(s, HOLD_O + 0.25, O_HOLD_Y, "m1", "m2", pad=0.29)
    side_wire("m2", s, [(HOLD_O + 0.25, O_HOLD_Y), (O_RISER, O_HOLD_Y), (O_RISER, MIRROR_Y + 13.05)])

    # gnd trunk with substrate ties for the NMOS devices
    side_wire("m1", s, [(GND_TRUNK, 7.0), (GND_TRUNK, 55.5)])
    for y in (21.5, 39.5, 54.5):
        place(pcell("ptap1", w="1u", l="1u"), s, GND_TRUNK - 0.5, y - 0.5)

    # follower switch driver: xfdn upright, its drain at the bottom
    mosfet("nmosHV", s, FDN, HOLD_Y, 0.5, 20, turn=True)
    top_end = HOLD_Y + 20.68
    side_rect("m1", s, GND_TRUNK - 0.15, top_end - 0.36, FDN + 0.5, top_end - 0.1)
    side_rect("poly", s, FDN + 0.4, 19.7, TRACK_EN + 0.3, 20.3)
    side_rect("cont", s, TRACK_EN - 0.08, 19.92, TRACK_EN + 0.08, 20.08)
    side_via(s, TRACK_EN, 20.0, "m1", "m3")
    side_via(s, FDN + 0.25, FSW_Y, "m1", "m3", pad=0.29)

    # enable inverters and xfup
    # One ThickGateOx region covers the row and the foot of xfdn, because separate
    # regions would sit closer than TGO.e allows. One NWell takes the PMOS, tied to
    # vdd above them.
    inverter(s, FUP, 1.0, nmos=False)
    inverter(s, INV, 2.0)
    inverter(s, LATE, 2.0)
    side_rect("tgo", s, FDN - 0.52, CELL_N - 0.52, LATE + 1.8, CELL_N + 5.02)
    side_rect("nwell", s, FUP - 0.62, CELL_N + 1.78, LATE + 1.8, CELL_N + 6.74)
    place(pcell("ntap1", w="5u", l="1u"), s, FUP, CELL_N + 5.5)
    side_wire("m1", s, [(TRACK_VDD, CELL_N + 6.0), (LATE + 1.18, CELL_N + 6.0)])

    # en to xfdn, xfup, the first inverter and the NMOS switch
    side_wire("m3", s, [(TRACK_EN, CELL_N + 1.7), (TRACK_EN, EN_Y)])
    side_via(s, TRACK_EN, EN_Y, "m3", "m4")
    side_via(s, TRACK_EN, CELL_N + 1.7, "m2", "m3")
    side_wire("m2", s, [(TRACK_EN, CELL_N + 1.7), (gate_at(INV, 0), CELL_N + 1.7)])
    side_via(s, TRACK_EN, SWITCH_N - 0.33, "m2", "m3")
    side_wire("m2", s, [(TRACK_EN, SWITCH_N - 0.33), (strip_at(SWITCH, 1), SWITCH_N - 0.33)])

    # fsw from xfup and xfdn
    side_via(s, strip_at(FUP, 1), CELL_N + 2.65, "m1", "m3", pad=0.29)
    side_wire("m3", s, [(strip_at(FUP, 1), CELL_N + 2.65), (strip_at(FUP, 1), FSW_Y)])
    side_wire("m3", s, [(FDN + 0.25, FSW_Y), (strip_at(FSW, 1), FSW_Y), (strip_at(FSW, 1), FSW_Y0 - 0.33)])

    # enb to the holds, the second inverter and the PMOS switch
    enb_y = CELL_N + 3.5
    side_via(s, strip_at(INV, 1), enb_y, "m1", "m2", pad=0.29)
    side_wire("m2", s, [((HOLD_D + HOLD_O + 0.5) / 2, enb_y), (strip_at(INV, 1), enb_y), (LATE - 0.2, enb_y),
                        (LATE - 0.2, CELL_N + 1.7), (gate_at(LATE, 0), CELL_N + 1.7)])
    side_via(s, TRACK_ENB, enb_y, "m2", "m3")
    side_wire("m3", s, [(TRACK_ENB, enb_y), (TRACK_ENB, SWITCH_P + 10.33)])
    side_via(s, TRACK_ENB, SWITCH_P + 10.33, "m2", "m3")
    side_wire("m2", s, [(TRACK_ENB, SWITCH_P + 10.33), (strip_at(SWITCH, 1), SWITCH_P + 10.33)])

    # enb capacitor: top plate enb on TopMetal1, bottom plate up to the vdd rail
    place(pcell("cmim", w="11.7u", l="11.7u"), s, ENB_CAP, ENB_CAP_Y)
    side_via(s, TRACK_ENB, SWITCH_P + 10.33, "m3", "tm1")
    side_wire("tm1", s, [(TRACK_ENB, SWITCH_P + 10.33), (TRACK_ENB, ENB_CAP_Y + 1.0)], 1.64)
    side_wire("m5", s, [(ENB_CAP + 8.0, ENB_CAP_Y + 11.0), (ENB_CAP + 8.0, VDD_Y)], 0.6)
    side_via(s, ENB_CAP + 8.0, VDD_Y, "m4", "m5")

    # enl to the gate pull-up
    enl_y = CELL_N + 4.2
    side_via(s, strip_at(LATE, 1), enl_y, "m1", "m2", pad=0.29)
    side_wire("m2", s, [(strip_at(LATE, 1), enl_y), (TRACK_ENL, enl_y)])
    side_via(s, TRACK_ENL, enl_y, "m2", "m3")
    side_wire("m3", s, [(TRACK_ENL, enl_y), (TRACK_ENL, GOFF_Y - 0.33)])
    side_via(s, TRACK_ENL, GOFF_Y - 0.33, "m2", "m3")
    side_wire("m2", s, [(TRACK_ENL, GOFF_Y - 0.33), (gate_at(GOFF, 0), GOFF_Y - 0.33)])

    # diode-connection switch: even strips d, odd strips g
    mosfet("nmosHV", s, SWITCH, SWITCH_N, 30, 0.5, ng=6)
    mosfet("pmosHV", s, SWITCH, SWITCH_P, 60, 0.5, ng=6)
    for k in range(7):
        side_rect("m1", s, strip_at(SWITCH, k) - 0.08, SWITCH_N + 5.0, strip_at(SWITCH, k) + 0.08, SWITCH_P)
    bar = gate_bar(s, SWITCH, SWITCH_N, 6, -1)
    side_via(s, strip_at(SWITCH, 1), bar, "m1", "m2", pad=0.29)
    bar = gate_bar(s, SWITCH, SWITCH_P + 10.0, 6, 1)
    side_via(s, strip_at(SWITCH, 1), bar, "m1", "m2", pad=0.29)
    d_y = SWITCH_N + 2.5
    for k in (0, 2, 4, 6):
        side_via(s, strip_at(SWITCH, k), d_y, "m1", "m2", pad=0.29)
    side_wire("m2", s, [(strip_at(SWITCH, 0), d_y), (strip_at(SWITCH, 6), d_y)])
    side_via(s, strip_at(SWITCH, 6), d_y, "m2", "m4")
    side_wire("m4", s, [(strip_at(SWITCH, 6), d_y), (D_RISER, d_y)])

    # g across the switch and to the pull-up on Metal2
    # Metal2 passes under the enable tracks, where g on Metal3 would cross enb.
    for k in (1, 3):
        side_via(s, strip_at(SWITCH, k), G_Y, "m1", "m2", pad=0.29)
    side_via(s, strip_at(SWITCH, 5), G_Y, "m1", "m3", pad=0.29)
    side_wire("m2", s, [(strip_at(GOFF, 1), G_Y), (strip_at(SWITCH, 5), G_Y)])

    # gate pull-up, in the switch's NWell with its tie
    mosfet("pmosHV", s, GOFF, GOFF_Y, 2, 0.5)
    gate_bar(s, GOFF, GOFF_Y, 1, -1)
    side_via(s, gate_at(GOFF, 0), GOFF_Y - 0.33, "m1", "m2", pad=0.29)
    side_via(s, strip_at(GOFF, 1), G_Y, "m1", "m2", pad=0.29)
    side_via(s, TRACK_VDD, GOFF_Y + 1.55, "m1", "m3", pad=0.29)
    side_rect("nwell", s, GOFF - 0.62, SWITCH_P - 0.62, SWITCH + 6.2, SWITCH_P + 10.62)
    # One ThickGateOx takes the pull-up and the switch, because their own regions would sit closer than TGO.e allows.
    side_rect("tgo", s, GOFF + 1.5, GOFF_Y - 0.62, SWITCH, GOFF_Y + 2.62)
    place(pcell("ntap1", w="1u", l="2u"), s, TRACK_VDD - 0.5, 38.3)
    side_via(s, TRACK_VDD, 39.3, "m1", "m3")

    # vdd down the column
    side_via(s, TRACK_VDD, VDD_Y, "m3", "m4")
    side_wire("m3", s, [(TRACK_VDD, CELL_N + 6.0), (TRACK_VDD, VDD_Y)])
    side_via(s, TRACK_VDD, CELL_N + 6.0, "m1", "m3")


def draw_follower_switch(s):
    """xfsw between vdd and the collector diode, and xfcoff on the follower's collector."""

    # xfsw: outer strips vdd, middle strip fa, gate bar below
    mosfet("pmosHV", s, FSW, FSW_Y0, 20, 0.5, ng=2)
    gate_bar(s, FSW, FSW_Y0, 2, -1)
    side_via(s, strip_at(FSW, 1), FSW_Y0 - 0.33, "m1", "m3", pad=0.29)
    side_via(s, strip_at(FSW, 1), 14.5 + BASE_Y, "m1", "m3", pad=0.29)
    side_wire("m3", s, [(SIDE + 29.5, 14.5 + BASE_Y), (strip_at(FSW, 1), 14.5 + BASE_Y)])
    for k in (0, 2):
        side_rect("m1", s, strip_at(FSW, k) - 0.08, FSW_Y0 + 10.0, strip_at(FSW, k) + 0.08, FSW_Y0 + 10.5)
    tie = FSW + 3.4
    side_rect("m1", s, strip_at(FSW, 0) - 0.08, FSW_Y0 + 10.2, tie + 0.9, FSW_Y0 + 10.5)
    place(pcell("ntap1", w="1u", l="4u"), s, tie, FSW_Y0 + 4.0)
    side_rect("m1", s, tie + 0.1, FSW_Y0 + 7.8, tie + 0.9, FSW_Y0 + 10.5)
    side_rect("nwell", s, FSW - 0.62, FSW_Y0 - 0.62, tie + 1.24, FSW_Y0 + 10.62)

    # vdd from the mirror's supply bar, around Rf and the pull-down's top contact
    vdd_y = FSW_Y0 + 10.35
    side_via(s, tie + 0.5, vdd_y, "m1", "m3")
    side_wire("m3", s, [(tie + 0.5, vdd_y), (SIDE + 41.1, vdd_y), (SIDE + 41.1, MIRROR_Y - 1.5),
                        (SIDE + 46.5, MIRROR_Y - 1.5), (SIDE + 46.5, MIRROR_Y + 14.6)])
    side_via(s, SIDE + 46.5, MIRROR_Y + 14.6, "m2", "m3")

    # xfcoff: fc on the strip away from the diode, gate contact on a poly tab
    mosfet("nmosHV", s, FCOFF, FCOFF_Y0, 1, 0.5)
    side_rect("m1", s, strip_at(FCOFF, 0) - 0.08, GND_RAIL, strip_at(FCOFF, 0) + 0.08, FCOFF_Y0)
    side_via(s, strip_at(FCOFF, 1), 14.5, "m1", "m3", pad=0.29)
    side_wire("m3", s, [(DIODE, 14.5), (strip_at(FCOFF, 1), 14.5)])
    tab = FCOFF - 0.32
    side_rect("poly", s, tab - 0.15, FCOFF_Y0 + 1.18, gate_at(FCOFF, 0) + 0.25, FCOFF_Y0 + 1.5)
    poly_contact(s, tab, FCOFF_Y0 + 1.35, width=0.3)
    side_wire("m2", s, [(tab, FCOFF_Y0 + 1.35), (tab, FSW_Y)])
    side_via(s, tab, FSW_Y, "m2", "m3")


def draw_sinks(s):
    """xsinkp and xsinkn beyond the gnd spine, each level with its own tail row, and xhup and xhdn on their gates."""
    # The drains take the tail rows on short Metal3 stubs, because every fF on
    # tailp or tailn turns LO amplitude into IF phase. Gates and sources sit at
    # the far end, and hold stays beyond them.
    for half in (1, -1):
        y = half * QUAD_ROW
        place(pcell("nmosHV", w="0.5u", l="25u", ng="1"), s, SINK, y - half * 0.25, flip=half < 0)
        side_wire("m3", s, [(QUAD_COLUMNS[3], y), (SINK + 0.15, y)])
        side_via(s, SINK + 0.15, y, "m1", "m3", pad=0.29)

        # gate tab to the hold riser
        side_rect("poly", s, SINK_GATE - 0.36, y + half * 0.43, SINK + 25.34, y + half * 1.03)
        poly_contact(s, SINK_GATE, y + half * 0.73)

        # source and a substrate tie to the gnd spine
        place(pcell("ptap1", w="1u", l="1u"), s, SINK + 26.3, y - half * 0.5, flip=half < 0)
        side_rect("m1", s, SINK + 25.45, y - 0.13, SINK_GND, y + 0.13)
        side_wire("m1", s, [(SINK_GND, y), (SINK_GND, half * 6.5), (SPINE, half * 6.5)])

    # hold riser and gnd line down to xhdn
    side_wire("m2", s, [(SINK_GATE, QUAD_ROW + 0.73), (SINK_GATE, PULL_DOWN_Y + 0.5)])
    side_wire("m1", s, [(SINK_GND, -6.5), (SINK_GND, PULL_DOWN_Y + 0.5)])

    # xhup: drain strip on top to hold, source strip at the bottom to vdd
    drain_y = PULL_UP_Y + 50.53
    mosfet("pmosHV", s, PULL_UP, PULL_UP_Y, 0.5, 50, turn=True)
    side_via(s, PULL_UP + 0.25, drain_y, "m1", "m2", pad=0.29)
    side_wire("m2", s, [(PULL_UP + 0.25, drain_y), (SINK_GATE, drain_y)])
    side_rect("m1", s, PULL_UP, PULL_UP_Y + 0.02, PULL_UP_TIE + 0.5, PULL_UP_Y + 0.28)
    side_rect("poly", s, SINK_GND - 0.25, -30.3, PULL_UP - 0.1, -29.7)
    side_rect("cont", s, SINK_GND - 0.08, -30.08, SINK_GND + 0.08, -29.92)

    # NWell ties along the channel, which is longer than the 20 um latch-up reach
    # The NWell reaches 0.7 um past the ties, so that the buried layer generated
    # in it covers theirs and leaves no notch under NBL.a.
    for y in (PULL_UP_Y - 0.35, -33.5, -13.5):
        place(pcell("ntap1", w="1u", l="1u"), s, PULL_UP_TIE, y)
        side_via(s, PULL_UP_TIE + 0.5, y + 0.5, "m1", "m2", pad=0.29)
    side_rect("nwell", s, PULL_UP - 0.62, PULL_UP_Y - 0.62, PULL_UP_TIE + 1.7, drain_y + 0.77)

    # vdd from the follower switch's supply wire, around the hold riser
    side_via(s, SINK_GATE, FSW_Y0 + 10.35, "m2", "m3")
    side_wire("m2", s, [(SINK_GATE, FSW_Y0 + 10.35), (SINK_GATE, 8.0), (PULL_UP_TIE + 0.5, 8.0),
                        (PULL_UP_TIE + 0.5, PULL_UP_Y + 0.15)])

    # xhdn: drain on the hold riser, source to the gnd line, gate below to vb
    mosfet("nmosHV", s, PULL_DOWN, PULL_DOWN_Y, 1, 1)
    side_via(s, SINK_GATE, PULL_DOWN_Y + 0.5, "m1", "m2", pad=0.29)
    side_rect("m1", s, PULL_DOWN + 1.45, PULL_DOWN_Y, SINK_GND + 0.15, PULL_DOWN_Y + 1.0)
    place(pcell("ptap1", w="1u", l="1u"), s, SINK + 26.3, PULL_DOWN_Y + 2.0)
    side_rect("poly", s, PULL_DOWN + 0.34, PULL_DOWN_Y - 0.8, PULL_DOWN + 1.34, PULL_DOWN_Y)
    poly_contact(s, PULL_DOWN + 0.84, PULL_DOWN_Y - 0.5)
    side_wire("m2", s, [(PULL_DOWN + 0.84, PULL_DOWN_Y - 0.5), (PULL_DOWN + 0.84, VB_Y), (32.6, VB_Y)])


def draw_core(s, lo_pins, if_pin):
    """The quad, load, feedback, follower, power-down and base decoupling of one channel, mirrored by s."""

    # switching quad
    # Each device is two units, and the four columns run d, o, o, d from the axis, so
    # that each base net holds the middle of one row and the ends of the other. The
    # emitter rows face the tailp and tailn buses. Every base reaches the LO lines in
    # the middle on Metal2, and each LO line takes two bases from under the other line.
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
    # vdd, and the 16 drain strips between them alternate d, o, o, d. The gate bar
    # is g, which runs to the diode-connection switch on Metal3.
    x0, y0 = SIDE + 16.5, MIRROR_Y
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
    side_via(s, gate(2), G_Y, "m1", "m3", pad=0.29)
    side_wire("m3", s, [(gate(2), G_Y), (strip_at(SWITCH, 5), G_Y)])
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

    draw_power_down(s)
    draw_follower_switch(s)
    draw_sinks(s)

    # CB base decoupling beside the n half of the array, fed on TopMetal1 from the vb rail
    # Its plates keep 6.8 um from the tailn buses, which the static plate would load.
    place(pcell("cmim", w="36u", l="36u"), s, 14.6, -45.0)
    side_via(s, SPINE, -20.0, "m1", "m5")
    side_wire("m2", s, [(0, VB_Y), (32.6, VB_Y)])
    side_via(s, 32.6, VB_Y, "m2", "tm1")
    side_wire("tm1", s, [(32.6, VB_Y), (32.6, -44.0)], 1.64)


wire("m4", [(-TRACK_EN, EN_Y), (TRACK_EN, EN_Y)])
label("m4", "en", 0, EN_Y)
draw_core(-1, ("lo_ip", "lo_in"), "if_i")
draw_core(1, ("lo_qp", "lo_qn"), "if_q")
label("m1", "gnd", -SPINE, 0)

drawing.write()
