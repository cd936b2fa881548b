import klayout.db as db

# SIZES FROM THE SCHEMATIC
# Widths and lengths in um, capacitors as their MIM sides.
M1_W, M1_L, M1_NG = 400.0, 0.13, 100
CASCODE_W, CASCODE_L, CASCODE_NG = 160.0, 0.13, 40
M2_W, M2_L, M2_NG = 280.0, 0.13, 70
RD_W, RD_L = 16.0, 7.1
RG1_W, RG1_L = 0.5, 20.0
RG2_W, RG2_L = 0.5, 20.0
RC1_W, RC1_L = 0.5, 14.71
RC2_W, RC2_L = 0.5, 77.62
CIN_W, CIN_L = 50.0, 50.0
CCAS_W, CCAS_L = 36.5, 36.5
CF_W, CF_L = 37.0, 37.0
CC_W, CC_L = 60.0, 60.0

LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "NWell": 31}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna")
pcells = {}


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def snap(value):
    return round(value / 0.005) * 0.005


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(bottom, upper, x, y, columns=2, rows=2):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(db.DText(text, x, y))


def spans(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((shape.bbox().left * layout.dbu, shape.bbox().right * layout.dbu) for shape in region.each())


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def resistor(width, length, x, y):
    place(pcell("rppd", w=um(width), l=um(length), b="0"), x, y)
    return y - 0.28, y + length + 0.28


def capacitor(width, length, x, y):
    place(pcell("cmim", w=um(width), l=um(length)), x, y)


def device(kind, width, length, fingers):
    return pcell(kind, w=um(width), l=um(length), ng=str(fingers))


def active_width(cell):
    left, right = spans(cell, "Activ")[0]
    return right - left


# multi-finger device, active from (x, y), gate strap under the active
# Strips of the parity given by down reach the bus below in Metal2 and the others the bus above, in Metal1
# where that bus is M2's well tie.
def transistor(cell, finger, x, y, low_bus, high_bus, gate_end, down=0, tie_up=False):
    place(cell, x, y)
    strips = [(x + left + x + right) / 2 for left, right in spans(cell, "Metal1")]
    gates = [(x + left, x + right) for left, right in spans(cell, "GatPoly")]
    box("GatPoly", gates[0][0], y - 0.5, gates[-1][1], y - 0.1)
    for left, right in gates:
        via("GatPoly", "Metal1", (left + right) / 2, y - 0.3, 1, 1)
    box("Metal1", min(gate_end, gates[0][0]), y - 0.42, max(gate_end, gates[-1][1]), y - 0.2)

    rows = max(1, (int((finger - 0.29) / 0.41) + 1) // 2)
    stack = rows * 0.41 - 0.12
    for index, centre in enumerate(strips):
        if index % 2 == down:
            via("Metal1", "Metal2", centre, y + 0.035 + stack / 2, 1, rows)
            box("Metal2", centre - 0.1, low_bus, centre + 0.1, y + 0.035 + stack)
        elif tie_up:
            box("Metal1", centre - 0.08, y + finger - 0.1, centre + 0.08, high_bus)
        else:
            via("Metal1", "Metal2", centre, y + finger - 0.035 - stack / 2, 1, rows)
            box("Metal2", centre - 0.1, y + finger - 0.035 - stack, centre + 0.1, high_bus)


# PLACEMENT
m1 = device("nmos", M1_W, M1_L, M1_NG)
cascode = device("nmos", CASCODE_W, CASCODE_L, CASCODE_NG)
m2 = device("pmos", M2_W, M2_L, M2_NG)
m1_finger, cascode_finger, m2_finger = M1_W / M1_NG, CASCODE_W / CASCODE_NG, M2_W / M2_NG
m1_width, cascode_width, m2_width = active_width(m1), active_width(cascode), active_width(m2)

src_bus = (-4.6, -1.8)
vss_rail = (-7.0, -6.2)
mid_bus = (m1_finger + 0.6, m1_finger + 1.6)
cascode_x = m1_width - cascode_width
cascode_y = mid_bus[1] + 1.4
drain_bus = (cascode_y + cascode_finger + 0.6, cascode_y + cascode_finger + 1.6)
m2_x = m1_width + 4.2
rd_x = cascode_x + (cascode_width - RD_W) / 2
rd_y = drain_bus[1] + 2.0

mim_y = rd_y + RD_L + 3.0
cc_x = m1_width - 1.3 - CC_W
cf_x = m1_width + 3.3
vdd_spine = m1_width + 1.0
sense_x = max(m2_x + m2_width, cf_x + CF_W) + 2.4
casc_x = min(cc_x, -8.0) - 3.0
cin_x = casc_x - 3.0 - CIN_W
rg1_x = casc_x + 2.3
ccas_x = cin_x + CIN_W - CCAS_W
ccas_y = CIN_L + 4.0
rc_x = min(cin_x, ccas_x) - 5.5

# MAIN DEVICE, CASCODE AND FEEDBACK DEVICE
# M1 and M2 share one row over the source bus; the cascode sits over M1's end nearest the drain load.
transistor(m1, m1_finger, 0, 0, src_bus[1], mid_bus[0], -2.35)
transistor(cascode, cascode_finger, cascode_x, cascode_y, mid_bus[1], drain_bus[0], cascode_x - 1.7)
transistor(m2, m2_finger, m2_x, 0, src_bus[1], m2_finger + 0.9, sense_x + 0.35, down=1, tie_up=True)

# M2'S WELL AND TIE
# The tie runs above M2, where M2's source strips reach it in Metal1.
place(pcell("ntap1", w=um(m2_width), l="1u"), m2_x, m2_finger + 0.6)
box("NWell", m2_x - 0.31, -0.31, m2_x + m2_width + 0.31, m2_finger + 1.84)

# SOURCE BUS
# Wide and short, stacked to TopMetal1 where Ls's pin lands.
bus_right = m2_x + m2_width
box("Metal2", 0, src_bus[0], bus_right, src_bus[1])
box("TopMetal1", 0, src_bus[0], bus_right, src_bus[1])
steps = int((bus_right - 1.0) / 4.0)
for step in range(steps + 1):
    via("Metal2", "TopMetal1", 0.9 + step * (bus_right - 1.8) / steps, sum(src_bus) / 2, 2, 4)
label("TopMetal1", "SRC", bus_right / 2, sum(src_bus) / 2)

# SUBSTRATE TIE AND VSS RAIL
place(pcell("ptap1", w=um(m1_width), l="0.6u"), 0, -1.6)
box("Metal1", -1.2, -1.48, 0.5, -1.12)
box("Metal1", -1.2, vss_rail[0], -0.8, -1.12)
box("Metal1", rc_x - 0.5, vss_rail[0], -0.8, vss_rail[1])
label("Metal1", "VSS", -3.0, sum(vss_rail) / 2)

# MID AND DRAIN BUSES
box("Metal2", 0, mid_bus[0], m1_width, mid_bus[1])
box("Metal2", cascode_x, drain_bus[0], m1_width, drain_bus[1])

# INPUT: DC BLOCK AND GATE BIAS
capacitor(CIN_W, CIN_L, cin_x, -4.0)
label("TopMetal1", "IN", cin_x + CIN_W / 2, -4.0 + CIN_L / 2)
via("Metal1", "Metal5", -2.0, -0.3)
box("Metal5", -2.35, -0.61, cin_x + CIN_W + 0.6, 0.01)
rg1_low, rg1_high = resistor(RG1_W, RG1_L, rg1_x, -3.0)
via("Metal1", "Metal5", rg1_x + RG1_W / 2, rg1_low)
box("Metal5", rg1_x + RG1_W / 2 - 0.31, rg1_low, rg1_x + RG1_W / 2 + 0.31, 0.0)
label("Metal1", "VB1", rg1_x + RG1_W / 2, rg1_high)

# CASCODE GATE
# Divider and its MIM in the left column, reached on Metal4 past the input MIM and on TopMetal1 above it.
casc_y = cascode_y - 0.3
casc_top = ccas_y + CCAS_L / 2
via("Metal1", "Metal4", cascode_x - 1.7, casc_y)
box("Metal4", casc_x - 0.4, casc_y - 0.4, cascode_x - 1.7, casc_y + 0.4)
box("Metal4", casc_x - 0.4, casc_y - 0.4, casc_x + 0.4, casc_top)
via("Metal4", "TopMetal1", casc_x, casc_top)
box("TopMetal1", ccas_x + CCAS_W - 1.0, casc_top - 0.82, casc_x + 0.82, casc_top + 0.82)
capacitor(CCAS_W, CCAS_L, ccas_x, ccas_y)

rc2_low, rc2_high = resistor(RC2_W, RC2_L, rc_x, vss_rail[1] + 0.9)
rc1_low, rc1_high = resistor(RC1_W, RC1_L, rc_x, rc2_high + 1.3)
box("Metal1", rc_x + 0.02, vss_rail[0], rc_x + RC2_W - 0.02, rc2_low)
box("Metal1", rc_x + 0.02, rc2_high, rc_x + RC2_W - 0.02, rc1_low)
via("Metal1", "TopMetal1", rc_x + RC2_W / 2, (rc2_high + rc1_low) / 2)
box("TopMetal1", rc_x - 0.57, (rc2_high + rc1_low) / 2 - 0.82, ccas_x + 1.0, (rc2_high + rc1_low) / 2 + 0.82)

# Ccas's bottom plate to the VSS rail
vss_x = rc_x + 3.0
box("Metal5", vss_x - 0.4, ccas_y - 0.6, ccas_x, ccas_y + 0.6)
box("Metal5", vss_x - 0.4, vss_rail[0], vss_x + 0.4, ccas_y + 0.6)
via("Metal1", "Metal5", vss_x, sum(vss_rail) / 2)

# DRAIN LOAD AND COUPLING CAPACITORS
rd_low, rd_high = resistor(RD_W, RD_L, rd_x, rd_y)
box("Metal2", rd_x, drain_bus[0], rd_x + RD_W, rd_low + 0.3)
columns = int((RD_W - 0.2) / 0.41)
via("Metal1", "Metal2", rd_x + RD_W / 2, rd_low, columns, 1)
via("Metal1", "Metal3", rd_x + RD_W / 2, rd_high, columns, 1)
box("Metal3", rd_x, rd_high - 0.4, vdd_spine + 0.5, rd_high + 0.4)

capacitor(CC_W, CC_L, cc_x, mim_y)
capacitor(CF_W, CF_L, cf_x, mim_y)
label("Metal5", "OUT", cc_x - 0.3, mim_y + CC_L / 2)
drain_x = rd_x + RD_W / 2
for dx in (-1.8, 1.8):
    via("Metal2", "TopMetal1", drain_x + dx, sum(drain_bus) / 2, 2, 2)
box("TopMetal1", drain_x - 2.7, drain_bus[0] - 0.1, drain_x + 2.7, mim_y + 1.0)
box("TopMetal1", cc_x + CC_W - 1.0, mim_y + 4.0, cf_x + 1.0, mim_y + 12.0)

# FEEDBACK GATE
via("Metal1", "Metal5", sense_x, -0.3)
box("Metal5", sense_x - 0.4, -0.61, sense_x + 0.4, mim_y + 3.0)
box("Metal5", cf_x + CF_W, mim_y + 2.0, sense_x + 0.4, mim_y + 3.0)
rg2_x = sense_x + 2.2
rg2_low, rg2_high = resistor(RG2_W, RG2_L, rg2_x, 1.0)
via("Metal1", "Metal5", rg2_x + RG2_W / 2, rg2_high)
box("Metal5", sense_x, rg2_high - 0.31, rg2_x + RG2_W / 2 + 0.31, rg2_high + 0.31)
label("Metal1", "VB2", rg2_x + RG2_W / 2, rg2_low)

# VDD
# One Metal3 spine between the two drain-side MIMs, from M2's tie to a rail over the top of the cell.
tie_y = m2_finger + 1.1
box("Metal1", vdd_spine - 0.3, tie_y - 0.2, m2_x + 0.5, tie_y + 0.2)
via("Metal1", "Metal3", vdd_spine, tie_y)
top_rail = max(mim_y + CC_L, mim_y + CF_L, ccas_y + CCAS_L, rc1_high) + 2.0
box("Metal3", vdd_spine - 0.5, tie_y - 0.3, vdd_spine + 0.5, top_rail + 0.5)
box("Metal3", rc_x - 0.3, top_rail - 0.5, vdd_spine + 0.5, top_rail + 0.5)
via("Metal1", "Metal3", rc_x + RC1_W / 2, rc1_high)
box("Metal3", rc_x - 0.3, rc1_high - 0.3, rc_x + RC1_W + 0.3, top_rail)
label("Metal3", "VDD", (rc_x + vdd_spine) / 2, top_rail)

layout.write(output)
