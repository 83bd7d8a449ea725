import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import Mos, finish, start, strip_centre  # noqa: E402

layout, top, canvas = start("wakiq_core")
rect, cut_array, stack, label, pcell, tap = (canvas.rect, canvas.cut_array, canvas.stack, canvas.label,
                                             canvas.pcell, canvas.tap)


# switch quad
CG_SEG = dict(w=16, ng=8)
CS_SEG = dict(w=32, ng=8)
ORDER = [["IP", "QP", "IN", "QN"], ["QN", "IN", "QP", "IP"]]
CS_DRAIN = {"IP": "MID_IN", "QP": "MID_QN", "IN": "MID_IP", "QN": "MID_QP"}
CHANNEL = 2.3
QUAD_Y = 38.0
TAP_Y = 28.5
VSS_Y = (17.0, 18.6)
SPINE_Y = (26.0, 27.0)
TRACK_Y0, TRACK_PITCH = 48.0, 1.0
# each lo bus between two grounded shields, so that the four phases see equal loads
TRACKS = ["SHIELD_0", "LO_IP", "SHIELD_1", "LO_QP", "SHIELD_2", "LO_IN", "SHIELD_3", "LO_QN", "SHIELD_4",
          "OUT_IP", "OUT_IN", "OUT_QP", "OUT_QN", "MID_IP", "MID_IN", "MID_QP", "MID_QN"]
SHIELD_END = 137.5
bus_span = {name: [1e9, -1e9] for name in TRACKS}


def track(name):
    return TRACK_Y0 + TRACK_PITCH * TRACKS.index(name)


def riser(x, y_from, net):
    # metal3 line from a metal2 bar up to the net's bus
    y_to = track(net)
    # every lo riser runs to the top lo bus, whichever bus it lands on
    top = track("LO_QN") if net.startswith("LO_") else y_to
    rect("m3", x - 0.13, y_from - 0.25, x + 0.13, top + 0.25)
    rect("via2", x - 0.095, y_from - 0.095, x + 0.095, y_from + 0.095)
    rect("via3", x - 0.095, y_to - 0.095, x + 0.095, y_to + 0.095)
    bus_span[net][0] = min(bus_span[net][0], x - 0.5)
    bus_span[net][1] = max(bus_span[net][1], x + 0.5)


def switch_group(x0, seg, drain_of):
    width = seg["w"] / seg["ng"]
    seg_w = seg["ng"] * 0.51 + 0.3
    gap = 1.0
    y_row1 = QUAD_Y - width
    y_row0 = QUAD_Y + CHANNEL
    comb = (QUAD_Y + CHANNEL / 2 - 0.2, QUAD_Y + CHANNEL / 2 + 0.2)
    pads = {0: y_row0 - 0.5, 1: QUAD_Y + 0.5}
    positions = [x0 + k * (seg_w + gap) for k in range(6)]
    for row, y in ((0, y_row0), (1, y_row1)):
        for k, x in enumerate(positions):
            device = Mos(canvas, "nmos", seg["w"], 0.13, seg["ng"], x, y)
            outer = 1 if row == 0 else -1
            strap = device.gate_strap(outer, ends=-0.05)
            if k in (0, 5):
                # dummy: strips and gate tied to the end tap
                for strip in device.strips:
                    if outer > 0:
                        rect("m1", strip[0], strip[3] - 0.1, strip[2], strap.bottom + 0.1)
                    else:
                        rect("m1", strip[0], strap.top - 0.1, strip[2], strip[1] + 0.1)
                rect("m1", strap.left, strap.bottom, x0 - 1.4 if k == 0 else positions[5] + seg_w + 1.4, strap.top)
                continue
            phase = ORDER[row][k - 1]
            rect("m2", strap.left, strap.bottom - 0.02, strap.right, strap.top + 0.02)
            strap_y = (strap.bottom + strap.top) / 2
            cut_array("via1", strap.left + 0.06, strap.bottom, strap.right - 0.06, strap.top)
            pad_y = pads[row]
            for index, strip in enumerate(device.strips):
                c = strip_centre(strip)
                if index % 2 == 1:
                    # source strips run to the comb
                    if row == 0:
                        rect("m1", strip[0], comb[0], strip[2], strip[1] + 0.1)
                    else:
                        rect("m1", strip[0], strip[3] - 0.1, strip[2], comb[1])
                else:
                    if row == 0:
                        rect("m1", c - 0.15, pad_y - 0.2, c + 0.15, strip[1] + 0.1)
                    else:
                        rect("m1", c - 0.15, strip[3] - 0.1, c + 0.15, pad_y + 0.2)
                    rect("via1", c - 0.095, pad_y - 0.095, c + 0.095, pad_y + 0.095)
            rect("m2", device.strips[0][0] - 0.07, pad_y - 0.15, device.strips[-1][2] + 0.07, pad_y + 0.15)
            # four risers per column, gates outermost so that no two lo risers run side by side
            lane = [x + 0.42, x + 0.92, x + seg_w - 0.92, x + seg_w - 0.42] if seg_w < 3 else \
                   [x + 0.6, x + 1.6, x + seg_w - 1.6, x + seg_w - 0.6]
            if row == 0:
                riser(lane[0], strap_y, "LO_" + phase)
                riser(lane[1], pad_y, drain_of(phase))
            else:
                riser(lane[3], strap_y, "LO_" + phase)
                riser(lane[2], pad_y, drain_of(phase))
    left, right = positions[1] - 0.5, positions[4] + seg_w + 0.5
    rect("m1", left, comb[0], right, comb[1])
    rect("m2", left - 3.0, comb[0], right + 3.0, comb[1])
    cut_array("via1", left, comb[0], right, comb[1])
    # end taps: dummies on metal1, vss down on metal4
    taps = (x0 - 1.0 - 0.78, positions[5] + seg_w + 1.0)
    for xt in taps:
        tap(xt, TAP_Y, 0.78, y_row0 + width + 1.2 - TAP_Y)
        stack(xt + 0.14, TAP_Y + 0.1, xt + 0.64, TAP_Y + 1.5, "m1", "m4")
        rect("m4", xt + 0.14, VSS_Y[0], xt + 0.64, TAP_Y + 1.5)
    # source comb down to the transconductor, at both ends
    for xr in (left - 2.7, right + 2.7):
        rect("m3", xr - 0.15, SPINE_Y[0], xr + 0.15, comb[1])
        cut_array("via2", xr - 0.15, comb[0], xr + 0.15, comb[1])
    return taps


# transconductor
DEVICE_Y = 20.0
LOWER = DEVICE_Y + 0.3
UPPER = DEVICE_Y + 2.5
RFIN_Y = (14.0, 15.0)


def gm_device(kind, w, l, ng, x, left_end, right_end):
    device = Mos(canvas, kind, w, l, ng, x, DEVICE_Y)
    for side in (1, -1):
        strap = device.gate_strap(side)
        rect("m1", left_end, strap.bottom, right_end, strap.top)
    for end in (device.x0 - 0.6, device.x1 + 0.3):
        rect("m1", end, DEVICE_Y - 0.51, end + 0.3, device.y1 + 0.51)
    for line in (LOWER, UPPER):
        rect("m2", device.x0, line, device.x1, line + 1.2)
    for index, strip in enumerate(device.strips):
        c = strip_centre(strip)
        line = LOWER if index % 2 == 0 else UPPER
        rect("m1", c - 0.105, line + 0.05, c + 0.105, line + 1.15)
        cut_array("via1", c - 0.105, line + 0.06, c + 0.105, line + 1.14)
    return device


def drop(x, line, y_to, via_to=None):
    # metal3 from a device line to a bus below or above
    rect("m3", x - 0.15, min(line + 0.05, y_to - 0.2), x + 0.15, max(line + 1.15, y_to + 0.2))
    cut_array("via2", x - 0.15, line + 0.1, x + 0.15, line + 1.1)
    if via_to:
        rect(via_to, x - 0.095, y_to - 0.095, x + 0.095, y_to + 0.095)


def spread(device, count, offset=0.0):
    step = (device.x1 - device.x0) / count
    return [device.x0 + step * (i + 0.5) + offset for i in range(count)]


def transconductor():
    cs_a = gm_device("nmos", 120, 0.13, 30, 56.0, 55.0, 90.2)
    cs_b = gm_device("nmos", 120, 0.13, 30, 74.0, 55.0, 90.2)
    cg = gm_device("nmos", 128, 0.13, 32, 94.0, 91.9, 111.2)
    sink = gm_device("nmos", 96, 0.26, 24, 114.0, 113.4, 131.5)
    csp = gm_device("pmos", 64, 0.13, 16, 134.0, 133.4, 146.6)

    # cs nmos: d_cs up, vss down
    spine = sum(SPINE_Y) / 2
    vss = sum(VSS_Y) / 2
    for device in (cs_a, cs_b):
        for x in spread(device, 5, -0.8):
            drop(x, UPPER, spine)
        for x in spread(device, 5, 0.8):
            drop(x, LOWER, vss, "via3")
    rect("m3", 56.0, SPINE_Y[0], 90.0, SPINE_Y[1])

    # cg: d_cg up, rfin down; sink: rfin and vss down
    for x in spread(cg, 5, -0.8):
        drop(x, UPPER, spine)
    for x in spread(cg, 5, 0.8):
        drop(x, LOWER, sum(RFIN_Y) / 2)
    for x in spread(sink, 4, -0.8):
        drop(x, UPPER, sum(RFIN_Y) / 2)
    for x in spread(sink, 4, 0.8):
        drop(x, LOWER, vss, "via3")
    rect("m3", 94.0, SPINE_Y[0], 123.5, SPINE_Y[1])
    rect("m3", 94.0, RFIN_Y[0], 129.5, RFIN_Y[1])
    rect("m4", 55.0, VSS_Y[0], 131.0, VSS_Y[1])

    # substrate ties under the row
    tap(55.0, 17.9, 74.0, 0.78)
    for x in (72.3, 90.5):
        stack(x, VSS_Y[0], x + 1.0, VSS_Y[1], "m1", "m4")

    # rfin to the top-metal rail and the input capacitors
    rect("m3", 111.3, 0.3, 113.3, RFIN_Y[1])
    stack(110.8, 0.2, 113.8, 2.8, "m3", "tm1")
    rect("tm1", 8.0, 0.0, 176.0, 3.0)
    label("tm1", 112.3, 1.5, "RFIN")

    # d_cs from the pmos over metal5 to the spine
    drop(138.0, UPPER, 27.5)
    stack(137.2, 26.2, 139.2, 28.2, "m3", "m5")
    rect("m5", 86.0, 26.2, 139.2, 28.2)
    stack(86.0, 26.2, 88.0, 28.2, "m3", "m5")
    rect("m3", 86.0, SPINE_Y[0], 88.0, 28.2)

    # vdd: pmos source up to the top-metal2 strap, n-well tie below
    cut_array("via2", 140.0, LOWER + 0.1, 142.0, LOWER + 1.1)
    stack(139.6, 16.5, 142.4, LOWER + 1.2, "m3", "tm2")
    pcell("ntap1", {"w": "4u", "l": "1u"}, 134.4, 17.3)
    stack(134.5, 17.4, 135.5, 18.2, "m1", "m2")
    rect("m2", 134.5, 17.4, 135.5, LOWER + 0.5)
    rect("nwell", 133.0, 4.0, 148.6, 25.2)

    # gate feeds: vb_cg and vb_sink down to the pins
    stack(91.9, 19.4, 92.9, 24.6, "m1", "m3")
    rect("m3", 91.9, 4.0, 92.9, 24.6)
    label("m3", 92.4, 4.5, "VB_CG")
    stack(130.6, 19.4, 131.5, 24.6, "m1", "m3")
    rect("m3", 130.6, 4.0, 131.5, 24.6)
    label("m3", 131.05, 4.5, "VB_SINK")

    # gn: first input capacitor, bias resistor to vb_csn
    stack(52.0, 19.4, 55.0, 24.6, "m1", "m5")
    rect("m5", 49.0, 19.4, 55.0, 24.6)
    r1 = pcell("rppd", {"w": "0.5u", "l": "5u", "b": "0"}, 53.5, 10.0)
    pads = r1("m1")
    rect("m1", 53.3, pads[1][1], 54.2, 19.6)
    stack(53.0, pads[0][1] - 1.2, 54.5, pads[0][3], "m1", "m3")
    label("m3", 53.75, pads[0][1] - 0.6, "VB_CSN")

    # gp: second input capacitor, bias resistor to vb_csp in the pmos well
    stack(143.3, 19.4, 146.6, 24.6, "m1", "m5")
    rect("m5", 143.3, 19.4, 150.5, 24.6)
    r2 = pcell("rppd", {"w": "0.5u", "l": "10u", "b": "0"}, 146.0, 6.0)
    pads = r2("m1")
    rect("m1", 145.9, pads[1][1], 146.6, 19.6)
    stack(145.6, pads[0][1] - 1.2, 146.9, pads[0][3], "m1", "m3")
    label("m3", 146.25, pads[0][1] - 0.6, "VB_CSP")

    pcell("cmim", {"w": "45u", "l": "45u"}, 5.0, 5.0)
    rect("tm1", 10.0, 0.0, 40.0, 6.0)
    pcell("cmim", {"w": "26u", "l": "26u"}, 150.0, 8.0)
    rect("tm1", 155.0, 0.0, 170.0, 9.0)


# loads
LOAD_Y = 68.0
RAIL_Y = (LOAD_Y + 80.0, LOAD_Y + 85.0)


def load(origin, sign, out_net, mid_net, pin):
    def x(u):
        return origin + sign * u

    def r(layer, u0, v0, u1, v1):
        return rect(layer, x(u0), LOAD_Y + v0, x(u1), LOAD_Y + v1)

    def s(u0, v0, u1, v1, lower, upper):
        stack(min(x(u0), x(u1)), LOAD_Y + v0, max(x(u0), x(u1)), LOAD_Y + v1, lower, upper)

    def place(name, params, u0, u1, v0):
        return pcell(name, params, min(x(u0), x(u1)), LOAD_Y + v0)

    place("cmim", {"w": "26u", "l": "26u"}, 2.0, 28.0, 2.0)
    place("cmim", {"w": "45u", "l": "45u"}, 2.0, 47.0, 32.0)
    r2 = place("rppd", {"w": "4u", "l": "5.5u", "b": "0"}, 31.0, 35.0, 8.0)
    r1 = place("rppd", {"w": "8u", "l": "3.58u", "b": "0"}, 37.0, 45.0, 16.0)
    place("ntap1", {"w": "2u", "l": "1u"}, 38.5, 40.5, 12.5)
    r("nwell", 29.8, 6.5, 46.2, 21.5)
    r2_pads = sorted(r2("m1"), key=lambda p: p[1])
    r1_pads = sorted(r1("m1"), key=lambda p: p[1])

    # mid: resistor tops, second capacitor's top plate, first capacitor's bottom plate
    r("m1", 31.0, r2_pads[1][1] - LOAD_Y, 35.0, 20.3)
    r("m1", 31.0, r1_pads[1][1] - LOAD_Y, 45.0, 20.3)
    s(31.0, 20.3, 36.0, 23.0, "m1", "m5")
    r("m5", 31.0, 20.3, 36.0, 31.6)
    r("tm1", 20.0, 21.0, 36.0, 27.6)
    s(31.0, 23.5, 36.0, 27.6, "m5", "tm1")
    r("m5", 44.0, track(mid_net) - LOAD_Y - 0.3, 47.4, 31.6)
    rect("via4", x(45.7) - 0.095, track(mid_net) - 0.095, x(45.7) + 0.095, track(mid_net) + 0.095)
    reach(mid_net, x(45.7))

    # out: second resistor's foot, second capacitor's bottom plate
    s(31.0, 5.0, 35.0, r2_pads[0][3] - LOAD_Y, "m1", "m5")
    r("m5", 28.0, 5.0, 35.0, r2_pads[0][3] - LOAD_Y)
    r("m5", 31.5, track(out_net) - LOAD_Y - 0.3, 34.5, 5.0)
    rect("via4", x(33.0) - 0.095, track(out_net) - 0.095, x(33.0) + 0.095, track(out_net) + 0.095)
    reach(out_net, x(33.0))
    label("m5", x(33.0), LOAD_Y - 3.0, pin)

    # vdd: first resistor's foot and the well tie, up to top metal2
    s(37.5, 11.5, 42.5, r1_pads[0][3] - LOAD_Y, "m1", "tm2")
    r("tm2", 37.5, 11.5, 42.5, RAIL_Y[1] - LOAD_Y)
    s(37.5, 33.0, 42.5, 76.0, "tm1", "tm2")


def reach(net, x):
    bus_span[net][0] = min(bus_span[net][0], x - 1.0)
    bus_span[net][1] = max(bus_span[net][1], x + 1.0)


# top cell
def cg_drain(phase):
    return "OUT_" + phase


def cs_drain(phase):
    return CS_DRAIN[phase]


transconductor()
switch_group(57.2, CS_SEG, cs_drain)
cg_taps = switch_group(103.0, CG_SEG, cg_drain)
# sense line of the vb_lo loop, taken from the cg source comb
label("m2", 106.0, QUAD_Y + CHANNEL / 2, "D_CG")
load(0.0, 1, "OUT_IP", "MID_IP", "IFI_P")
load(50.0, 1, "OUT_IN", "MID_IN", "IFI_N")
load(150.0, -1, "OUT_QN", "MID_QN", "IFQ_N")
load(200.0, -1, "OUT_QP", "MID_QP", "IFQ_P")

lo_end = max(bus_span[name][1] for name in TRACKS if name.startswith("LO_"))
for name in TRACKS:
    y = track(name)
    if name.startswith("SHIELD"):
        rect("m4", 52.0, y - 0.15, SHIELD_END, y + 0.15)
        rect("via3", SHIELD_END - 0.545, y - 0.095, SHIELD_END - 0.355, y + 0.095)
    elif name.startswith("LO_"):
        rect("m4", 52.0, y - 0.15, lo_end, y + 0.15)
        label("m4", 52.5, y, name)
    else:
        rect("m4", bus_span[name][0], y - 0.25, bus_span[name][1], y + 0.25)

# shields to the substrate tie at the right end of the cg group
rect("m3", SHIELD_END - 0.6, track("SHIELD_0") - 0.25, SHIELD_END - 0.3, track("SHIELD_4") + 0.25)
rect("m4", cg_taps[1] + 0.14, TAP_Y + 1.0, cg_taps[1] + 0.64, track("SHIELD_0"))

rect("tm2", 0.0, RAIL_Y[0], 200.0, RAIL_Y[1])
# vdd down to the pmos between the q loads, clear of every second capacitor's top plate
rect("tm2", 149.0, 36.0, 151.4, RAIL_Y[1])
rect("tm2", 139.6, 36.0, 151.4, 40.0)
rect("tm2", 139.6, 16.5, 142.4, 40.0)
label("tm2", 100.0, sum(RAIL_Y) / 2, "VDD")
label("m4", 60.0, sum(VSS_Y) / 2, "VSS")

finish(layout, globals().get("gds", "build/gds/wakiq_core.gds"))
