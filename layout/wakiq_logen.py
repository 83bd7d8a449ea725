import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import Canvas, Mos, finish, start, strip_centre  # noqa: E402

layout, top, sheet = start("wakiq_logen")

GAP = 0.3
WIRE = 0.15
PITCH = 27.4


class Group:
    # parallel pcells side by side with one gate bar on the channel side
    def __init__(self, canvas, kind, w, ng, count, x, y, side):
        self.devices = []
        for _ in range(count):
            device = Mos(canvas, kind, w, 0.13, ng, x, y)
            self.devices.append(device)
            x = device.x1 + GAP
        self.x0, self.x1 = self.devices[0].x0, self.devices[-1].x1
        self.y0, self.y1 = self.devices[0].y0, self.devices[0].y1
        bars = [device.gate_strap(side, ends=0) for device in self.devices]
        self.gate = canvas.rect("m1", bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top)

    def strips(self, parity):
        return [strip for device in self.devices for index, strip in enumerate(device.strips)
                if index % 2 == parity]


def to_rail(canvas, strips, edge):
    for strip in strips:
        canvas.rect("m1", strip[0], min(edge, strip[1]), strip[2], max(edge, strip[3]))


def bar(canvas, strips, y, left=None, right=None):
    # a via on each strip and a metal2 bar across them
    centres = [strip_centre(strip) for strip in strips]
    for c in centres:
        canvas.rect("m1", c - 0.15, y - 0.15, c + 0.15, y + 0.15)
        cut(canvas, "via1", c, y)
    x0 = min(centres) - 0.15 if left is None else left
    x1 = max(centres) + 0.15 if right is None else right
    canvas.rect("m2", x0, y - 0.15, x1, y + 0.15)


def jump(canvas, x, y, lower, upper):
    # one cut on each level between two metals, with square landing pads
    metals = ["m1", "m2", "m3", "m4", "m5"]
    cuts = ["via1", "via2", "via3", "via4"]
    first, last = metals.index(lower), metals.index(upper)
    for level in range(first, last + 1):
        canvas.rect(metals[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(first, last):
        cut(canvas, cuts[level], x, y)


def cut(canvas, layer, x, y):
    canvas.rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def link(canvas, x, y0, y1):
    canvas.rect("m1", x - WIRE, y0, x + WIRE, y1)


def wire(canvas, points):
    # metal2 across, metal3 up and down, a via at every turn; returns the drawn length
    length = 0.0
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        layer = "m2" if ya == yb else "m3"
        canvas.rect(layer, min(xa, xb) - WIRE, min(ya, yb) - WIRE, max(xa, xb) + WIRE, max(ya, yb) + WIRE)
        length += abs(xb - xa) + abs(yb - ya)
    for (xa, ya), (xb, yb), (xc, yc) in zip(points, points[1:], points[2:]):
        if (ya == yb) != (yb == yc):
            cut(canvas, "via2", xb, yb)
    return length


def riser(canvas, x, y0, y1):
    # metal3 between two metal2 bars
    wire(canvas, [(x, y0), (x, y1)])
    for y in (y0, y1):
        cut(canvas, "via2", x, y)


def rails(canvas, x0, x1, vss, vdd, nwell_bottom):
    # vss rail on a substrate tie, vdd rail on a well tie, both on metal1
    canvas.rect("m1", x0, vss, x1, vss + 0.9)
    canvas.tap(x0 + 0.1, vss + 0.1, x1 - x0 - 0.2, 0.7)
    canvas.rect("m1", x0, vdd, x1, vdd + 1.2)
    canvas.pcell("ntap1", {"w": f"{x1 - x0 - 0.2:.2f}u", "l": "1u"}, x0 + 0.1, vdd + 0.1)
    canvas.rect("nwell", x0 - 0.2, nwell_bottom, x1 + 0.2, vdd + 1.4)


def power_taps(canvas, x_vss, x_vdd, vss, vdd):
    canvas.stack(x_vss, vss + 0.05, x_vss + 0.8, vss + 0.85, "m1", "m4")
    canvas.stack(x_vdd, vdd + 0.1, x_vdd + 0.8, vdd + 1.1, "m1", "m4")


# phase path: nand2, lobuf and locpl, drawn once and placed four times
PY = 6.4
A_Y, S_Y = 4.55, 5.45
LO_Y = 2.1
VB_X = 61.2
OUT_X = 63.0
ROW_STRAPS = ((0.6, 1.8), (32.8, 34.0))


def phase_cell():
    cell = layout.create_cell("logen_phase")
    canvas = Canvas(layout, cell)

    # nand2: select devices at the input edge, so that the select route stays short
    mns = Group(canvas, "nmos", 12, 6, 2, 1.0, 1.6, 1)
    mna = Group(canvas, "nmos", 8, 4, 4, mns.x1 + 0.6, 1.6, 1)
    mps = Group(canvas, "pmos", 4, 2, 1, 1.0, PY, -1)
    mpa = Group(canvas, "pmos", 16, 8, 2, mna.x0, PY, -1)
    # lobuf
    bn = Group(canvas, "nmos", 3.5, 2, 4, 20.6, 1.6, 1)
    bp = Group(canvas, "pmos", 12.5, 6, 4, 20.6, PY, -1)
    rails(canvas, 0.6, 35.4, 0.0, 9.2, 5.5)

    to_rail(canvas, mns.strips(0) + bn.strips(0), 0.8)
    to_rail(canvas, mpa.strips(0) + mps.strips(0) + bp.strips(0), 9.3)

    # n is the stack node, y the nand output, d the driver output
    x_gate, x_drive = 19.75, 35.6
    bar(canvas, mna.strips(0) + mns.strips(1), 2.15)
    bar(canvas, mna.strips(1), 3.05, right=x_gate + 0.2)
    bar(canvas, mpa.strips(1) + mps.strips(1), 7.4, right=x_gate + 0.2)
    bar(canvas, bn.strips(1), 2.475, right=x_drive + 0.2)
    bar(canvas, bp.strips(1), 7.44, right=x_drive + 0.2)

    # nand output to the driver gates
    riser(canvas, x_gate, 3.05, 7.4)
    canvas.rect("m1", x_gate - WIRE, bn.gate.bottom, bn.x0, bn.gate.top)
    canvas.rect("m1", x_gate - WIRE, bp.gate.bottom, bp.x0, bp.gate.top)
    link(canvas, x_gate, bn.gate.bottom, bp.gate.top)
    jump(canvas, x_gate, 4.9, "m1", "m3")

    # clock and select inputs on the left edge
    for x in (mna.x0 + 0.6, mpa.x1 - 0.5):
        link(canvas, x, mna.gate.bottom, mpa.gate.top)
        cut(canvas, "via1", x, A_Y)
    canvas.rect("m2", 0.0, A_Y - WIRE, mpa.x1 - 0.35, A_Y + WIRE)
    link(canvas, 1.6, mns.gate.bottom, mps.gate.top)
    cut(canvas, "via1", 1.6, S_Y)
    canvas.rect("m2", 0.0, S_Y - WIRE, 1.75, S_Y + WIRE)

    # driver output to the coupling capacitor's bottom plate
    riser(canvas, x_drive, 2.475, 7.44)
    canvas.stack(x_drive - 0.25, 4.5, x_drive + 0.25, 5.5, "m3", "m5")
    canvas.rect("m5", x_drive - 0.25, 4.5, 37.0, 5.5)
    canvas.pcell("cmim", {"w": "18u", "l": "18u"}, 37.4, 1.0)

    # top plate out to the lo line, bias resistor from the line to vb
    canvas.rect("tm1", 55.0, LO_Y - 0.9, 58.4, LO_Y + 0.9)
    canvas.stack(56.6, LO_Y - 0.9, 58.4, LO_Y + 0.9, "m4", "tm1")
    canvas.rect("m4", 56.6, LO_Y - 0.2, OUT_X, LO_Y + 0.2)
    resistor = canvas.pcell("rppd", {"w": "0.5u", "l": "24u", "b": "0"}, 59.2, LO_Y + 0.28)
    pads = resistor("m1")
    centre = strip_centre(pads[0])
    canvas.stack(centre - 0.25, LO_Y - 0.25, centre + 0.25, LO_Y + 0.25, "m1", "m4")
    vb_y = (pads[1][1] + pads[1][3]) / 2
    jump(canvas, centre, vb_y, "m1", "m3")
    canvas.rect("m3", centre - 0.2, vb_y - 0.2, VB_X + WIRE, vb_y + 0.2)

    for x_vss, x_vdd in ROW_STRAPS:
        power_taps(canvas, x_vss, x_vdd, 0.0, 9.2)
    return cell, vb_y


# latch: the master as drawn, the slave mirrored
# x and xb 2 um apart, because each one's edge meets the other's opposite edge across any coupling
LATCH_PY = 9.5
LATCH_VDD = 11.6
TRACKS = {"ck": 4.2, "db": 4.2, "ckb": 5.4, "d": 5.4, "x": 6.6, "xb": 8.6}
LATCH_WIDTH = 31.0
LATCH_STRAPS = (14.4, 15.6)


def latch_cell():
    cell = layout.create_cell("logen_latch")
    canvas = Canvas(layout, cell)
    # keeper pair on the left, input pair at the data pins on the right, the breaker between
    m4 = Group(canvas, "nmos", 6, 6, 1, 1.0, 1.6, 1)
    m6 = Group(canvas, "nmos", 12, 8, 1, m4.x1 + 0.6, 1.6, 1)
    m5 = Group(canvas, "nmos", 6, 6, 1, m6.x1 + 0.6, 1.6, 1)
    m1 = Group(canvas, "nmos", 9, 6, 1, m5.x1 + 3.6, 1.6, 1)
    m3 = Group(canvas, "nmos", 15, 10, 1, m1.x1 + 0.6, 1.6, 1)
    m2 = Group(canvas, "nmos", 9, 6, 1, m3.x1 + 0.6, 1.6, 1)
    m7 = Group(canvas, "pmos", 4.5, 3, 1, m1.x0, LATCH_PY, -1)
    m8 = Group(canvas, "pmos", 4.5, 3, 1, m2.x0, LATCH_PY, -1)
    rails(canvas, 0.6, LATCH_WIDTH - 0.6, 0.0, LATCH_VDD, 8.0)
    to_rail(canvas, m3.strips(0) + m6.strips(0), 0.8)
    to_rail(canvas, m7.strips(0) + m8.strips(0), LATCH_VDD + 0.1)

    # tails s and h, outputs x and xb
    bar(canvas, m1.strips(0) + m3.strips(1) + m2.strips(0), 1.75)
    bar(canvas, m4.strips(0) + m6.strips(1) + m5.strips(0), 1.75)
    for group in (m1, m2, m4, m5):
        bar(canvas, group.strips(1), 2.45)
    drain_p = LATCH_PY + 0.75
    for group in (m7, m8):
        bar(canvas, group.strips(1), drain_p)

    def gate(group, x, track):
        link(canvas, x, group.gate.bottom, TRACKS[track] + WIRE)
        cut(canvas, "via1", x, TRACKS[track])

    for group, track in ((m1, "x"), (m4, "x"), (m2, "xb"), (m5, "xb")):
        riser(canvas, strip_centre(group.strips(1)[-1]), 2.45, TRACKS[track])
    for group, track in ((m7, "x"), (m8, "xb")):
        riser(canvas, sum(strip_centre(strip) for strip in group.strips(1)) / 2, drain_p, TRACKS[track])

    gate(m1, (m1.x0 + m1.x1) / 2, "d")
    gate(m3, (m3.x0 + m3.x1) / 2, "ck")
    gate(m2, (m2.x0 + m2.x1) / 2, "db")
    gate(m6, (m6.x0 + m6.x1) / 2, "ckb")
    gate(m4, m4.x0 + 0.2, "xb")
    gate(m5, m5.x0 + 0.65, "x")

    # load pmos gates to vss, down the gap beside m1
    canvas.rect("m1", m7.x0, m7.gate.bottom, m8.x1, m7.gate.top)
    canvas.rect("m1", m1.x1 + 0.2, 0.8, m1.x1 + 0.4, m7.gate.top)

    # symmetry breaker m9 and m10 with their node t between them
    breaker = []
    for x in (m5.x1 + 0.78, m5.x1 + 1.98):
        shapes = canvas.pcell("nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}, x, 1.6)
        pads = shapes("m1")
        poly = shapes("gatpoly")[0]
        centre = (poly[0] + poly[2]) / 2
        canvas.rect("gatpoly", poly[0], poly[3] - 0.05, poly[2], 2.55)
        canvas.rect("gatpoly", centre - 0.15, 2.5, centre + 0.15, 2.8)
        canvas.rect("cont", centre - 0.08, 2.57, centre + 0.08, 2.73)
        breaker.append((pads, centre))
    (pads9, gate9), (pads10, gate10) = breaker
    canvas.rect("m1", pads9[1][0], pads9[1][1], pads10[0][2], pads9[1][3])
    canvas.rect("m1", pads10[1][0], 0.8, pads10[1][2], pads10[1][3])
    canvas.rect("m1", m5.x1 + 0.28, pads9[0][1], pads9[0][2], pads9[0][3])
    link(canvas, m5.x1 + 0.43, pads9[0][1], TRACKS["xb"] + WIRE)
    cut(canvas, "via1", m5.x1 + 0.43, TRACKS["xb"])
    for centre, track in ((gate9, "x"), (gate10, "xb")):
        link(canvas, centre, 2.52, TRACKS[track] + WIRE)
        cut(canvas, "via1", centre, TRACKS[track])

    # tracks: clocks in from the left, data in and outputs at the right
    canvas.rect("m2", 0.0, TRACKS["ck"] - WIRE, (m3.x0 + m3.x1) / 2 + WIRE, TRACKS["ck"] + WIRE)
    canvas.rect("m2", 0.0, TRACKS["ckb"] - WIRE, (m6.x0 + m6.x1) / 2 + WIRE, TRACKS["ckb"] + WIRE)
    canvas.rect("m2", (m2.x0 + m2.x1) / 2 - WIRE, TRACKS["db"] - WIRE, LATCH_WIDTH, TRACKS["db"] + WIRE)
    canvas.rect("m2", (m1.x0 + m1.x1) / 2 - WIRE, TRACKS["d"] - WIRE, LATCH_WIDTH, TRACKS["d"] + WIRE)
    canvas.rect("m2", strip_centre(m4.strips(1)[-1]) - WIRE, TRACKS["x"] - WIRE, LATCH_WIDTH, TRACKS["x"] + WIRE)
    canvas.rect("m2", m4.x0 + 0.2 - WIRE, TRACKS["xb"] - WIRE, LATCH_WIDTH, TRACKS["xb"] + WIRE)

    power_taps(canvas, *LATCH_STRAPS, 0.0, LATCH_VDD)
    return cell


# clock buffer half: the input inverter and the keeper that the other half's output drives
CK_PY = 5.8
CK_HALF = 9.6
CK_RISER = 27.8
CK_STRAPS = (12.4, 13.6)
IN_Y, KEEP_Y = 4.2, 4.8


def clock_half():
    cell = layout.create_cell("logen_clock_half")
    canvas = Canvas(layout, cell)
    main_n = Group(canvas, "nmos", 6, 4, 4, 1.0, 1.6, 1)
    keep_n = Group(canvas, "nmos", 6, 3, 2, 20.02, 1.6, 1)
    main_p = Group(canvas, "pmos", 12, 8, 4, 1.0, CK_PY, -1)
    keep_p = Group(canvas, "pmos", 12, 6, 2, main_p.x1 + GAP, CK_PY, -1)
    rails(canvas, 0.6, 27.4, 0.0, 8.3, 5.0)
    canvas.rect("m1", 0.6, 8.3, 27.4, CK_HALF)
    to_rail(canvas, main_n.strips(0) + keep_n.strips(0), 0.8)
    to_rail(canvas, main_p.strips(0) + keep_p.strips(0), 8.4)

    bar(canvas, main_n.strips(1) + keep_n.strips(1), 2.35, right=CK_RISER + 0.2)
    bar(canvas, main_p.strips(1) + keep_p.strips(1), 6.55, right=CK_RISER + 0.2)
    riser(canvas, CK_RISER, 2.35, 6.55)

    for x in (1.6, 10.5):
        link(canvas, x, main_n.gate.bottom, main_p.gate.top)
        cut(canvas, "via1", x, IN_Y)
    canvas.rect("m2", 0.0, IN_Y - WIRE, 10.65, IN_Y + WIRE)
    x_keep = keep_n.x0 + 0.6
    link(canvas, x_keep, keep_n.gate.bottom, keep_p.gate.top)
    cut(canvas, "via1", x_keep, KEEP_Y)

    power_taps(canvas, *CK_STRAPS, 0.0, 8.3)
    return cell, x_keep


def place(cell, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


# floorplan: four phase rows, ip qp at the bottom and in qn mirrored above, so that the lo outputs
# leave on the right in the order of the core's lo pins
phase, vb_local = phase_cell()
latch = latch_cell()
clock, keep_local = clock_half()
for row in range(4):
    if row < 2:
        place(phase, 0.0, row * PITCH)
    else:
        place(phase, 0.0, (row + 1) * PITCH, mirror=True)


def row_y(row, local):
    return row * PITCH + local if row < 2 else (row + 1) * PITCH - local


# select channel, left of the rows, at twice the minimum pitch to keep the coupling between routes low
X_B, X_FB, X_K, X_FK = -1.4, -3.0, -4.6, -6.2
X_BUMP = (-9.4, -7.8)
X_I, X_QB, X_Q = -11.0, -12.6, -14.2
MID_LOW, MID, MID_HIGH = 1.5 * PITCH, 2 * PITCH, 2.5 * PITCH
lengths = {}

# latches beside the channel, because the divider stalls at slow_hot under much more load on its outputs;
# x and xb leave on two tracks around the level midway between their rows' selects
X_LATCH = X_Q - 8.0 - LATCH_WIDTH
latch_y = MID_LOW - (TRACKS["x"] + TRACKS["xb"]) / 2
place(latch, X_LATCH, latch_y)
place(latch, X_LATCH, 4 * PITCH - latch_y, mirror=True)
edge = X_LATCH + LATCH_WIDTH


def master(track):
    return latch_y + TRACKS[track]


def slave(track):
    return 4 * PITCH - latch_y - TRACKS[track]


# the master's pins sit nearer their rows than the slave's, which a bump in each master route makes up
bump = (TRACKS["xb"] - TRACKS["x"]) / 2
lengths["i"] = wire(sheet, [(edge, master("x")), (X_I, master("x")), (X_I, row_y(0, S_Y)), (X_BUMP[0], row_y(0, S_Y)),
                            (X_BUMP[0], row_y(0, S_Y) + bump), (X_BUMP[1], row_y(0, S_Y) + bump),
                            (X_BUMP[1], row_y(0, S_Y)), (0.0, row_y(0, S_Y))])
lengths["ib"] = wire(sheet, [(edge, master("xb")), (X_I, master("xb")), (X_I, row_y(2, S_Y)),
                             (X_BUMP[0], row_y(2, S_Y)), (X_BUMP[0], row_y(2, S_Y) - bump),
                             (X_BUMP[1], row_y(2, S_Y) - bump), (X_BUMP[1], row_y(2, S_Y)), (0.0, row_y(2, S_Y))])
lengths["q"] = wire(sheet, [(edge, slave("x")), (X_Q, slave("x")), (X_Q, row_y(1, S_Y)), (0.0, row_y(1, S_Y))])
lengths["qb"] = wire(sheet, [(edge, slave("xb")), (X_QB, slave("xb")), (X_QB, row_y(3, S_Y)), (0.0, row_y(3, S_Y))])

# divider loop between the latches
cross = [edge + 1.6 * (k + 1) for k in range(4)]
wire(sheet, [(edge, master("d")), (cross[0], master("d")), (cross[0], slave("x"))])
wire(sheet, [(edge, master("db")), (cross[1], master("db")), (cross[1], slave("xb"))])
wire(sheet, [(edge, slave("d")), (cross[2], slave("d")), (cross[2], master("xb"))])
wire(sheet, [(edge, slave("db")), (cross[3], slave("db")), (cross[3], master("x"))])
for x, y in ((cross[0], slave("x")), (cross[1], slave("xb")), (cross[2], master("xb")), (cross[3], master("x"))):
    cut(sheet, "via2", x, y)

# clock pins: the master clocks on clk2x_p, the slave on clk2x_n, the buffer halves take one each
X_P, X_N = X_LATCH - 1.6, X_LATCH - 3.2
pin_low = master("ck") - 3.0
wire(sheet, [(X_LATCH, master("ck")), (X_P, master("ck")), (X_P, slave("ckb")), (X_LATCH, slave("ckb"))])
wire(sheet, [(X_P, master("ck")), (X_P, pin_low)])
wire(sheet, [(X_LATCH, master("ckb")), (X_N, master("ckb")), (X_N, slave("ck")), (X_LATCH, slave("ck"))])
wire(sheet, [(X_N, master("ckb")), (X_N, pin_low)])
sheet.label("m3", X_P, pin_low, "CLK2X_P")
sheet.label("m3", X_N, pin_low, "CLK2X_N")

# clock buffer halves left of the clock pins, ckb from the lower half and ck from the upper
X_CLOCK = X_N - 4.0 - CK_RISER
place(clock, X_CLOCK, MID - CK_HALF)
place(clock, X_CLOCK, MID + CK_HALF, mirror=True)
for x, y in ((X_P, MID - CK_HALF + IN_Y), (X_N, MID + CK_HALF - IN_Y)):
    wire(sheet, [(x, y), (X_CLOCK + 10.5, y)])
    cut(sheet, "via2", x, y)
# each clock reaches the middle of the line between its two nands
x_out = X_CLOCK + CK_RISER
EXIT = 6.2
feed_ckb = [(x_out, MID - EXIT), (X_FB, MID - EXIT), (X_FB, MID_LOW), (X_B, MID_LOW)]
feed_ck = [(x_out, MID + EXIT), (X_FK, MID + EXIT), (X_FK, MID_HIGH), (X_K, MID_HIGH)]
for name, feed, row in (("ckb_ip", feed_ckb, 0), ("ckb_in", feed_ckb, 2), ("ck_qp", feed_ck, 1), ("ck_qn", feed_ck, 3)):
    x_line = feed[-1][0]
    lengths[name] = wire(sheet, feed + [(x_line, row_y(row, A_Y)), (0.0, row_y(row, A_Y))])
for y in (MID - EXIT, MID + EXIT):
    cut(sheet, "via2", x_out, y)

# keepers: each half's output to the other half's keeper gate
X_KEEP = (x_out + 0.8, x_out + 1.6)
for sign, x in ((1, X_KEEP[1]), (-1, X_KEEP[0])):
    start = MID + sign * 4.0
    wire(sheet, [(x_out, start), (x, start), (x, MID - sign * KEEP_Y), (X_CLOCK + keep_local, MID - sign * KEEP_Y)])
    cut(sheet, "via2", x_out, start)

# vb_lo along the resistor ends
vb_rows = [row_y(row, vb_local) for row in range(4)]
sheet.rect("m3", VB_X - WIRE, vb_rows[0] - 0.2, VB_X + WIRE, 4 * PITCH + 1.0)
sheet.label("m3", VB_X, 4 * PITCH + 0.7, "VB_LO")
for row, name in enumerate(("LO_IP", "LO_QP", "LO_IN", "LO_QN")):
    sheet.label("m4", OUT_X - 0.3, row_y(row, LO_Y), name)

# supplies: metal4 straps down to a vss bus below and up to a vddlo bus above
VSS_BUS = (-2.6, -1.4)
VDD_BUS = (4 * PITCH + 1.4, 4 * PITCH + 2.6)
left = X_CLOCK
sheet.rect("m4", left, VSS_BUS[0], 35.4, VSS_BUS[1])
sheet.rect("m4", left, VDD_BUS[0], 35.4, VDD_BUS[1])
for x_vss, x_vdd in ROW_STRAPS:
    sheet.rect("m4", x_vss, VSS_BUS[0], x_vss + 0.8, 4 * PITCH)
    sheet.rect("m4", x_vdd, 9.2, x_vdd + 0.8, VDD_BUS[1])
x_vss, x_vdd = (X_CLOCK + x for x in CK_STRAPS)
sheet.rect("m4", x_vss, VSS_BUS[0], x_vss + 0.8, MID + CK_HALF)
sheet.rect("m4", x_vdd, MID - 1.2, x_vdd + 0.8, VDD_BUS[1])
x_vss, x_vdd = (X_LATCH + x for x in LATCH_STRAPS)
sheet.rect("m4", x_vss, VSS_BUS[0], x_vss + 0.8, 4 * PITCH - latch_y)
sheet.rect("m4", x_vdd, latch_y + LATCH_VDD, x_vdd + 0.8, VDD_BUS[1])
sheet.label("m4", left + 1.0, sum(VSS_BUS) / 2, "VSS")
sheet.label("m4", left + 1.0, sum(VDD_BUS) / 2, "VDDLO")

# routes that must match
for first, second in (("ckb_ip", "ckb_in"), ("ckb_ip", "ck_qp"), ("ck_qp", "ck_qn"), ("i", "ib"), ("i", "q"),
                      ("q", "qb")):
    if abs(lengths[first] - lengths[second]) > 1e-6:
        raise RuntimeError(f"route {first} is {lengths[first]:.3f} um but {second} is {lengths[second]:.3f} um")

finish(layout, globals().get("gds", "build/gds/wakiq_logen.gds"))
