import os
import sys

import klayout.db as db

DBU = 0.001
GRID = 0.005

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "rs": (66, 13), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "boundary": (235, 4),
    "m1.label": (68, 5), "m2.label": (69, 5), "m3.label": (70, 5),
}

layout = db.Layout()
layout.dbu = DBU
top = layout.create_cell("cml_div2")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(layer, x1, y1, x2, y2, size, space, margin):
    """Centred array of square cuts inside a box, at least one each way."""
    pitch = size + space
    spans = []
    for low, high in ((x1, x2), (y1, y2)):
        count = max(1, int((high - low - 2 * margin - size) / pitch + 1e-6) + 1)
        start = (low + high) / 2 - (count - 1) * pitch / 2
        spans.append([start + i * pitch for i in range(count)])
    for x in spans[0]:
        for y in spans[1]:
            square(layer, x, y, size)


# VIA STACKS
VIA = {
    "mcon": (0.17, "li", 0.0, "m1", 0.06),
    "via1": (0.15, "m1", 0.085, "m2", 0.085),
    "via2": (0.20, "m2", 0.085, "m3", 0.065),
    "via3": (0.20, "m3", 0.09, "m4", 0.065),
}
STACK = ["li", "m1", "m2", "m3", "m4"]
CUT = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}


def stack(x, y, low, high):
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT[(lower, upper)]
        size, _, below, _, above = VIA[cut]
        square(cut, x, y, size)
        if lower != "li":
            square(lower, x, y, size + 2 * below)
        square(upper, x, y, size + 2 * above)
    if low != "m3" and high == "m4":
        square("m3", x, y, 0.5)  # met3 minimum area


def wire(layer, x1, y1, x2, y2, width):
    if abs(x1 - x2) < 1e-9:
        rect(layer, x1 - width / 2, min(y1, y2) - width / 2, x1 + width / 2, max(y1, y2) + width / 2)
    else:
        rect(layer, min(x1, x2) - width / 2, y1 - width / 2, max(x1, x2) + width / 2, y1 + width / 2)


M2W = 0.30
M3W = 0.34


def riser(x, y1, y2):
    """Vertical met3 between two met2 points."""
    stack(x, y1, "m2", "m3")
    stack(x, y2, "m2", "m3")
    wire("m3", x, y1, x, y2, M3W)


# MOS FINGER ARRAY
class Mos:
    """Fingers along x in the half with sign `side`; u is the distance from the cell axis."""

    def __init__(self, side, u_start, bottom, width, length, gates, strips):
        self.side = side
        self.bottom = bottom
        self.top = bottom + width
        self.length = length
        self.pitch = length + 0.33
        self.gates = gates
        self.strips = strips
        self.strip_u = [u_start + 0.145 + i * self.pitch for i in range(len(strips))]
        self.gate_u = [u + self.pitch / 2 for u in self.strip_u[:-1]]
        self.u_end = self.strip_u[-1] + 0.145
        self.u_start = u_start

    def x(self, u):
        return self.side * u

    def box(self, layer, u1, y1, u2, y2):
        rect(layer, self.x(u1), y1, self.x(u2), y2)

    def draw(self):
        bottom, top = self.bottom, self.top
        self.box("diff", self.u_start, bottom, self.u_end, top)
        self.box("nsdm", self.u_start - 0.125, bottom - 0.125, self.u_end + 0.125, top + 0.125)

        # gates and bars
        # A gates meet a bar above the diffusion and B gates one below. Each bar clears the other
        # set's end caps by 0.21, so the two sets can alternate finger by finger.
        for u, side in zip(self.gate_u, self.gates):
            y1 = bottom - 0.67 if side == "B" else bottom - 0.13
            y2 = top + 0.67 if side == "A" else top + 0.13
            self.box("poly", u - self.length / 2, y1, u + self.length / 2, y2)
        for side, (y1, y2) in (("A", (top + 0.34, top + 0.67)), ("B", (bottom - 0.67, bottom - 0.34))):
            where = [u for u, s in zip(self.gate_u, self.gates) if s == side]
            if not where:
                continue
            low, high = min(where) - 0.165, max(where) + 0.165
            middle = (y1 + y2) / 2
            self.box("poly", low, y1, high, y2)
            self.box("npc", low - 0.02, y1 - 0.02, high + 0.02, y2 + 0.02)
            for u in where:
                square("licon", self.x(u), middle, 0.17)
                square("mcon", self.x(u), middle, 0.17)
            self.box("li", low - 0.02, middle - 0.085, high + 0.02, middle + 0.085)
            self.box("m1", low, middle - 0.12, high, middle + 0.12)

        # source and drain strips
        count, span, first = self.contact_rows()
        mcons = int((span - 0.17) / 0.36 + 1e-6) + 1
        mcon_first = first + (span - (mcons - 1) * 0.36 - 0.17) / 2
        for u in self.strip_u:
            for i in range(count):
                square("licon", self.x(u), first + 0.085 + i * 0.34, 0.17)
            for i in range(mcons):
                square("mcon", self.x(u), mcon_first + 0.085 + i * 0.36, 0.17)
            self.box("li", u - 0.085, first - 0.08, u + 0.085, first + span + 0.08)
            self.box("m1", u - 0.13, first - 0.06, u + 0.13, first + span + 0.06)

    def contact_rows(self):
        """Licon rows on a strip: their count, the span they cover and the first row's bottom."""
        count = int((self.top - self.bottom - 0.29) / 0.34 + 1e-6) + 1
        span = (count - 1) * 0.34 + 0.17
        return count, span, self.bottom + (self.top - self.bottom - span) / 2

    def gate_y(self, side):
        return self.top + 0.505 if side == "A" else self.bottom - 0.505

    def strap(self, net, y):
        """met2 bus over the strips of one net, with a via1 on each."""
        where = [u for u, n in zip(self.strip_u, self.strips) if n == net]
        for u in where:
            square("via1", self.x(u), y, 0.15)
        self.box("m2", min(where) - 0.16, y - M2W / 2, max(where) + 0.16, y + M2W / 2)

    def vias(self, net, y1, y2):
        for u in [u for u, n in zip(self.strip_u, self.strips) if n == net]:
            cuts("via1", self.x(u) - 0.1, y1, self.x(u) + 0.1, y2, 0.15, 0.17, 0.0)

    def dummy(self, u_start, tie_y):
        """One finger with gate, drain and source tied to the tap row, which LVS drops as shorted."""
        finger = Mos(self.side, u_start, self.bottom, self.top - self.bottom, self.length, ["A"], ["vss", "vss"])
        finger.draw_dummy(tie_y)

    def draw_dummy(self, tie_y):
        bottom, top = self.bottom, self.top
        self.box("diff", self.u_start, bottom, self.u_end, top)
        self.box("nsdm", self.u_start - 0.125, bottom - 0.125, self.u_end + 0.125, top + 0.125)
        u = self.gate_u[0]
        self.box("poly", u - self.length / 2, bottom - 0.13, u + self.length / 2, top + 0.67)
        self.box("poly", u - 0.165, top + 0.34, u + 0.165, top + 0.67)
        self.box("npc", u - 0.185, top + 0.32, u + 0.185, top + 0.69)
        square("licon", self.x(u), top + 0.505, 0.17)
        count, span, first = self.contact_rows()
        for s in self.strip_u:
            for i in range(count):
                square("licon", self.x(s), first + 0.085 + i * 0.34, 0.17)
            self.box("li", s - 0.085, first - 0.08, s + 0.085, tie_y)
        self.box("li", self.strip_u[0] - 0.085, top + 0.42, self.strip_u[1] + 0.085, top + 0.59)


# FLOORPLAN
HALF = 16.6
HEIGHT = 72.6
RING_IN = 16.0

Y_VDD = (1.2, 2.4)
Y_LOAD = 2.8
LOAD_BODY = 7.0
CHANNEL = ["vss", "ip", "in", "vss", "qp", "qn", "vss"]  # shields keep I off Q
Y_CHANNEL = 14.6
Y_PAIR = 19.3
Y_TAPROW = 22.7
Y_SWITCH = 23.5
SWITCH_W = 3.0
Y_GN, Y_GP = 27.7, 28.6
Y_TAIL = 29.3
TAIL_W = 12.0
Y_JOG = Y_TAIL + TAIL_W + 0.4
Y_MIM = Y_JOG + 1.5
MIM_H = 19.2
Y_ROW0 = Y_MIM + MIM_H + 1.8
ROW_PITCH = 1.2

U_LATCH, U_DATA = 3.625, 10.915
U_OUT_A, U_OUT_B = 7.6, 13.2
U_TRUNK = 3.645
U_RISER = 15.3
U_LATCH_TAIL = 1.25


def span(fingers, length):
    """Diffusion length of a finger array along x."""
    return fingers * (length + 0.33) + 0.29


# The Q rows lie nearer the pairs, so each Q gate drop runs on to its I twin's row and has the same length.
DROP_END = {"ip": "ip", "in": "in", "qp": "ip", "qn": "in"}


def channel_y(net):
    return Y_CHANNEL + 0.6 * CHANNEL.index(net)


def latch(side, nets):
    """One latch: pair row, switches and tails, drawn on one side of the axis."""
    out_a, out_b = nets["drain_a"], nets["drain_b"]

    # latch pair, gates A B B A A B on single fingers
    latch_pair = Mos(side, 1.0 + 0.77 + 0.27, Y_PAIR, 2.5, 0.15, list("ABBAAB"),
                     [out_a, "s", out_b, "s", out_a, "s", out_b])
    data_pair = Mos(side, 6.85 + 0.77 + 0.27, Y_PAIR, 2.0, 0.15, list("AABBBBAAAABB"),
                    ["s", out_a, "s", out_b, "s", out_b, "s", out_a, "s", out_a, "s", out_b, "s"])
    rect("nsdm", side * 0.875, Y_PAIR - 0.125, side * 15.105, Y_PAIR + 2.625)
    for device in (latch_pair, data_pair):
        device.draw()
        device.dummy(device.u_start - 0.27 - 0.77, Y_TAPROW + 0.17)
        device.dummy(device.u_end + 0.27, Y_TAPROW + 0.17)

    # pair buses
    y_b, y_s, y_a = Y_PAIR + 0.45, Y_PAIR + 1.0, Y_PAIR + 1.55
    for net, y in ((out_a, y_a), (out_b, y_b)):
        for device in (latch_pair, data_pair):
            device.vias(net, y - 0.075, y + 0.075)
        low = min(u for u, n in zip(latch_pair.strip_u, latch_pair.strips) if n == net) - 0.16
        high = max(u for u, n in zip(data_pair.strip_u, data_pair.strips) if n == net) + 0.16
        rect("m2", side * low, y - M2W / 2, side * high, y + M2W / 2)
    latch_pair.strap("s", y_s)
    data_pair.strap("s", y_s)

    # outputs: one straight met3 from the drain bus to the bottom edge
    for u, y, net in ((U_OUT_A, y_a, out_a), (U_OUT_B, y_b, out_b)):
        stack(side * u, y, "m2", "m3")
        stack(side * u, channel_y(net), "m2", "m3")
        wire("m3", side * u, y, side * u, M3W / 2, M3W)
        label("m3", net, side * u, 0.3)

    # gate drops to the channel
    for device, u, gate, net in ((latch_pair, 2.6, "A", nets["latch_a"]), (latch_pair, 4.7, "B", nets["latch_b"]),
                                 (data_pair, 9.0, "A", nets["data_a"]), (data_pair, 12.3, "B", nets["data_b"])):
        y = device.gate_y(gate)
        stack(side * u, y, "m1", "m3")
        stack(side * u, channel_y(net), "m2", "m3")
        wire("m3", side * u, y, side * u, channel_y(DROP_END[net]), M3W)

    # clock switches
    latch_switch = Mos(side, U_LATCH - span(8, 0.15) / 2, Y_SWITCH, SWITCH_W, 0.15, ["A"] * 8,
                       ["t", "s"] * 4 + ["t"])
    data_switch = Mos(side, U_DATA - span(12, 0.15) / 2, Y_SWITCH, SWITCH_W, 0.15, ["A"] * 12,
                      ["t", "s"] * 6 + ["t"])
    y_low, y_high = Y_SWITCH + 0.45, Y_SWITCH + SWITCH_W - 0.45
    for device, u in ((latch_switch, U_LATCH), (data_switch, U_DATA)):
        device.draw()
        device.strap("s", y_low)
        device.strap("t", y_high)
        riser(side * u, Y_PAIR + 1.0, y_low)

    # clock taps, both at the same offset so the line feeds stay mirrored
    for device, u, clock in ((latch_switch, U_LATCH - 0.7, nets["clock_latch"]),
                             (data_switch, U_DATA - 0.7, nets["clock_data"])):
        y = device.gate_y("A")
        y_line = Y_GP if clock == "gp" else Y_GN
        stack(side * u, y, "m1", "m3")
        stack(side * u, y_line, "m2", "m3")
        wire("m3", side * u, y, side * u, y_line, M3W)

    # tails
    # The latch tail starts clear of the reference diode's nsdm, so both tails sit off their switches' centres.
    latch_tail = Mos(side, U_LATCH_TAIL, Y_TAIL, TAIL_W, 0.5, ["A"] * 8, ["vss", "d"] * 4 + ["vss"])
    data_tail = Mos(side, U_LATCH_TAIL + span(8, 0.5) + 0.7, Y_TAIL, TAIL_W, 0.5, ["A"] * 7, ["d", "vss"] * 4)
    for device, u in ((latch_tail, U_LATCH + 0.7), (data_tail, U_DATA + 0.7)):
        device.draw()
        device.strap("d", Y_TAIL + 0.45)
        device.vias("vss", Y_TAIL + 1.1, Y_TAIL + TAIL_W - 0.3)
        riser(side * u, Y_TAIL + 0.45, y_high)


# DEVICES
master = {"drain_a": "in", "drain_b": "ip", "latch_a": "ip", "latch_b": "in",
          "data_a": "qn", "data_b": "qp", "clock_data": "gp", "clock_latch": "gn"}
slave = {"drain_a": "qn", "drain_b": "qp", "latch_a": "qp", "latch_b": "qn",
         "data_a": "ip", "data_b": "in", "clock_data": "gn", "clock_latch": "gp"}
latch(-1, master)
latch(1, slave)

# output channel
for row, net in enumerate(CHANNEL):
    y = Y_CHANNEL + 0.6 * row
    if net == "vss":
        wire("m2", -RING_IN - 0.25, y, RING_IN + 0.25, y, M2W)
        for side in (-1, 1):
            square("via1", side * (RING_IN + 0.17), y, 0.15)
    else:
        wire("m2", -14.0, y, 14.0, y, M2W)

# reference diode on the axis
reference = Mos(1, -span(1, 0.5) / 2, Y_TAIL, TAIL_W, 0.5, ["A"], ["vss", "ib"])
reference.draw()
reference.vias("vss", Y_TAIL + 1.1, Y_TAIL + TAIL_W - 0.3)
rect("m1", reference.strip_u[1] - 0.13, Y_TAIL + TAIL_W - 0.2,
     reference.strip_u[1] + 0.13, Y_TAIL + TAIL_W + 0.62)

# tail row: vss strap and ib gate strip
rect("m2", -RING_IN - 0.34, Y_TAIL + 1.0, RING_IN + 0.34, Y_TAIL + TAIL_W - 0.2)
label("m2", "vss", -RING_IN + 1.0, Y_TAIL + TAIL_W / 2)
for side in (-1, 1):
    cuts("via1", side * (RING_IN + 0.17) - 0.1, Y_TAIL + 1.1, side * (RING_IN + 0.17) + 0.1,
         Y_TAIL + TAIL_W - 0.3, 0.15, 0.17, 0.0)
y_ib = Y_TAIL + TAIL_W + 0.505
rect("m1", -14.9, y_ib - 0.12, 14.9, y_ib + 0.12)
stack(-12.9, y_ib, "m1", "m2")
wire("m2", -HALF, y_ib, -12.9, y_ib, M2W)
label("m2", "ib", -HALF + 0.3, y_ib)

# clock lines, fed halfway between their two taps
for clock, y, side in (("gp", Y_GP, -1), ("gn", Y_GN, 1)):
    near, far = U_LATCH - 0.7, U_DATA - 0.7
    wire("m2", min(side * far, -side * near), y, max(side * far, -side * near), y, M2W)
    feed = side * U_TRUNK
    assert abs(abs(feed - side * far) - abs(feed + side * near)) < 1e-6
    riser(feed, Y_JOG, y)

# tap rows between the pairs and the switches, and over the tails
# The upper row keeps the reference diode within the 15 um latch-up distance of a tap.
for y in (Y_TAPROW, Y_TAIL + TAIL_W + 1.1):
    rect("tap", -RING_IN, y, RING_IN, y + 0.34)
    rect("psdm", -RING_IN - 0.125, y - 0.125, RING_IN + 0.125, y + 0.465)
    rect("li", -RING_IN, y + 0.085, RING_IN, y + 0.255)
    rect("m1", -RING_IN, y + 0.05, RING_IN, y + 0.29)
    cuts("licon", -RING_IN + 0.2, y + 0.085, RING_IN - 0.2, y + 0.255, 0.17, 0.34, 0.0)
    cuts("mcon", -RING_IN + 0.2, y + 0.085, RING_IN - 0.2, y + 0.255, 0.17, 0.34, 0.0)

# RING
RING_Y = (0.5, HEIGHT - 1.4)
for x1, y1, x2, y2 in ((-RING_IN - 0.34, RING_Y[0], RING_IN + 0.34, RING_Y[0] + 0.34),
                       (-RING_IN - 0.34, RING_Y[1], RING_IN + 0.34, RING_Y[1] + 0.34),
                       (-RING_IN - 0.34, RING_Y[0], -RING_IN, RING_Y[1] + 0.34),
                       (RING_IN, RING_Y[0], RING_IN + 0.34, RING_Y[1] + 0.34)):
    rect("tap", x1, y1, x2, y2)
    rect("li", x1, y1, x2, y2)
    rect("m1", x1, y1, x2, y2)
    if x2 - x1 < 1.0:
        y1, y2 = y1 + 0.6, y2 - 0.6
    cuts("licon", x1, y1, x2, y2, 0.17, 0.34, 0.085)
    cuts("mcon", x1, y1, x2, y2, 0.17, 0.34, 0.085)
for x1, y1, x2, y2 in ((-RING_IN - 0.465, RING_Y[0] - 0.125, RING_IN + 0.465, RING_Y[0] + 0.465),
                       (-RING_IN - 0.465, RING_Y[1] - 0.125, RING_IN + 0.465, RING_Y[1] + 0.465),
                       (-RING_IN - 0.465, RING_Y[0] - 0.125, -RING_IN + 0.125, RING_Y[1] + 0.465),
                       (RING_IN - 0.125, RING_Y[0] - 0.125, RING_IN + 0.465, RING_Y[1] + 0.465)):
    rect("psdm", x1, y1, x2, y2)


# POLY RESISTORS
def resistor(x1, y1, width, body, vertical):
    """High-resistance poly with its two heads; returns the head centres."""
    length = body + 2 * 2.08

    def box(layer, a1, b1, a2, b2):
        if vertical:
            rect(layer, x1 + b1, y1 + a1, x1 + b2, y1 + a2)
        else:
            rect(layer, x1 + a1, y1 + b1, x1 + a2, y1 + b2)

    box("poly", 0, -width / 2, length, width / 2)
    box("rs", 2.08, -width / 2, 2.08 + body, width / 2)
    slots = max(1, int((width - 0.19) / 0.71 + 1e-6) + 1)
    for head in (0.0, length - 2.16):
        box("li", head, -width / 2, head + 2.16, width / 2)
        half = width / 2 - 0.02 if width > 1 else 0.125
        box("m1", head + 0.03, -half, head + 2.13, half)
        for k in range(slots):
            offset = (k - (slots - 1) / 2) * 0.71
            box("licon", head + 0.08, offset - 0.095, head + 2.08, offset + 0.095)
        mcon_rows = max(1, int((width - 0.17) / 0.36 + 1e-6) + 1)
        for k in range(mcon_rows):
            offset = (k - (mcon_rows - 1) / 2) * 0.36
            for j in range(6):
                along = head + 0.175 + j * 0.36
                box("mcon", along - 0.085, offset - 0.085, along + 0.085, offset + 0.085)
    if vertical:
        return (x1, y1 + 1.08), (x1, y1 + length - 1.08)
    return (x1 + 1.08, y1), (x1 + length - 1.08, y1)


def implant(x1, y1, x2, y2):
    """rpm, psdm and npc around a group of resistors, given the poly extent."""
    rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    rect("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    rect("psdm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


# LOADS
rect("m2", -15.6, Y_VDD[0], 15.6, Y_VDD[1])
label("m2", "vdd", 0.0, sum(Y_VDD) / 2)
for side in (-1, 1):
    for u in (U_OUT_A, U_OUT_B):
        x = side * u
        _, output_head = resistor(x, Y_LOAD, 2.85, LOAD_BODY, True)
        implant(x - 1.425, Y_LOAD, x + 1.425, Y_LOAD + LOAD_BODY + 4.16)
        rect("m1", x - 1.405, Y_VDD[0] + 0.05, x + 1.405, Y_LOAD + 2.0)
        cuts("via1", x - 1.3, Y_VDD[0] + 0.1, x + 1.3, Y_VDD[1] - 0.1, 0.15, 0.17, 0.0)
        stack(x, output_head[1], "m1", "m3")

# CLOCK COUPLING AND COMMON MODE
def mim(x1, y1, width, height):
    """met3 bottom plate around a capm top plate; via3 to met4 over the top plate."""
    rect("m3", x1 - 0.2, y1 - 0.2, x1 + width + 0.2, y1 + height + 0.2)
    rect("capm", x1, y1, x1 + width, y1 + height)
    rect("m4", x1 + 0.195, y1 + 0.195, x1 + width - 0.195, y1 + height - 0.195)
    cuts("via3", x1, y1, x1 + width, y1 + height, 0.2, 0.2, 0.3)


mim(-14.6, Y_MIM + 0.2, 10.0, MIM_H)
mim(4.6, Y_MIM + 0.2, 10.0, MIM_H)
mim(-3.0, Y_MIM + 0.2, 6.0, 16.8)

# gp and gn trunks
for side in (-1, 1):
    wire("m3", side * 6.6, Y_JOG, side * 6.6, Y_MIM + 0.2, M3W)
    stack(side * 6.6, Y_JOG, "m2", "m3")
    wire("m2", side * 6.6, Y_JOG, side * U_TRUNK, Y_JOG, M2W)

# ccm bottom plate to the vss strap
stack(0.0, Y_TAIL + TAIL_W / 2, "m2", "m3")
wire("m3", 0.0, Y_TAIL + TAIL_W / 2, 0.0, Y_MIM + 0.2, M3W)

# clock inputs on the top edge
for side, net in ((-1, "clkp"), (1, "clkn")):
    x = side * 10.2
    rect("m4", x - 0.8, Y_MIM + 6.0, x + 0.8, HEIGHT - 0.1)
    cuts("via3", x - 0.8, HEIGHT - 0.9, x + 0.8, HEIGHT - 0.1, 0.2, 0.2, 0.1)
    rect("m3", x - 0.8, HEIGHT - 0.9, x + 0.8, HEIGHT - 0.1)
    label("m3", net, x, HEIGHT - 0.5)

# resistor rows: rbp and rbn, then rbot and rtop as two segments each
row_y = [Y_ROW0 + i * ROW_PITCH for i in range(6)]
X_LEFT = -14.6
heads = {}
for row in (0, 1):
    heads[("rbp", row)] = resistor(X_LEFT, row_y[row], 0.35, 3.0, False)
    heads[("rbn", row)] = resistor(-X_LEFT - 7.16, row_y[row], 0.35, 3.0, False)
for row in (2, 3):
    heads[("rbot", row)] = resistor(X_LEFT, row_y[row], 0.35, 20.0, False)
for row in (4, 5):
    heads[("rtop", row)] = resistor(X_LEFT, row_y[row], 0.35, 14.0, False)
implant(X_LEFT, row_y[0] - 0.175, -X_LEFT, row_y[5] + 0.175)

# series joints
for name, end, rows in (("rbp", 1, (0, 1)), ("rbn", 0, (0, 1)), ("rbot", 1, (2, 3)), ("rtop", 1, (4, 5))):
    x = heads[(name, rows[0])][end][0]
    rect("m1", x - 1.05, row_y[rows[0]] - 0.125, x + 1.05, row_y[rows[1]] + 0.125)

# cm node: rbp, rbn, rbot and rtop heads and the ccm top plate
x_cm = heads[("rbp", 1)][0][0]
rect("m1", x_cm - 1.05, row_y[1] - 0.125, x_cm + 1.05, row_y[2] + 0.125)
x_cm_right = heads[("rbn", 1)][1][0]
for x, row in ((x_cm, 1), (x_cm_right, 1), (x_cm, 4)):
    stack(x, row_y[row], "m1", "m2")
wire("m2", x_cm, row_y[1], x_cm_right, row_y[1], M2W)
wire("m2", x_cm, row_y[1], x_cm, row_y[4], M2W)
rect("m4", -0.6, Y_MIM + 16.0, 0.6, row_y[1] + 0.3)
stack(0.0, row_y[1], "m2", "m4")

# gp and gn to the coupling MIMs
for side, key in ((-1, ("rbp", 0)), (1, ("rbn", 0))):
    x = heads[key][0 if side < 0 else 1][0]
    stack(x, row_y[0], "m1", "m3")
    wire("m3", x, row_y[0], x, Y_MIM + MIM_H, M3W)

# rbot to vss, rtop to vdd
x_low = heads[("rbot", 3)][0][0]
rect("m1", -RING_IN - 0.1, row_y[3] - 0.125, x_low, row_y[3] + 0.125)
x_high = heads[("rtop", 5)][0][0]
rect("m1", -U_RISER - 0.2, row_y[5] - 0.125, x_high, row_y[5] + 0.125)
stack(-U_RISER, row_y[5], "m1", "m4")
# The riser's twin on the right ends open, so that qp and clkn see the same vdd wire as ip and clkp.
for side in (-1, 1):
    stack(side * U_RISER, sum(Y_VDD) / 2, "m2", "m4")
    wire("m4", side * U_RISER, sum(Y_VDD) / 2, side * U_RISER, row_y[5], 0.6)

rect("boundary", -HALF, 0.0, HALF, HEIGHT)

output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cml_div2.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
