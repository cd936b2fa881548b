import klayout.db as db

# SIZES FROM THE SCHEMATIC
UNIT_W = 5.0       # um, each of the eight switch units
UNIT_NG = 2
CAP_SIDE = 26.0    # um, square LO coupling MIM
RES_L = 19.0       # um, gate bias rppd
RES_W = 0.5

# SWITCHES
# The right half of the row from the centre out; the left half is its mirror image, so the row reads
# dummy I+ Q+ I- Q- Q- I- Q+ I+ dummy, each switch's two units are mirror images about x = 0 and all four
# centroids sit at the row's centre. Ports: LO capacitor, gate bias, IF.
ORDER = ("QN", "IN", "QP", "IP")
PORTS = {"IP": ("LO0", "VG0", "IFIP"), "QP": ("LO90", "VG90", "IFQP"),
         "IN": ("LO180", "VG180", "IFIN"), "QN": ("LO270", "VG270", "IFQN")}

# PLACEMENT (um; x = 0 is the row's centre, the actives span y = 0 to FINGER)
GAP = 1.0                                   # between device actives; the gate riser of the inner unit runs in it
FINGER = UNIT_W / UNIT_NG
PITCH = 2.32                                # unit pitch: the nmos PCell's 1.32 um active and the gap
TAP = (-1.2, -0.6)                          # substrate tap under the row
IF_PAD = -2.0                               # bottom of each unit's Metal2 pad that joins its two IF strips
RF_BUS = (FINGER + 0.8, FINGER + 2.8)
RISER_TOP = FINGER + 3.4                    # Metal1 gate risers end in a stack to Metal4 above the RF bus
LEVEL = [RISER_TOP + 1.2 + 1.8 * k for k in range(4)]      # gate buses on Metal4, Q- lowest and I+ highest
IF_LEVEL = [IF_PAD - 1.4 - PITCH * (3 - k) for k in range(4)]  # IF buses on Metal3, I+ highest and Q- lowest
TRACK = {"QN": 1.0, "IN": -3.0, "QP": 3.0, "IP": -1.0}    # x of the Metal5 feeds up to the capacitors
CAP_X = 4.8                                 # inner edge of each capacitor's Metal5 plate
CAP_Y = LEVEL[3] + 2.4                      # lower capacitors' MIM; the upper ones stand CAP_SIDE + 2.4 above
WIRE = 0.6                                  # gate wires on Metal4 and Metal5
IF_WIRE = 1.2                               # IF wires on Metal2 and Metal3

LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer_quad")
pcells = {}


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y, side=1):
    turn = db.DTrans.R0 if side > 0 else db.DTrans.M90
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, db.DVector(side * x, y))))


def box(name, x1, y1, x2, y2, side=1):
    top.shapes(layer(name)).insert(db.DBox(side * x1, y1, side * x2, y2))


def via(bottom, upper, x, y, side=1, columns=2, rows=2):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y, side)


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(db.DText(text, x, y))


def spans(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((shape.bbox().left * layout.dbu, shape.bbox().right * layout.dbu) for shape in region.each())


# nmos with its active's left edge at x, fingers tied by a poly strap above the active
def transistor(x, side):
    cell = pcell("nmos", w=f"{UNIT_W:g}u", l="0.13u", ng=str(UNIT_NG))
    place(cell, x, 0, side)
    strips = [(x + left, x + right) for left, right in spans(cell, "Metal1")]
    gates = [(x + left, x + right) for left, right in spans(cell, "GatPoly")]
    box("GatPoly", gates[0][0], FINGER + 0.1, gates[-1][1], FINGER + 0.5, side)
    for left, right in gates:
        via("GatPoly", "Metal1", (left + right) / 2, FINGER + 0.3, side, 1, 1)
    box("Metal1", (gates[0][0] + gates[0][1]) / 2 - 0.13, FINGER + 0.2, x + PITCH - 0.35, FINGER + 0.42, side)
    return strips


# SWITCH ROW
# Every unit is wired alike: its middle strip (RF) has Via1 over the top half of the finger and rises to the
# RF bus; its outer strips (IF) have Via1 over the bottom half and drop to one Metal2 pad; its gate rises in
# the gap on its outer side. So the units differ only in how far their buses run.
via_rows = max(1, (int((FINGER - 0.29) / 0.41) + 1) // 2)
stack = via_rows * 0.41 - 0.12
for side in (-1, 1):
    for k, name in enumerate(ORDER):
        x = GAP / 2 + k * PITCH
        strips = transistor(x, side)
        centre = x + (PITCH - GAP) / 2
        riser = x + PITCH - GAP / 2
        rf = sum(strips[1]) / 2
        via("Metal1", "Metal2", rf, FINGER - 0.035 - stack / 2, side, 1, via_rows)
        box("Metal2", rf - 0.1, FINGER - 0.035 - stack, rf + 0.1, FINGER, side)
        box("Metal2", rf - 0.4, FINGER, rf + 0.4, RF_BUS[1], side)
        via("Metal2", "Metal3", rf, sum(RF_BUS) / 2, side, 2, 4)
        for strip in (strips[0], strips[2]):
            middle = sum(strip) / 2
            via("Metal1", "Metal2", middle, 0.035 + stack / 2, side, 1, via_rows)
            box("Metal2", middle - 0.1, 0, middle + 0.1, 0.035 + stack, side)
        box("Metal2", sum(strips[0]) / 2 - 0.4, IF_PAD, sum(strips[2]) / 2 + 0.4, 0, side)

        # IF: one drop from the pad to this switch's bus, then along the bus to its port at x = 0. The buses
        # step down one pitch for each pitch that the switch sits nearer the centre, so every unit's path
        # (drop plus bus, same width on Metal2 and Metal3, one via array) has the same length.
        box("Metal2", centre - IF_WIRE / 2, IF_LEVEL[k] - IF_WIRE / 2, centre + IF_WIRE / 2, IF_PAD, side)
        via("Metal2", "Metal3", centre, IF_LEVEL[k], side, 3, 3)

        # gate: Metal1 riser past the RF bus, stack to Metal4, Metal4 up to this switch's gate bus
        box("Metal1", riser - 0.15, FINGER + 0.2, riser + 0.15, RISER_TOP, side)
        via("Metal1", "Metal4", riser, RISER_TOP, side)
        box("Metal4", riser - WIRE / 2, RISER_TOP, riser + WIRE / 2, LEVEL[k], side)

    # dummy at the end, every terminal on VSS
    x = GAP / 2 + 4 * PITCH
    strips = transistor(x, side)
    row_end = x + PITCH - GAP / 2
    box("Metal1", row_end - 0.15, TAP[0], row_end + 0.15, FINGER + 0.42, side)
    for left, right in strips:
        box("Metal1", left, sum(TAP) / 2, right, 0, side)

# RF, IF AND SUBSTRATE BUSES
# The RF bus is one wide strip fed at x = 0 that every gate riser crosses. It is the one path not equalised:
# about 0.05 ohm more a pitch outwards, so I+ reads 0.15 ohm above Q- (0.2%).
rf_end = 4 * PITCH + WIRE
box("Metal3", -rf_end, RF_BUS[0], rf_end, RF_BUS[1])
label("Metal3", "RF", 0, sum(RF_BUS) / 2)
for k, name in enumerate(ORDER):
    reach = GAP / 2 + k * PITCH + (PITCH - GAP) / 2 + IF_WIRE / 2
    box("Metal3", -reach, IF_LEVEL[k] - IF_WIRE / 2, reach, IF_LEVEL[k] + IF_WIRE / 2)
    label("Metal3", PORTS[name][2], 0, IF_LEVEL[k])
place(pcell("ptap1", w=f"{2 * row_end + 0.6:.2f}u", l=f"{TAP[1] - TAP[0]:.2f}u"), -row_end - 0.3, TAP[0])
label("Metal1", "VSS", 0, sum(TAP) / 2)

# GATE BUSES
# Nested on Metal4: each bus joins its two units' risers at its own level, so the four never meet there.
# Each is fed at x = 0, where a Metal4 stub steps out to the bus's track below the next bus up, and the
# track climbs on Metal5 over the buses above it to its capacitor. Every pair of buses crosses once there;
# I+'s capacitor end passes under I-'s track and Q+'s step under Q-'s track, so every bus crosses four
# times. A capacitor end sits one pitch higher for each pitch that its switch sits nearer the centre, so
# every path from a capacitor to a unit has the same length, layers and vias, and I+ and Q+, whose ends are
# lowest, take the lower capacitors. The tracks' order makes the couplings between gates of adjacent phases,
# which switch together, alike (1.0 to 1.8 fF extracted).
end_y = {name: CAP_Y + CAP_SIDE + 0.1 + (2 - k) * PITCH for k, name in enumerate(ORDER)}
for k, name in enumerate(ORDER):
    reach, step, track = (k + 1) * PITCH + WIRE / 2, LEVEL[k] + 0.9, TRACK[name]
    side = 1 if track > 0 else -1
    box("Metal4", -reach, LEVEL[k] - WIRE / 2, reach, LEVEL[k] + WIRE / 2)
    box("Metal4", -WIRE / 2, LEVEL[k], WIRE / 2, step + WIRE / 2)
    box("Metal4", min(track, 0) - WIRE / 2, step - WIRE / 2, max(track, 0) + WIRE / 2, step + WIRE / 2)
    via("Metal4", "Metal5", track, step)
    box("Metal5", track - WIRE / 2, step, track + WIRE / 2, end_y[name])
    via("Metal4", "Metal5", track, end_y[name])
    box("Metal4", abs(track), end_y[name] - WIRE / 2, CAP_X - 0.6, end_y[name] + WIRE / 2, side)
    via("Metal4", "Metal5", CAP_X - 0.6, end_y[name], side)
    box("Metal5", CAP_X - 0.95, end_y[name] - 0.35, CAP_X + 0.2, end_y[name] + 0.35, side)

# LO COUPLING AND GATE BIAS
# Four equal capacitors in a square, I on the left and Q on the right, mirrored about x = 0; each resistor
# stands outside its capacitor and meets its plate at the same corner.
resistor_x = CAP_X + CAP_SIDE + 1.2 + 1.0
for name, side, upper in (("IP", -1, 0), ("IN", -1, 1), ("QP", 1, 0), ("QN", 1, 1)):
    lo, bias, _ = PORTS[name]
    y = CAP_Y + upper * (CAP_SIDE + 2.4)
    place(pcell("cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u"), CAP_X + 0.6, y, side)
    label("TopMetal1", lo, side * (CAP_X + 0.6 + CAP_SIDE / 2), y + CAP_SIDE / 2)
    place(pcell("rppd", w=f"{RES_W:g}u", l=f"{RES_L:g}u", b="0"), resistor_x, y + 1, side)
    via("Metal1", "Metal5", resistor_x + RES_W / 2, y + 0.72, side)
    box("Metal5", CAP_X + CAP_SIDE, y + 0.42, resistor_x + RES_W / 2 + 0.35, y + 1.02, side)
    label("Metal1", bias, side * (resistor_x + RES_W / 2), y + 1 + RES_L + 0.28)

layout.write(output)
