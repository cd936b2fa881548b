import klayout.db as db

ly = db.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("ota")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
LAYER = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
WIRE = 0.3          # routing width on Metal2 to Metal4
PITCH = 0.8         # track pitch in a channel
drops = []          # (x, bottom, top, net) of every Metal2 drop, checked for clashes at the end
spines = []         # the same for Metal4


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, lower, upper, net):
    """Vias with 0.4 um pads from Metal`lower` up to Metal`upper` at one point."""
    if lower <= 2 <= upper:
        drops.append((x, y, y, net))
    if upper >= 4:
        spines.append((x, y, y, net))
    for level in range(lower, upper + 1):
        square(METALS[level - 1], x, y, 0.4)
        if level < upper:
            square(f"Via{level}", x, y, 0.19)


def place(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes(cell, layer):
    found = set()
    iterator = cell.begin_shapes_rec(LAYER[layer])
    while not iterator.at_end():
        found.add(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return sorted(found, key=lambda shape: shape.left)


# CHANNELS
# Each channel holds one horizontal Metal3 track per net, in the order given from the bottom up.

class Channel:
    def __init__(self, y, nets):
        self.track = {net: y + PITCH * index for index, net in enumerate(nets)}
        self.span = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.track[net]
            box("Metal3", low - WIRE, y - WIRE / 2, high + WIRE, y + WIRE / 2)


def drop(x, y, channel, net):
    """Metal2 from (x, y) to the net's track, with the via onto it."""
    end = channel.track[net]
    box("Metal2", x - WIRE / 2, min(y, end) - WIRE / 2, x + WIRE / 2, max(y, end) + WIRE / 2)
    square("Via2", x, end, 0.19)
    channel.reach(net, x)
    drops.append((x, min(y, end), max(y, end), net))


def spine(net, x, channels, low=None, high=None):
    """Metal4 joining the net's tracks in several channels, optionally running on to a plate."""
    ends = [channel.track[net] for channel in channels] + [end for end in (low, high) if end is not None]
    box("Metal4", x - WIRE / 2, min(ends) - WIRE / 2, x + WIRE / 2, max(ends) + WIRE / 2)
    for channel in channels:
        square("Via3", x, channel.track[net], 0.19)
        channel.reach(net, x)
    spines.append((x, min(ends), max(ends), net))


# DEVICES

def mos(kind, w, l, ng, x, y, even, odd, gate, gate_up, below, above, even_up=False):
    """A MOS PCell, its S/D stripes strapped on Metal2 by parity and its fingers joined by a poly bar.

    Even stripes leave towards `below` (or `above` with even_up), odd stripes towards the other channel.
    """
    x, y = snap(x), snap(y)
    cell = place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
    finger = w / ng
    stripes = [shape.center().x + x for shape in shapes(cell, "Metal1") if abs(shape.height() - finger) < 1e-6]
    stripes = sorted(set(round(value, 3) for value in stripes))
    fingers = sorted(set((round(shape.left + x, 3), round(shape.right + x, 3)) for shape in shapes(cell, "GatPoly")))
    inset, strap = (0.25, 0.24) if finger < 2 else (0.3, WIRE)

    # source and drain straps
    for parity, net, up in ((0, even, even_up), (1, odd, not even_up)):
        centers = stripes[parity::2]
        level = y + finger - inset if up else y + inset
        for center in centers:
            square("Metal1", center, level, 0.29)
            square("Via1", center, level, 0.19)
        box("Metal2", centers[0] - 0.15, level - strap / 2, centers[-1] + 0.15, level + strap / 2)
        drop(centers[0], level, above if up else below, net)

    # gate bar, tapped beyond the last stripe
    side = 1 if gate_up else -1
    edge = y + finger if gate_up else y
    poly_left = min(fingers[0][0], (fingers[0][0] + fingers[0][1]) / 2 - 0.15)
    poly_right = max(fingers[-1][1], (fingers[-1][0] + fingers[-1][1]) / 2 + 0.15)
    box("GatPoly", poly_left, edge + side * 0.15, poly_right, edge + side * 0.58)
    for left, right in fingers:
        square("Cont", (left + right) / 2, edge + side * 0.38, 0.16)
    reach = stripes[-1] + 0.6
    box("Metal1", (fingers[0][0] + fingers[0][1]) / 2 - 0.13, edge + side * 0.25, reach + 0.2, edge + side * 0.51)
    square("Via1", reach, edge + side * 0.38, 0.19)
    drop(reach, edge + side * 0.38, above if gate_up else below, gate)


def row(devices, y, gap, below, above, center=0.0):
    """Devices left to right, centred on `center`; each entry is (kind, w, l, ng, even, odd, gate, gate_up, even_up)."""
    widths = [ng * (l + 0.38) + 0.3 for _, w, l, ng, *_ in devices]    # the PCells' finger pitch
    x = center - (sum(widths) + gap * (len(devices) - 1)) / 2
    left = x
    for (kind, w, l, ng, even, odd, gate, gate_up, even_up), width in zip(devices, widths):
        mos(kind, w, l, ng, x, y, even, odd, gate, gate_up, below, above, even_up)
        x += width + gap
    return snap(left), snap(x - gap + 0.8)


def resistor(w, l, x, y, bottom, top_net, bottom_channel, top_channel, lane):
    """A straight rppd; the top terminal runs down (or up) in its own Metal2 lane beside the body."""
    place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0"}, x, y)
    center = x + w / 2
    square("Via1", center, y - 0.28, 0.19)
    drop(center, y - 0.28, bottom_channel, bottom)
    head = y + l + 0.28
    square("Via1", center, head, 0.19)
    box("Metal2", min(center, lane) - 0.15, head - 0.15, max(center, lane) + 0.15, head + 0.15)
    drop(lane, head, top_channel, top_net)


def capacitor(w, x, y):
    place("cmim", {"w": f"{w}u", "l": f"{w}u"}, x, y)


def top_plate(x_plate, y_plate, x, y):
    """TopMetal1 from a capacitor's top plate to (x, y), down to a Metal5 island there."""
    box("TopMetal1", min(x_plate, x - 1.0), min(y_plate, y - 1.0), max(x_plate, x + 1.0), max(y_plate, y + 1.0))
    square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 1.0)
    square("Via4", x, y, 0.19)


def bottom_plate(x, y, net):
    for dx in (-0.25, 0.25):
        for dy in (-0.25, 0.25):
            square("Via4", x + dx, y + dy, 0.19)
    square("Metal4", x, y, 0.9)
    spines.append((x, y, y, net))


def tie(kind, x1, x2, y, net, channel):
    """A substrate or well tie strip under the net's track, joined to it at both ends."""
    x1, x2 = snap(x1), snap(x2)
    place(kind, {"w": f"{x2 - x1:.3f}u", "l": "1u"}, x1, y - 0.5)
    for x in (x1 + 0.5, x2 - 0.5):
        square("Via1", x, y, 0.19)
        square("Metal2", x, y, 0.4)
        square("Via2", x, y, 0.19)
        channel.reach(net, x)
        drops.append((x, y, y, net))


def label(net, channel, x):
    y = channel.track[net]
    box("Metal3.pin", x - 0.5, y - WIRE / 2, x + 0.5, y + WIRE / 2)
    top.shapes(LAYER["Metal3.text"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    channel.reach(net, x - 0.5)
    channel.reach(net, x + 0.5)


# FLOOR PLAN
# From the bottom: sense and reference capacitors, output sinks, tail, input pair, common-mode amplifier,
# PMOS row, Miller capacitors. Channels between the rows carry one Metal3 track per net.

c0 = Channel(33.0, ["REF", "CMP", "CMN", "SENSE", "IB", "VSS", "NGP", "NGN"])
c1 = Channel(51.0, ["OUTP", "OUTN", "TAILC1", "TAILC2", "VSS", "IB"])
c2 = Channel(68.5, ["TAIL", "VSS", "INP", "INN"])
c3 = Channel(84.5, ["X1", "X2", "VSS", "TAILC1", "TAILC2"])
c4 = Channel(99.0, ["SENSE", "REF", "START", "DREF", "CMFB", "X1", "X2", "OUTP", "OUTN", "NGP", "NGN"])
c5 = Channel(122.0, ["VDD", "X1", "X2"])
N, P = "nmos", "pmos"

# SINKS
# The finger widths are the schematic's, because the model's current per width depends on them.
sinks = row([
    (N, 16, 4, 2, "VSS", "TAILC1", "IB", False, False),      # XMTC1
    (N, 5, 0.5, 1, "NGP", "VSS", "NGP", False, False),       # XM11
    (N, 15, 0.5, 3, "VSS", "OUTP", "NGP", False, False),     # XM9
    (N, 40, 4, 5, "VSS", "OUTP", "IB", False, False),        # XMS1
    (N, 40, 4, 5, "VSS", "OUTN", "IB", False, False),        # XMS2
    (N, 15, 0.5, 3, "VSS", "OUTN", "NGN", False, False),     # XM10
    (N, 5, 0.5, 1, "NGN", "VSS", "NGN", False, False),       # XM12
    (N, 16, 4, 2, "VSS", "TAILC2", "IB", False, False),      # XMTC2
], 39.5, 2.5, c0, c1)

# TAIL
# Split in halves about the reference diode, so the mirror is symmetric about the axis.
tail = row([
    (N, 88, 4, 11, "VSS", "TAIL", "IB", False, False),       # XMTA
    (N, 8, 4, 1, "VSS", "IB", "IB", False, True),            # XMB
    (N, 88, 4, 11, "VSS", "TAIL", "IB", False, False),       # XMTB
], 57.0, 2.5, c1, c2)

# INPUT PAIR
# Four units a side in a common-centroid row, A B B A B A A B, with a dummy at each end.
A = (N, 50, 1, 5, "TAIL", "X1", "INP", False, False)
B = (N, 50, 1, 5, "TAIL", "X2", "INN", False, False)
DUMMY = (N, 10, 1, 1, "VSS", "VSS", "VSS", False, False)
pair = row([DUMMY, A, B, B, A, B, A, A, B, DUMMY], 73.0, 2.6, c2, c3)

# COMMON-MODE AMPLIFIER AND START-UP
cmfb = row([
    (N, 1, 0.13, 1, "VSS", "X1", "START", True, False),     # XMK3
    (N, 16, 1, 2, "TAILC1", "CMFB", "SENSE", True, False),  # XMC1
    (N, 4, 0.5, 1, "VSS", "START", "SENSE", True, False),   # XMK1
    (N, 16, 1, 2, "TAILC2", "DREF", "REF", True, False),    # XMC2
    (N, 1, 0.13, 1, "VSS", "X2", "START", True, False),     # XMK4
], 89.5, 3.0, c3, c4)

# PMOS ROW
# Loads, output devices and their sixth copies mirrored about the axis, the cross-coupled pair on it.
# The row is shifted right by the start-up pull-up at its end, so that the pairs share the input pair's axis.
pmos = row([
    (P, 5, 1.5, 2, "VDD", "CMFB", "CMFB", False, True),     # XMC3
    (P, 10, 0.4, 2, "VDD", "NGN", "X1", False, True),       # XM14
    (P, 60, 0.4, 12, "VDD", "OUTP", "X1", False, True),     # XM5
    (P, 27.5, 1.5, 11, "VDD", "X1", "CMFB", False, True),   # XM3
    (P, 2, 0.4, 1, "VDD", "X1", "X2", False, True),         # XM7
    (P, 2, 0.4, 1, "VDD", "X2", "X1", False, True),         # XM8
    (P, 27.5, 1.5, 11, "VDD", "X2", "CMFB", False, True),   # XM4
    (P, 60, 0.4, 12, "VDD", "OUTN", "X2", False, True),     # XM6
    (P, 10, 0.4, 2, "VDD", "NGP", "X2", False, True),       # XM13
    (P, 5, 1.5, 2, "VDD", "DREF", "DREF", False, True),     # XMC4
    (P, 1, 2, 1, "VDD", "START", "DREF", False, True),      # XMK2
], 108.0, 2.5, c4, c5, center=(2.68 + 2.5) / 2)
box("NWell", pmos[0] - 2.0, 107.0, pmos[1] + 2.0, 123.0)

# TIES
for extent, channel in ((sinks, c0), (sinks, c1), (tail, c2), (pair, c3)):
    tie("ptap1", extent[0] - 1.5, extent[1] + 1.5, channel.track["VSS"], "VSS", channel)
tie("ntap1", pmos[0] - 1.5, pmos[1] + 1.5, c5.track["VDD"], "VDD", c5)

# MILLER COMPENSATION
# Each Miller capacitor's top plate meets its nulling resistor's far end on TopMetal1.
for sign, zero, first, out in ((-1, "Z1", "X1", "OUTP"), (1, "Z2", "X2", "OUTN")):
    capacitor(41, -48.5 if sign < 0 else 7.5, 127.5)             # XCC1, XCC2
    head = sign * 3.5
    place("rppd", {"w": "2u", "l": "17u", "b": "0"}, head - 1.0, 126.0)    # XRZ1, XRZ2
    square("Via1", head, 126.0 - 0.28, 0.19)
    drop(head, 126.0 - 0.28, c5, first)
    stack(head, 126.0 + 17 + 0.28, 1, 4, zero)
    top_plate(sign * 9.0, 138.3, head, 126.0 + 17 + 0.28)
    spine(out, sign * 30.0, [c1, c4], high=130.0)
    bottom_plate(sign * 30.0, 130.0, out)
    spine(first, sign * 40.0, [c3, c4, c5])

# SENSE AND REFERENCE CAPACITORS
capacitor(20, -60.0, 0.0)                                   # XCS1
capacitor(20, 40.0, 0.0)                                    # XCS2
capacitor(20, -10.0, 5.0)                                   # XCR
for x, net, plate in ((-45.0, "CMP", 18.0), (45.0, "CMN", 18.0), (-5.0, "REF", 23.0)):
    top_plate(x, plate, x, c0.track[net])
    stack(x, c0.track[net], 3, 4, net)
    c0.reach(net, x)
spine("SENSE", -50.0, [c0, c4], low=10.0)
bottom_plate(-50.0, 10.0, "SENSE")
spine("SENSE", 50.0, [c0], low=10.0)
bottom_plate(50.0, 10.0, "SENSE")
spine("VSS", 5.0, [c0], low=10.0)
bottom_plate(5.0, 10.0, "VSS")

# SIDE RESISTORS
# Straight rppd bodies beside the rows; their far ends reach their tracks in lanes of their own.
resistor(0.5, 115, -101.0, 39.0, "REF", "VDD", c0, c5, -102.0)      # XRR1
resistor(0.5, 60, -98.0, 39.0, "CMP", "SENSE", c0, c4, -99.0)       # XRS1
resistor(0.5, 115, -95.0, 54.5, "TAILC1", "TAILC2", c1, c3, -96.0)  # XRD
resistor(0.5, 115, 100.5, 39.0, "REF", "VSS", c0, c3, 102.0)        # XRR2
resistor(0.5, 60, 97.5, 39.0, "CMN", "SENSE", c0, c4, 99.0)         # XRS2

# SPINES
spine("VSS", -88.0, [c0, c1, c2, c3])
spine("IB", -60.0, [c0, c1])
spine("TAILC1", -86.0, [c1, c3])
spine("TAILC2", 86.0, [c1, c3])
spine("REF", 55.0, [c0, c4])
spine("NGP", -22.0, [c0, c4])
spine("NGN", 22.0, [c0, c4])

# PORTS
label("INP", c2, -20.0)
label("INN", c2, 20.0)
label("OUTP", c4, -30.0)
label("OUTN", c4, 30.0)
label("CMP", c0, -45.0)
label("CMN", c0, 45.0)
label("IB", c0, 0.0)
label("VSS", c0, -88.0)
label("VDD", c5, 0.0)

for channel in (c0, c1, c2, c3, c4, c5):
    channel.draw()

# CLASHES
# Two wires of different nets on the same layer closer than the spacing rule would short or fail DRC.
for wires in (drops, spines):
    for index, (x, low, high, net) in enumerate(wires):
        for other_x, other_low, other_high, other_net in wires[index + 1:]:
            apart = abs(x - other_x)
            if (net != other_net or 0 < apart) and apart < 0.52 and low < other_high + 0.5 and other_low < high + 0.5:
                raise RuntimeError(f"{net} at x = {x:.2f} clashes with {other_net} at x = {other_x:.2f}")

ly.write(output)
