# Kit helpers shared by the layout scripts: the SG13G2 drawing layers, the kit's PCells and fixed cells,
# and boxes, wires, via stacks and labels in um on one top cell
import os

import klayout.db as db

KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "tgo": (44, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["v1", "v2", "v3", "v4", "tv1"]
LABEL_PURPOSE = 25     # the kit's pin-text purpose on each metal
GRID = 0.005           # manufacturing grid, um


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One top cell of a new layout in um, written to output. A failed run leaves no GDS behind for signoff
    to pick up, so an old output is removed first."""

    def __init__(self, name, output):
        self.output = output
        if os.path.exists(output):
            os.remove(output)
        os.makedirs(os.path.dirname(output), exist_ok=True)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.pcells = {}
        self.kit = None

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)

    def wire(self, layer, points, width=0.3):
        """A Manhattan wire through (x, y) points, squared off half a width past each end."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, low, high, pad=0.39):
        """A stack of single vias from metal low to metal high, with square landing pads.

        pad sizes the end pads; the pads in between keep 0.39 um for the minimum metal area.
        """
        for level in range(METALS.index(low), METALS.index(high)):
            if VIAS[level] == "tv1":
                self.rect("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
                self.rect("m5", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
                self.rect("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
                continue
            self.rect(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for metal in (METALS[level], METALS[level + 1]):
                size = pad if metal in (low, high) else max(pad, 0.39)
                if metal != "tm1":
                    self.rect(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        """A pin text on the metal's label purpose."""
        layer_number = self.layout.layer(LAYERS[layer][0], LABEL_PURPOSE)
        self.top.shapes(layer_number).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def insert(self, cell, transformation):
        self.top.insert(db.DCellInstArray(cell.cell_index(), transformation))

    def pcell(self, name, **params):
        """A variant of the kit's PCell, made once for each set of parameters."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}: is KLAYOUT_PATH set to the kit's klayout folder?")
            self.pcells[key] = cell
        return self.pcells[key]

    def kit_cell(self, name):
        """A copy of one of the kit's fixed cells (npn13G2)."""
        if self.kit is None:
            self.kit = db.Layout()
            self.kit.read(KIT_CELLS)
        cell = self.layout.create_cell(name)
        cell.copy_tree(self.kit.cell(name))
        return cell

    def write(self):
        self.layout.write(self.output)
