import os

import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]

# cut size, cut space, enclosure by the metal below and by the metal above
CUTS = {
    "via1": (0.19, 0.29, 0.06, 0.06), "via2": (0.19, 0.29, 0.06, 0.06),
    "via3": (0.19, 0.29, 0.06, 0.06), "via4": (0.19, 0.29, 0.06, 0.06),
    "topvia1": (0.42, 0.42, 0.1, 0.42), "topvia2": (0.9, 1.06, 0.5, 0.5),
}


def start(name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top, Canvas(layout, top)


def finish(layout, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


def snap(value):
    return round(value / 0.005) * 0.005


def strip_centre(strip):
    return (strip[0] + strip[2]) / 2


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def rect(self, layer, x0, y0, x1, y1):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def cut_array(self, cut, x0, y0, x1, y1):
        size, space, _, _ = CUTS[cut]
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
        sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                self.rect(cut, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def stack(self, x0, y0, x1, y1, lower, upper):
        # metal on every level from lower to upper, cuts inside the largest enclosure
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
        cuts = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]
        for level in range(first, last):
            cut = cuts[level]
            margin = max(CUTS[cut][2], CUTS[cut][3])
            self.cut_array(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def label(self, layer, x, y, text, half=0.15):
        number = LAYERS[layer][0]
        box = pya.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        where = pya.DTrans(pya.DVector(snap(x), snap(y)))
        self.cell.shapes(self.layout.layer(number, 2)).insert(box)
        self.cell.shapes(self.layout.layer(number, 2)).insert(pya.DText(text, where))
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, where))

    def pcell(self, name, params, x, y):
        # a pcell as its own cell at (x, y); returns a lookup of its boxes on one layer
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            # klayout ends a script's sys.exit with status 0, so raise
            raise RuntimeError(f"pcell {name} {params} not made")
        trans = pya.DTrans(pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

        def shapes(layer):
            boxes = set()
            for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each():
                if shape.is_box():
                    box = shape.dbox.transformed(trans)
                    boxes.add((box.left, box.bottom, box.right, box.top))
            return sorted(boxes)
        return shapes

    def tap(self, x, y, w, l):
        self.pcell("ptap1", {"w": f"{snap(w)}u", "l": f"{snap(l)}u"}, x, y)


class Mos:
    def __init__(self, canvas, kind, w, l, ng, x, y):
        self.canvas = canvas
        self.shapes = canvas.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
        # the pcell rounds a finger to its grid, so take the drawn height
        self.strips = [s for s in self.shapes("m1") if abs((s[3] - s[1]) - w / ng) < 0.01]
        self.x0, self.y0 = x, y
        self.y1 = self.strips[0][3]
        self.finger = self.y1 - y
        self.gates = self.shapes("gatpoly")
        self.x1 = self.strips[-1][2] + 0.07

    def gate_strap(self, side, ends=0.6):
        # poly bar across the gate ends, contacted at every finger, with a metal1 bar over it
        rect = self.canvas.rect
        if side > 0:
            p0, p1 = self.y1 + 0.18, self.y1 + 0.58
        else:
            p0, p1 = self.y0 - 0.58, self.y0 - 0.18
        rect("gatpoly", self.gates[0][0] - 0.1, p0, self.gates[-1][2] + 0.1, p1)
        mid = (p0 + p1) / 2
        for gate in self.gates:
            centre = (gate[0] + gate[2]) / 2
            rect("cont", centre - 0.08, mid - 0.08, centre + 0.08, mid + 0.08)
        return rect("m1", self.x0 - ends, mid - 0.13, self.x1 + ends, mid + 0.13)
