import klayout.db as db

# SIZES FROM THE SCHEMATIC
UNIT_W = 5.0       # um, each of the four switch units
UNIT_NG = 2
CAP_SIDE = 26.0    # um, square LO coupling MIM
RES_L = 19.0       # um, gate bias rppd
RES_W = 0.5

# PLACEMENT
GAP = 1.0          # um between device actives; the gate riser of one unit runs in it
FINGER = UNIT_W / UNIT_NG
RF_BUS = (FINGER + 0.8, FINGER + 1.8)
GP_BUS = (FINGER + 2.4, FINGER + 3.2)
GN_BUS = (FINGER + 3.6, FINGER + 4.4)
TAP = (-1.2, -0.6)
IFP_BUS = (-2.4, -1.6)
IFN_BUS = (-3.5, -2.7)
CAP_Y = GN_BUS[1] + 1.2

LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal5": 67, "TopMetal1": 126}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer")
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


def via(bottom, upper, x, y, side=1, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y, side)


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(db.DText(text, x, y))


def spans(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((shape.bbox().left * layout.dbu, shape.bbox().right * layout.dbu) for shape in region.each())


# nmos with its active's left edge at x, fingers tied by a poly strap above the active
def transistor(width, fingers, x, side):
    cell = pcell("nmos", w=f"{width:g}u", l="0.13u", ng=str(fingers))
    place(cell, x, 0, side)
    strips = [(x + left, x + right) for left, right in spans(cell, "Metal1")]
    gates = [(x + left, x + right) for left, right in spans(cell, "GatPoly")]
    box("GatPoly", gates[0][0], FINGER + 0.1, gates[-1][1], FINGER + 0.5, side)
    for left, right in gates:
        via("GatPoly", "Metal1", (left + right) / 2, FINGER + 0.3, side)
    return strips, gates, spans(cell, "Activ")[0][1]


# SWITCH ROW
# The right half is drawn as B A and a dummy, and the left half is its mirror image, so the row reads
# dummy A B B A dummy with the RF strips of every unit on one bus across the middle.
# Each strip has Via1 over half its finger only, RF at the top and IF at the bottom. This cut the RF to IF
# wiring capacitance to less than half, at the cost of a longer path in the strip's Metal1.
via_rows = max(1, (int((FINGER - 0.29) / 0.41) + 1) // 2)
stack = via_rows * 0.41 - 0.12
risers = {}
for side in (-1, 1):
    x = GAP / 2
    for name in ("GN", "GP"):
        strips, gates, width = transistor(UNIT_W, UNIT_NG, x, side)
        riser = x + width + GAP / 2
        risers.setdefault(name, []).append(side * riser)
        box("Metal1", (gates[0][0] + gates[0][1]) / 2 - 0.13, FINGER + 0.2, riser + 0.15, FINGER + 0.42, side)
        box("Metal1", riser - 0.15, FINGER + 0.2, riser + 0.15, GN_BUS[1], side)
        via("Metal1", "Metal5", riser, sum(GP_BUS if name == "GP" else GN_BUS) / 2, side, 2, 2)
        for index, (left, right) in enumerate(strips):
            centre = (left + right) / 2
            if index % 2:
                via("Metal1", "Metal2", centre, FINGER - 0.035 - stack / 2, side, 1, via_rows)
                box("Metal2", centre - 0.1, FINGER - 0.035 - stack, centre + 0.1, FINGER, side)
                box("Metal2", centre - 0.4, FINGER, centre + 0.4, RF_BUS[1], side)
                via("Metal2", "Metal3", centre, sum(RF_BUS) / 2, side, 2, 2)
            else:
                via("Metal1", "Metal2", centre, 0.035 + stack / 2, side, 1, via_rows)
                box("Metal2", centre - 0.1, 0, centre + 0.1, 0.035 + stack, side)
                box("Metal2", centre - 0.4, IFN_BUS[0], centre + 0.4, 0, side)
                bus = IFP_BUS if name == "GP" else IFN_BUS
                via("Metal2", "Metal3", centre, sum(bus) / 2, side, 2, 2)
        x += width + GAP

    # dummy at the end, every terminal on VSS
    strips, gates, width = transistor(2 * FINGER, 2, x, side)
    row_end = x + width + 0.5
    box("Metal1", (gates[0][0] + gates[0][1]) / 2 - 0.13, FINGER + 0.2, row_end + 0.3, FINGER + 0.42, side)
    box("Metal1", row_end, TAP[0], row_end + 0.3, FINGER + 0.42, side)
    for left, right in strips:
        box("Metal1", left, sum(TAP) / 2, right, 0, side)

# RF, IF AND SUBSTRATE BUSES
bus_end = max(risers["GP"]) - GAP / 2 + 0.2
for bus in (RF_BUS, IFP_BUS, IFN_BUS):
    box("Metal3", -bus_end, bus[0], bus_end, bus[1])
place(pcell("ptap1", w=f"{2 * row_end + 0.6:.2f}u", l=f"{TAP[1] - TAP[0]:.2f}u"), -row_end - 0.3, TAP[0])
label("Metal3", "RF", 0, sum(RF_BUS) / 2)
label("Metal3", "IFP", 0, sum(IFP_BUS) / 2)
label("Metal3", "IFN", 0, sum(IFN_BUS) / 2)
label("Metal1", "VSS", 0, sum(TAP) / 2)

# GATE BUSES
# Each bus runs from its own capacitor's side to the far unit of its switch, so both have the same length.
reach = max(risers["GP"]) + 0.35
drop = min(row_end + 0.8, CAP_SIDE)
box("Metal5", -drop - 0.4, GP_BUS[0], reach, GP_BUS[1])
box("Metal5", -reach, GN_BUS[0], drop + 0.4, GN_BUS[1])
box("Metal5", -drop - 0.4, GP_BUS[0], -drop + 0.4, CAP_Y)
box("Metal5", drop - 0.4, GN_BUS[0], drop + 0.4, CAP_Y)

# LO COUPLING AND GATE BIAS, MIRRORED
resistor_x = 1 + CAP_SIDE + 0.6 + 1.5
for side, lo, bias in ((-1, "LOP", "VGP"), (1, "LON", "VGN")):
    place(pcell("cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u"), 1, CAP_Y, side)
    label("TopMetal1", lo, side * (1 + CAP_SIDE / 2), CAP_Y + CAP_SIDE / 2)
    place(pcell("rppd", w=f"{RES_W:g}u", l=f"{RES_L:g}u", b="0"), resistor_x, CAP_Y + 1, side)
    via("Metal1", "Metal5", resistor_x + RES_W / 2, CAP_Y + 0.72, side, 2, 2)
    box("Metal5", 1 + CAP_SIDE, CAP_Y + 0.42, resistor_x + RES_W / 2 + 0.35, CAP_Y + 1.02, side)
    label("Metal1", bias, side * (resistor_x + RES_W / 2), CAP_Y + 1 + RES_L + 0.28)

layout.write(output)
