# bias layout: mirrors, load replica, divider, start-up timer and power-down, run by `make layout`
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
drawing = Drawing("bias", os.path.join(ROOT, "build", "gds", "bias.gds"))
top, rect, wire, via, label, pcell = drawing.top, drawing.rect, drawing.wire, drawing.via, drawing.label, drawing.pcell


# drawing helpers of this cell, in um

def um(value):
    return f"{round(value, 4):g}u"


def place(cell, x, y, f=1):
    rotation = db.DTrans.R0 if f > 0 else db.DTrans.M0
    drawing.insert(cell, db.DCplxTrans(db.DTrans(rotation, db.DVector(x, y))))


npn_cell = drawing.kit_cell("npn13G2")


# floorplan
# Four device rows face two track bundles. Rows a and c sit above their bundle and
# rows b and d hang below it, so every pin leaves its device towards the bundle:
# Metal1 or Metal2 stubs run to Metal3 tracks, one per net and row, and nets that
# appear in more than one row are joined by Metal2 spines right of the rows.

PITCH = 0.75
TRACKS = {
    "a": ["replica", "ct_i", "ct_q", "nref", "tmr", "cas", "enb", "holdb", "en_core", "en", "enf", "doff", "don",
          "casm", "vb", "iref", "tap", "coff", "vbs", "vdd", "gnd"],
    "b": ["nref", "tap", "coll", "replica", "cas", "vb", "iref", "en_core", "divm", "don", "divmw", "holdb", "divb",
          "divbw", "ct_i", "ct_q", "enb", "doff"],
    "c": ["ct_i", "tap", "iref", "degref", "coll", "degcopy", "ct_q", "casm", "enb"],
    "d": ["gnd", "vdd", "replica", "divm", "tap", "divb", "divmw", "divbw", "ct_i", "vlo_i", "ct_q", "vlo_q"],
}


def bundle_span(upper, lower):
    return 3.4 + (len(TRACKS[upper]) + len(TRACKS[lower]) - 2) * PITCH


Y_D = 66.0
Y_C = Y_D + bundle_span("c", "d")
RAIL = Y_C + 7.3        # gnd rail between rows b and c, a ptap1 1 um tall
Y_B = RAIL + 7.0
Y_A = Y_B + bundle_span("a", "b")
ROWS = {"a": (Y_A, 1), "b": (Y_B, -1), "c": (Y_C, 1), "d": (Y_D, -1)}
FAR = {"a": 7.4, "b": 6.0, "c": 7.3}    # rails on the far side of the rows, from the row's edge

drops = {}


def gy(row, ly):
    y0, f = ROWS[row]
    return y0 + f * ly


def track_y(row, net):
    y0, f = ROWS[row]
    return y0 - f * (1.2 + TRACKS[row].index(net) * PITCH)


def stub(row, net, x, y, layer="m1"):
    wire(layer, [(x, y), (x, track_y(row, net))], 0.16 if layer == "m1" else 0.2)
    drops.setdefault((row, net), []).append((x, layer))


def to_rail(row, x, ly, width=0.16):
    wire("m1", [(x, gy(row, ly)), (x, gy(row, FAR[row] + 0.5))], width)


# MOS from the kit's PCells
# Strips and gates carry one net each. Strips on the row's supply run away from
# the bundle to the tap bar, the others to their tracks. Each run of equal gates
# shares a poly bar on the bundle side, contacted at its first gate. A supply gate
# with a supply strip outside it is a dummy and is strapped to that strip.

def mos(row, x, model, finger, length, strips, gates, supply):
    ng = len(gates)
    place(pcell(model, w=um(finger * ng), l=um(length), ng=str(ng)), x, ROWS[row][0], ROWS[row][1])
    pitch = length + 0.38
    for k, net in enumerate(strips):
        sx = x + 0.15 + k * pitch
        if net == supply:
            to_rail(row, sx, finger / 2)
        if net is not None and not (net == supply and net in ("vdd", "gnd")):
            stub(row, net, sx, gy(row, 0.2))
    start = 0
    while start < ng:
        end = start
        while end + 1 < ng and gates[end + 1] == gates[start]:
            end += 1
        net = gates[start]
        left = x + 0.34 + start * pitch
        rect("poly", left, gy(row, -0.48), x + 0.34 + end * pitch + length, gy(row, -0.18))
        c = left + length / 2
        rect("cont", c - 0.08, gy(row, -0.41), c + 0.08, gy(row, -0.25))
        rect("m1", c - 0.13, gy(row, -0.46), c + 0.13, gy(row, -0.2))
        k = 0 if start == 0 else end + 1
        if net == supply and strips[k] == supply:
            sx = x + 0.15 + k * pitch
            rect("m1", sx - 0.08, gy(row, -0.46), c, gy(row, -0.2))
            rect("m1", sx - 0.08, gy(row, -0.46), sx + 0.08, gy(row, 0.1))
        else:
            stub(row, net, c, gy(row, -0.33))
        start = end + 1
    return x + 0.3 + ng * pitch


def mos_group(row, x, devices, supply, tap=True, gap=1.0):
    """Devices side by side under one thick-oxide marker, and for PMOS one NWell and its ntap1."""
    pmos = devices[0][0] == "pmosHV"
    start, tallest = x, 0
    for model, finger, length, strips, gates in devices:
        end = mos(row, x, model, finger, length, strips, gates, supply)
        x = end + gap
        tallest = max(tallest, finger)
    margin = (0.62, 0.62) if pmos else (0.27, 0.52)
    rect("tgo", start - margin[0], gy(row, -margin[1]), end + margin[0], gy(row, tallest + margin[1]))
    if tap:
        place(pcell("ntap1" if pmos else "ptap1", w=um(end - start), l="1u"), start, gy(row, FAR[row]), ROWS[row][1])
    if pmos:
        rect("nwell", start - 0.62, gy(row, -0.62), end + 0.62, gy(row, FAR[row] + 1.24))
    return start, end


# npn13G2 from the kit's fixed cells, emitter at the origin
# The p+ ring is contacted on top and bottom. Terminals on gnd drop onto the
# bottom ring, the others leave on Metal2 for their tracks.

NPN_PITCH = 6.7
NPN_Y = 3.1             # emitter above the row's edge


def npn(row, x, collector, base, emitter):
    y = gy(row, NPN_Y)
    place(npn_cell, x, y)
    for step in range(16):
        lx = x - 2.9 + 0.376 * step
        rect("cont", lx, y + 3.15, lx + 0.16, y + 3.31)
        rect("cont", lx, y - 2.86, lx + 0.16, y - 2.70)
    rect("m1", x - 2.95, y + 3.08, x + 2.95, y + 3.38)
    for net, lx, ly, end in ((collector, 1.45, 1.13, 0.9), (base, -1.45, -1.14, -0.9), (emitter, 0, 0, 0)):
        if lx:
            rect("m1", x + end, y + ly - 0.12, x + lx + 0.145 * (1 if lx > 0 else -1), y + ly + 0.12)
            via(x + lx, y + ly, "m1", "m2", pad=0.29)
        if net == "gnd":
            wire("m2", [(x + lx, y + ly), (x + lx, y - 2.78)], 0.29)
            via(x + lx, y - 2.78, "m1", "m2", pad=0.29)
        else:
            stub(row, net, x + lx, y + ly, "m2")


# rppd from the kit's PCells, body from 0.6 um past the row's edge
# The near head goes to its track on Metal1 and the far head comes back over the
# body on Metal2, a quarter width in from the other side. A dummy is shorted by
# Metal1 over its body.

def rppd(row, x, width, length, near, far, dummy=False):
    place(pcell("rppd", w=um(width), l=um(length), b="0"), x, gy(row, 0.6), ROWS[row][1])
    near_y, far_y = 0.32, 0.6 + length + 0.28
    if dummy:
        rect("m1", x + 0.02, gy(row, near_y - 0.15), x + width - 0.02, gy(row, far_y + 0.15))
    if near:
        stub(row, near, x + 0.75 * width, gy(row, near_y))
    if far == "gnd":
        to_rail(row, x + width / 2, far_y, 0.6)
    elif far and not dummy:
        via(x + 0.25 * width, gy(row, far_y), "m1", "m2", pad=0.29)
        stub(row, far, x + 0.25 * width, gy(row, far_y), "m2")
    return x + width


# cap_cmim from the kit's PCells, MIM from base um past the row's edge
# The top plate reaches its track on a TopMetal1 tab and the bottom plate on a
# Metal5 tab. Both may cross the row's devices.

def plate_tab(row, x, start, net):
    wire("m5", [(x, gy(row, start)), (x, track_y(row, net))], 1.0)
    via(x, track_y(row, net), "m3", "m5")
    drops.setdefault((row, net), []).append((x, None))


def cmim(row, x, size, net, plate, base=1.6):
    place(pcell("cmim", w=um(size), l=um(size)), x, gy(row, base), ROWS[row][1])
    tab = x + 0.3 * size
    wire("tm1", [(tab, gy(row, base + 1.4)), (tab, track_y(row, net))], 1.64)
    via(tab, track_y(row, net), "m3", "tm1")
    drops.setdefault((row, net), []).append((tab, None))
    plate_tab(row, x + 0.8 * size, base - 0.3, plate)
    return x + size


# Two caps on one top net, the larger behind the smaller: their top plates are
# joined on TopMetal1, and the far bottom plate passes the near cap on Metal5.

def cmim_pair(row, x, near, far, net, near_plate, far_plate):
    cmim(row, x, near, net, near_plate)
    base = 1.6 + near + 2.0
    place(pcell("cmim", w=um(far), l=um(far)), x, gy(row, base), ROWS[row][1])
    tab = x + 0.3 * near
    wire("tm1", [(tab, gy(row, base - 3.0)), (tab, gy(row, base + 1.0))], 1.64)
    plate_tab(row, x + near + 1.7, base + 1.0, far_plate)
    return x + far


# row a: PMOS mirrors on the replica gate, cascode and logic PMOS, NMOS logic, capacitors beyond the rail
# xprep takes eight fingers and each of xpsi, xpsq and xpsn two, all 6.25 um
# wide, between dummy fingers on vdd. xptmr has its own fingers at a fifth of
# the width, again between dummies.

mirror = ["vdd", "vdd"] + ["replica", "vdd"] * 4 + ["ct_i", "vdd", "ct_q", "vdd", "nref", "vdd", "vdd"]
pmos_devices = [
    ("pmosHV", 6.25, 0.5, mirror, ["vdd"] + ["replica"] * 14 + ["vdd"]),
    ("pmosHV", 1.25, 0.5, ["vdd", "vdd", "tmr", "vdd", "vdd"], ["vdd", "replica", "replica", "vdd"]),
    ("pmosHV", 0.5, 4.0, ["vdd", "cas"], ["enb"]),
    ("pmosHV", 1.0, 0.5, ["vdd", "holdb"], ["tmr"]),
    ("pmosHV", 2.0, 0.5, ["vdd", "en_core"], ["holdb"]),
    ("pmosHV", 0.5, 2.0, ["vdd", "enb"], ["en"]),
    ("pmosHV", 2.0, 0.5, ["vdd", "enf"], ["enb"]),
    ("pmosHV", 2.0, 0.5, ["vdd", None, "doff"], ["enf", "en_core"]),     # xnorp1 and xnorp2
    ("pmosHV", 2.0, 0.5, ["vdd", "don"], ["doff"]),
    ("pmosHV", 2.0, 0.5, ["vdd", "replica"], ["don"]),
    ("pmosHV", 1.0, 0.5, ["tmr", "gnd"], ["vdd"]),                       # xtdis
    ("pmosHV", 0.5, 4.0, ["vdd", "coff"], ["en_core"]),                  # xcoffp, next to its NMOS
]
start, end = mos_group("a", 0.5, pmos_devices, "vdd")
label("m1", "vdd", start + 0.5, gy("a", FAR["a"] + 0.5))

# vdd track, fed from the first dummy strip
stub("a", "vdd", start + 0.15, gy("a", 0.2))

# xdcp sits in its own NWell, tied to its source cas
start, end = mos_group("a", end + 3.5, [("pmosHV", 1.0, 0.5, ["cas", "casm"], ["casm"])], "cas")

# The timer's stack and coff's NMOS come first, next to xcoffp, so that coff and vbs stay short.
nmos_logic = [
    ("nmosHV", 5.0, 0.5, ["gnd", "vbs"] * 4 + ["gnd"], ["vb"] * 8),    # xvbs
    ("nmosHV", 4.0, 0.5, ["vbs", "tmr"], ["coff"]),
    ("nmosHV", 2.0, 0.5, ["gnd", "coff"], ["en_core"]),
    ("nmosHV", 0.5, 4.0, ["vb", "gnd"], ["holdb"]),
    ("nmosHV", 4.0, 0.5, ["tmr", "gnd"], ["enb"]),
    ("nmosHV", 4.0, 0.5, ["holdb", "gnd"], ["tmr"]),
    ("nmosHV", 1.0, 0.5, ["en_core", "gnd"], ["holdb"]),
    ("nmosHV", 1.0, 0.5, ["enb", "gnd"], ["en"]),
    ("nmosHV", 1.0, 0.5, ["enf", "gnd"], ["enb"]),
    ("nmosHV", 1.0, 0.5, ["doff", "gnd", "doff"], ["enf", "en_core"]),   # xnorn1 and xnorn2
    ("nmosHV", 1.0, 0.5, ["don", "gnd"], ["doff"]),
    ("nmosHV", 1.0, 0.5, ["cas", "gnd"], ["enb"]),
    ("nmosHV", 2.0, 0.5, ["iref", None, "gnd"], ["enb", "holdb"]),    # xshunt and xshuntb
]
start, end = mos_group("a", end + 2.5, nmos_logic, "gnd")
top_rail = start
right = end

# timer, tap and holdb capacitors
x = 0.5
for size, net, plate in ((25.5, "tmr", "gnd"), (13.2, "tap", "gnd"), (15.25, "tap", "vdd"), (11.7, "holdb", "vdd")):
    end = cmim("a", x, size, net, plate, base=7.0)
    x = end + 2.0
right = max(right, end + 0.6)

# row b: NMOS reference and sink, cascode, CB base switch, divider switches, tap holds and a collector hold
# xnref takes two fingers and xnsink four, 5 um each, between dummies on gnd.
nmos_devices = [
    ("nmosHV", 5.0, 1.0, ["gnd", "gnd", "nref", "gnd", "tap", "gnd", "tap", "gnd", "gnd"],
     ["gnd"] + ["nref"] * 6 + ["gnd"]),
    ("nmosHV", 5.0, 0.5, ["coll", "replica"] * 2 + ["coll"], ["cas"] * 4),
    ("nmosHV", 5.0, 0.5, ["vb", "iref"] * 2 + ["vb"], ["en_core"] * 4),
    ("nmosHV", 5.0, 0.5, ["tap", "divm"] * 4 + ["tap"], ["don"] * 8),
    ("nmosHV", 5.0, 0.5, ["divm", "divmw", "divm"], ["holdb"] * 2),
    ("nmosHV", 5.0, 0.5, ["gnd", "divb"] * 4 + ["gnd"], ["don"] * 8),
    ("nmosHV", 5.0, 0.5, ["divb", "divbw", "divb"], ["holdb"] * 2),
    ("nmosHV", 0.5, 5.0, ["ct_i", "gnd"], ["doff"]),
    ("nmosHV", 0.5, 5.0, ["ct_q", "gnd"], ["doff"]),
    ("nmosHV", 0.5, 5.0, ["tap", "gnd"], ["doff"]),
    ("nmosHV", 0.5, 20.0, ["coll", "gnd"], ["cas"]),
]
start, end = mos_group("b", 0.5, nmos_devices, "gnd", tap=False)
right = max(right, end)

# row c: npn row with xref and xcopy in the middle, reference resistors, collector hold
# The outer units are dummies with every terminal on gnd.
units = [("gnd",) * 3, ("ct_i", "ct_i", "tap"), ("iref", "iref", "degref"), ("coll", "iref", "degcopy"),
         ("ct_q", "ct_q", "tap"), ("casm", "casm", "gnd"), ("gnd",) * 3]
first = 4.0
for k, terminals in enumerate(units):
    npn("c", first + k * NPN_PITCH, *terminals)
last = first + (len(units) - 1) * NPN_PITCH

# ring straps: the top rings join the rail, the bottom rings reach it at both ends
emitter_y = gy("c", NPN_Y)
rect("m1", first - 2.95, emitter_y + 3.08, last + 2.95, RAIL + 0.5)
rect("m1", first - 3.75, emitter_y - 2.93, last + 3.75, emitter_y - 2.63)
for x in (first - 3.6, last + 3.6):
    wire("m1", [(x, emitter_y - 2.78), (x, RAIL + 0.5)])

x = last + 4.8
for near, far, dummy in ((None, "gnd", True), ("degref", "gnd", False), ("degcopy", "gnd", False), (None, "gnd", True)):
    x = rppd("c", x, 2.0, 5.1, near, far, dummy) + 1.0
start, end = mos_group("c", x + 0.5, [("nmosHV", 0.5, 20.0, ["coll", "gnd"], ["enb"])], "gnd", tap=False)
right = max(right, end)

# gnd rail between rows b and c
place(pcell("ptap1", w=um(right), l="1u"), 0.0, RAIL)

# row d: divider resistors between dummies, center-tap feed resistors and their decoupling
x = 0.5
for length, near, far, dummy in ((64, "gnd", None, True), (64, "divm", "replica", False), (50, "divb", "tap", False),
                                 (8, "divmw", "replica", False), (20.5, "divbw", "tap", False),
                                 (20.5, "gnd", None, True)):
    x = rppd("d", x, 1.0, length, near, far, dummy) + 1.0
x = rppd("d", x + 0.5, 2.0, 0.5, "ct_i", "vlo_i") + 1.0
x = rppd("d", x, 2.0, 0.5, "ct_q", "vlo_q")
x = cmim_pair("d", x + 2.0, 23.6, 27.1, "ct_i", "gnd", "vdd")
x = cmim_pair("d", x + 2.0, 23.6, 27.1, "ct_q", "gnd", "vdd")
right = max(right, x + 0.6)


# tracks, landing pads and spines

rows_of = {}
for row, net in drops:
    rows_of.setdefault(net, []).append(row)
spine_nets = [net for net in rows_of if net != "gnd" and len(rows_of[net]) > 1]
spine_x = {net: right + 1.5 + k * 0.8 for k, net in enumerate(spine_nets)}
ground_x = right + 2.5 + len(spine_nets) * 0.8

for (row, net), points in drops.items():
    y = track_y(row, net)
    xs = sorted(x for x, _ in points)
    end = ground_x if net == "gnd" else spine_x.get(net, xs[-1])
    if net == "gnd":
        end += 0.4
    wire("m3", [(xs[0], y), (max(end, xs[0] + 0.5), y)])
    if net in spine_x:
        rect("v2", end - 0.095, y - 0.095, end + 0.095, y + 0.095)

    # Drops closer than 1 um are of one net, so their pads are merged into one bar.
    groups = []
    for x, layer in sorted(points, key=lambda point: point[0]):
        if layer is None:
            continue
        if groups and x - groups[-1][-1][0] < 1.0:
            groups[-1].append((x, layer))
        else:
            groups.append([(x, layer)])
    for group in groups:
        lows = [x for x, layer in group if layer == "m1"]
        for x in lows:
            rect("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if lows:
            rect("m1", lows[0] - 0.145, y - 0.145, lows[-1] + 0.145, y + 0.145)
        for x, _ in group:
            rect("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        rect("m2", group[0][0] - 0.145, y - 0.25, group[-1][0] + 0.145, y + 0.25)

for net, x in spine_x.items():
    ys = [track_y(row, net) for row in rows_of[net]]
    wire("m2", [(x, min(ys)), (x, max(ys))])

# gnd spine, joined to the top rail, the middle rail and the gnd tracks
top_rail_y = gy("a", FAR["a"] + 0.5)
ground_low = min(track_y(row, "gnd") for row in rows_of["gnd"])
wire("m2", [(ground_x, ground_low), (ground_x, top_rail_y)], 1.0)
for x1, y in ((top_rail, top_rail_y), (0.5, RAIL + 0.5)):
    wire("m1", [(x1, y), (ground_x, y)], 0.9)
    for dx in (-0.25, 0.25):
        rect("v1", ground_x + dx - 0.095, y - 0.095, ground_x + dx + 0.095, y + 0.095)
for row in rows_of["gnd"]:
    y = track_y(row, "gnd")
    for dx in (-0.25, 0.25):
        rect("v2", ground_x + dx - 0.095, y - 0.095, ground_x + dx + 0.095, y + 0.095)
label("m2", "gnd", ground_x, ground_low)

# net labels on the tracks, for the ports and for the probes of the benches
NAMES = ["iref", "en", "vb", "vlo_i", "vlo_q", "en_core", "coll", "degcopy", "degref", "replica", "cas", "casm",
         "ct_i", "ct_q", "tap", "tmr", "holdb", "enb", "nref"]
for name in NAMES:
    row = next(row for row in "abcd" if (row, name) in drops)
    label("m3", name, min(x for x, _ in drops[(row, name)]), track_y(row, name))

box = top.dbbox()
print(f"bias: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
drawing.write()
