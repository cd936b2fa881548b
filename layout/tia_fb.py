import klayout.db as db

# SIZES FROM THE SCHEMATIC
RF_W = 2.0         # um
RF_L = 5.945       # um, each of the four units a side; see circuits/tia_fb.spice for the length
CF_SIDE = 52.3     # um, square MIM, two units a side
CIN_SIDE = 72.0    # um, square MIM, one unit a side

# PLACEMENT
# The resistor row runs along the bottom, centred on the axis (x = 0); each side's capacitors stand in a
# column above it, Cf, Cf and Cin from the row up, their inner edges AXIS_GAP from the axis.
PITCH = 3.0        # um between unit centres: 1 um between bodies, 0.6 um between SalBlocks
AXIS_GAP = 1.5
HEAD = RF_L + 0.28 # centre of a unit's upper contact row; the lower one is at -0.28
RISE = RF_L + 1.3  # via stacks above the upper contacts
CF1_Y = 9.0
CF2_Y = CF1_Y + CF_SIDE + 3.0
CIN_Y = CF2_Y + CF_SIDE + 5.0
TRACKS = (-1.4, -2.9, -4.4, -5.9)  # Metal2 links under the row
TAP_Y = -7.4
STRAP = (-2.3, -0.7)               # the input's Metal5 strap from the row to its Cf, left side

LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal5": 67, "TopMetal1": 126}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("tia_fb")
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


def via(bottom, upper, x, y, side=1, columns=2, rows=2, top_columns=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows,
                vt1_columns=top_columns), x, y, side)


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(db.DText(text, x, y))


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# RESISTOR ROW
# Slots 0 and 9 are dummies on VSS; slots 1 to 8 hold the units A B B A B A A B, A from OUTP to INN and
# B from OUTN to INP, so both sides have their centroid on the axis and the row is its own mirror image
# with A and B exchanged.
def slot_x(slot):
    return (slot - 4.5) * PITCH


unit = pcell("rppd", w=um(RF_W), l=um(RF_L), b="0")
for slot in range(10):
    place(unit, slot_x(slot) - RF_W / 2, 0)

# UPPER ENDS, MIRRORED
# Counted from the axis outwards on the right (the left is its mirror image): the first unit ends at the
# side's input, the second and third (the other side's) are joined, and the fourth ends at the side's output.
# Wide Metal1 and eight cuts a via level: with single cuts the wiring added about 2% to Rf (rc extraction).
for side in (-1, 1):
    first, second, third, fourth, dummy = (slot_x(5 + k) for k in range(5))
    via("Metal1", "Metal5", first, RISE, side, 4, 3)
    box("Metal1", first - 0.98, HEAD - 0.15, first + 0.98, RISE + 0.5, side)
    box("Metal1", second - 0.98, HEAD - 0.15, third + 0.98, HEAD + 0.6, side)
    via("Metal1", "TopMetal1", fourth, RISE, side, 4, 3, 2)
    box("Metal1", fourth - 0.98, HEAD - 0.15, fourth + 0.98, RISE + 0.5, side)
    # dummy: both ends to the substrate tie by a Metal1 bar outside the row
    box("Metal1", dummy - 0.98, HEAD - 0.15, dummy + 1.7, HEAD + 0.15, side)
    box("Metal1", dummy - 0.98, -0.43, dummy + 1.7, -0.13, side)
    box("Metal1", dummy + 1.4, TAP_Y + 0.17, dummy + 1.7, HEAD + 0.15, side)

# LOWER ENDS
# The chain of each side crosses the axis twice under the row, on four Metal2 tracks reached by Metal1
# risers: A's units 1-6 and 4-7, B's 8-3 and 5-2 (slots), each pair the mirror image of the other.
links = (((4, 7), TRACKS[0]), ((5, 2), TRACKS[1]), ((1, 6), TRACKS[2]), ((8, 3), TRACKS[3]))
for slots, y in links:
    xs = sorted(slot_x(slot) for slot in slots)
    box("Metal2", xs[0] - 0.98, y - 0.5, xs[1] + 0.98, y + 0.5)
    for x in xs:
        box("Metal1", x - 0.98, y - 0.31, x + 0.98, -0.13)
        via("Metal1", "Metal2", x, y, 1, 4, 2)

# SUBSTRATE TIE AND VSS
tap_half = slot_x(9) + 1.7
place(pcell("ptap1", w=um(2 * tap_half), l="0.6u"), -tap_half, TAP_Y)
via("Metal1", "Metal3", 0, TAP_Y + 0.3, 1, 2, 1)
box("Metal2", -0.4, TAP_Y + 0.1, 0.4, TAP_Y + 0.5)
box("Metal3", -0.4, TAP_Y + 0.1, 0.4, CIN_Y + 2.0)
via("Metal3", "Metal5", 0, CIN_Y + 1.5)
box("Metal5", -1.0, CIN_Y - 0.6, 1.0, CIN_Y + CIN_SIDE + 0.6)
label("Metal3", "VSS", 0, TAP_Y + 1.5)

# CAPACITOR COLUMNS, MIRRORED
# Each Cf has its top plate (TopMetal1) on the side's output and its bottom plate (Metal5) on the input;
# Cin has its top plate on the input and its bottom plate on VSS, joined to the other Cin's by the bridge
# on the axis.
for side, out, inp in ((-1, "OUTP", "INN"), (1, "OUTN", "INP")):
    inner, cf_outer = AXIS_GAP, AXIS_GAP + CF_SIDE
    out_x = slot_x(8)
    place(pcell("cmim", w=um(CF_SIDE), l=um(CF_SIDE)), inner, CF1_Y, side)
    place(pcell("cmim", w=um(CF_SIDE), l=um(CF_SIDE)), inner, CF2_Y, side)
    place(pcell("cmim", w=um(CIN_SIDE), l=um(CIN_SIDE)), inner, CIN_Y, side)

    # output: from the row to the first Cf, then the first Cf to the second
    box("TopMetal1", out_x - 1.05, RISE - 0.82, out_x + 1.05, CF1_Y + 1.0, side)
    box("TopMetal1", inner + 10.0, CF1_Y + CF_SIDE - 1.0, cf_outer - 10.0, CF2_Y + 1.0, side)

    # input: the strap from the row to the first Cf's bottom plate, the plates joined across the gaps,
    # and Cin's top plate brought down over the last gap to vias on the second Cf's bottom plate
    box("Metal5", -STRAP[1], RISE - 0.5, -STRAP[0], CF1_Y, side)
    box("Metal5", inner - 0.6, CF1_Y + CF_SIDE, cf_outer + 0.6, CF2_Y, side)
    box("Metal5", inner - 0.6, CF2_Y + CF_SIDE, cf_outer + 0.6, CIN_Y - 1.2, side)
    box("TopMetal1", inner + 4.0, CIN_Y - 3.02, cf_outer - 4.0, CIN_Y + 1.0, side)
    for step in range(6):
        via("Metal5", "TopMetal1", inner + 5.0 + step * (CF_SIDE - 10.0) / 5, CIN_Y - 2.2, side)

    label("TopMetal1", out, side * (inner + CF_SIDE / 2), CF2_Y + CF_SIDE / 2)
    label("TopMetal1", inp, side * (inner + CIN_SIDE / 2), CIN_Y + CIN_SIDE / 2)

layout.write(output)
