import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev

LAYERS = {"nwell": (31, 0), "thickox": (44, 0), "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
KIT_METALS = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("horlux_core")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def path(layer, width, *points):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.DText(text, x, y))


def device(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = db.DTrans(rotation, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes(placed, layer):
    cell, trans = placed
    found = []
    for item in cell.begin_shapes_rec(layout.layer(*LAYERS[layer])).each():
        if not item.shape().is_text():
            found.append(item.shape().dbbox().transformed(item.dtrans()).transformed(trans))
    return sorted(found, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))


# The kit's via stack leaves the metals between its ends below their minimum area, so they get a pad.
def via(x, y, bottom, top_layer, pad=0.38):
    device("via_stack", x, y, b_layer=KIT_METALS[bottom], t_layer=KIT_METALS[top_layer], vn_columns=1, vn_rows=1)
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
        box(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


# The kit's MOS draws no gate contact: a poly bar beyond the active on one side of the device's own frame
# (-1 below, 1 above), a contact on each finger, and Metal1 over the contacts, which is returned.
def gate_contacts(placed, side=-1):
    cell, trans = placed
    own = (cell, db.DTrans())
    active = max(shapes(own, "activ"), key=lambda b: b.area())
    fingers = shapes(own, "poly")
    edge = active.bottom if side < 0 else active.top
    near, far = edge + side * 0.29, edge + side * 0.59
    middle = (near + far) / 2
    drawn = [("poly", db.DBox(fingers[0].left, near, fingers[-1].right, far))]
    drawn += [("poly", db.DBox(f.left, edge, f.right, near)) for f in fingers]
    drawn += [("cont", db.DBox(f.center().x - 0.08, middle - 0.08, f.center().x + 0.08, middle + 0.08)) for f in fingers]
    metal = db.DBox(fingers[0].center().x - 0.15, middle - 0.15, fingers[-1].center().x + 0.15, middle + 0.15)
    drawn.append(("m1", metal))
    for layer, shape in drawn:
        placed_shape = shape.transformed(trans)
        box(layer, placed_shape.left, placed_shape.bottom, placed_shape.right, placed_shape.top)
    return metal.transformed(trans)


# floorplan
PITCH = 7.5
ROLES = "DARAARAD"
COLUMNS = [5.2 + PITCH * i for i in range(len(ROLES))]
MAIN = [x for x, role in zip(COLUMNS, ROLES) if role == "A"]
REPLICA = [x for x, role in zip(COLUMNS, ROLES) if role == "R"]
LIVE = MAIN + REPLICA
Y_Q1 = 19.5
Y_MC1 = Y_Q1 + 4.45
Y_Q2 = Y_Q1 + 9.5
Y_SINK = Y_Q2 + 4.4
Y_TIE = Y_SINK + 10.85
Y_MC2 = Y_TIE + 1.6
LEFT, RIGHT = min(LIVE) - 3.9, max(LIVE) + 3.9
WIDTH, HEIGHT, TOP = 107.58, 72.78, 89.1

# input transistors
# A dummy npn13G2 has its three terminals joined on Metal1 and sits on VSS.
for x, role in zip(COLUMNS, ROLES):
    device("npn13G2", x, Y_Q1, Nx=1)
    if role == "D":
        box("m1", x - 0.2, Y_Q1 - 1.26, x + 0.2, Y_Q1 + 1.25)
box("m2", 0.2, Y_Q1 - 0.6, RIGHT + 4, Y_Q1 + 0.6)

# input lines below the row
Y_IN, Y_SHIELD = Y_Q1 - 3.8, Y_Q1 - 4.4
for x in MAIN:
    box("m1", x - 0.25, Y_Q1 - 1.26, x + 0.25, Y_IN - 0.1)
    via(x, Y_IN, "m1", "m2")
for x in REPLICA:
    box("m1", x - 0.25, Y_Q1 - 1.26, x + 0.25, Y_Q1 - 2.65)
    via(x, Y_Q1 - 2.45, "m1", "m3")
    path("m3", 0.3, (x, Y_Q1 - 2.45), (x, Y_SHIELD))

# cascodes of the input transistors
Y_X1R, Y_X1, Y_VCAS1 = Y_Q1 + 1.9, Y_Q1 + 3.3, Y_Q1 + 4.4
for x in LIVE:
    device("nmosHV", x + 3.5, Y_MC1, rotation=1, w="7u", l="0.45u", ng=1)
    box("m1", x - 0.25, Y_Q1 + 1.01, x + 0.25, Y_MC1 + 0.23)
    via(x, Y_X1 if x in MAIN else Y_X1R, "m1", "m2")
box("poly", LEFT + 0.2, Y_MC1 + 0.34, RIGHT - 0.2, Y_MC1 + 0.79)

# collector bleeds in the free place of the last column
bleed = device("nmosHV", 57.0, Y_MC1 - 0.3, rotation=1, w="2u", l="1u", ng=1)
bleed_replica = device("nmosHV", 59.2, Y_MC1 - 0.3, rotation=1, w="1u", l="1u", ng=1)
box("thickox", RIGHT - 0.2, Y_MC1 - 0.57, 59.72, Y_MC1 + 1.65)
vbn = [gate_contacts(bleed), gate_contacts(bleed_replica)]
box("m1", vbn[0].left, vbn[0].bottom, 61.15, vbn[0].top)
for placed, track in ((bleed, Y_X1), (bleed_replica, Y_X1R)):
    drain, source = shapes(placed, "m1")
    box("m1", drain.right - 0.3, track - 0.15, drain.right, drain.top)
    via(drain.right - 0.15, track, "m1", "m2")
    x = min(max(source.left, COLUMNS[-1] - 0.95), source.right - 0.3)
    box("m1", x, source.bottom, x + 0.3, Y_Q2 - 1.1)
via(61.0, vbn[0].center().y, "m1", "m3")
path("m3", 0.3, (61.0, vbn[0].center().y), (61.0, Y_SINK - 0.44))
via(61.0, Y_SINK - 0.44, "m2", "m3")
path("m2", 0.2, (min(LIVE) - 0.3, Y_X1), (56.85, Y_X1))
path("m2", 0.2, (min(REPLICA) - 0.3, Y_X1R), (59.05, Y_X1R))

# follower bases
Y_B2R, Y_B2 = Y_Q2 - 3.2, Y_Q2 - 1.6
for x in LIVE:
    box("m1", x - 0.25, Y_MC1 + 0.9, x + 0.25, Y_Q2 - 1.02)
    via(x, Y_B2 if x in MAIN else Y_B2R, "m1", "m2")
path("m2", 0.3, (min(LIVE) - 0.3, Y_B2), (RIGHT + 4, Y_B2))
path("m2", 0.3, (min(REPLICA) - 0.3, Y_B2R), (RIGHT + 4, Y_B2R))

# followers
for x, role in zip(COLUMNS, ROLES):
    device("npn13G2", x, Y_Q2, Nx=1)
    if role == "D":
        box("m1", x - 0.2, Y_Q2 - 1.26, x + 0.2, Y_Q2 + 1.25)
        box("m1", x - 0.2, Y_Q2 + 1.0, x + 0.2, Y_TIE + 0.4)

# follower sinks, five fingers under each follower
Y_EF, Y_EFR = Y_SINK + 0.2, Y_SINK + 2.2
for x in LIVE:
    sink = device("nmosHV", x - 3.6, Y_SINK, w="50u", l="1u", ng=5)
    gate_contacts(sink)
    strips = shapes(sink, "m1")
    for strip in strips[0::2]:
        box("m1", strip.left, strip.top, strip.right, Y_TIE + 0.4)
    for strip in strips[1::2]:
        via(strip.center().x, Y_EF, "m1", "m2")
    drains = strips[1::2]
    path("m2", 0.2, (drains[0].center().x, Y_EF), (drains[-1].center().x, Y_EF))
    path("m2", 0.5, (x - 0.6, Y_Q2), (x - 0.6, Y_EF))
    if x in REPLICA:
        path("m2", 0.3, (drains[0].center().x, Y_EF), (drains[0].center().x, Y_EFR))
    via(drains[0].center().x, Y_EF if x in MAIN else Y_EFR, "m2", "m5")
box("m1", LEFT, Y_SINK - 0.59, RIGHT, Y_SINK - 0.29)
box("poly", LEFT, Y_SINK - 0.59, RIGHT, Y_SINK - 0.29)
path("m5", 0.3, (min(MAIN) - 2.5, Y_EF), (RIGHT + 4, Y_EF))
path("m5", 0.3, (min(REPLICA) - 2.5, Y_EFR), (RIGHT + 4, Y_EFR))
device("ptap1", 0.78, Y_TIE, w="%gu" % (60.5 - 0.78), l="0.78u")

# follower cascodes above the sinks
Y_X2, Y_X2R, Y_G2, Y_G2R = Y_MC2 + 3, Y_MC2 + 4, Y_MC2 + 11.1, Y_MC2 + 11.7
for x in LIVE:
    box("m1", x + 0.925, Y_Q2 + 1.01, x + 1.6, Y_Q2 + 1.25)
    via(x + 1.4, Y_Q2 + 1.13, "m1", "m3")
    track = Y_X2 if x in MAIN else Y_X2R
    path("m3", 0.3, (x + 1.4, Y_Q2 + 1.13), (x + 1.4, track))
    mc2 = device("nmosHV", x + 1.25, Y_MC2, w="10u", l="0.45u", ng=1)
    via(x + 1.4, track, "m1", "m4")
    gate = gate_contacts(mc2, side=1)
    track = Y_G2 if x in MAIN else Y_G2R
    box("m1", gate.left, gate.bottom, gate.right, track + 0.15)
    via(gate.center().x, track, "m1", "m2")
    drain = shapes(mc2, "m1")[1]
    box("m1", drain.left, drain.top, drain.right, Y_MC2 + 12.7)
    via(drain.center().x, Y_MC2 + 12.5, "m1", "m2")
path("m4", 0.3, (min(MAIN) + 1.1, Y_X2), (max(MAIN) + 1.7, Y_X2))
path("m4", 0.3, (min(REPLICA) + 1.1, Y_X2R), (max(REPLICA) + 1.7, Y_X2R))
path("m2", 0.3, (min(LIVE) + 1.5, Y_G2), (RIGHT + 4, Y_G2))
path("m2", 0.3, (min(REPLICA) + 1.5, Y_G2R), (RIGHT + 4, Y_G2R))
box("m2", 0.2, Y_MC2 + 12.2, RIGHT + 4, Y_MC2 + 13.2)

# feedback legs below the input lines, every unit with its top pad at Y_PADS
Y_PADS = 13.5


def resistors(xs, **params):
    length = float(params["l"].rstrip("u"))
    return [shapes(device("rppd", x, Y_PADS - length - 0.43, **params), "m1") for x in xs]


def capacitor(x, y, size):
    cap = device("cmim", x, y, w="%gu" % size, l="%gu" % size)
    return shapes(cap, "tm1")[0], shapes(cap, "m5")[0]


rf1_dummy, rf1, rf1b, rf1a, rf1_dummy2 = resistors([2.0, 4.0, 6.0, 8.0, 10.0], w="1u", l="9.45u")
rf2_dummy, rf2, rf2b, rf2a, rf2_dummy2 = resistors([23.6, 28.45, 33.3, 38.15, 43.0], w="4u", l="2.6u")
cf1_top, cf1_bottom = capacitor(12.1, 8.3, 5)
cf1r_top, cf1r_bottom = capacitor(18.9, 9.1, 4.2)
cf2_top, cf2_bottom = capacitor(47.6, 4.3, 9)
cf2r_top, cf2r_bottom = capacitor(58.4, 6.94, 6.36)
msw = device("nmosHV", 24.3, 2.2, w="40u", l="0.45u", ng=8)
mswr = device("nmosHV", 33.5, 2.2, w="20u", l="0.45u", ng=4)
lo = gate_contacts(msw)
lo_replica = gate_contacts(mswr)
box("m1", lo.left, lo.bottom, lo_replica.right, lo.top)
rm = shapes(device("rppd", 62.0, 3.5, w="2u", l="0.5u"), "m1")
cm_top, cm_bottom = capacitor(67.4, 2.7, 10.6)

# dummy resistors on VSS
for bottom, pad in (rf1_dummy, rf1_dummy2):
    box("m1", bottom.left, 0.4, bottom.right, bottom.top)
    box("m1", pad.left, pad.bottom, pad.right, Y_SHIELD)
for bottom, pad in (rf2_dummy, rf2_dummy2):
    x = bottom.left if bottom is rf2_dummy[0] else bottom.right - 0.3
    box("m1", x, 0.4, x + 0.3, pad.top)
    box("m1", pad.left, pad.bottom, pad.right, Y_SHIELD)

# input node and its shield
IN_BRANCHES = [rf1[1].center().x, 14.6, rf2[1].center().x, cf2_bottom.center().x]
path("m2", 0.3, (0, Y_IN), (max(IN_BRANCHES) + 0.15, Y_IN))
for x in (rf1[1].center().x, rf2[1].center().x):
    path("m2", 0.3, (x, Y_IN), (x, Y_PADS - 0.15))
    via(x, Y_PADS - 0.15, "m1", "m2")
for x in IN_BRANCHES[1::2]:
    path("m2", 0.3, (x, Y_IN), (x, Y_PADS + 0.1))
    via(x, Y_PADS + 0.1, "m2", "m5")
device("ptap1", 0.78, Y_SHIELD - 0.39, w="%gu" % (WIDTH - 1.56), l="0.78u")
edges = [0.2] + [e for x in IN_BRANCHES for e in (x - 0.55, x + 0.55)] + [WIDTH - 1.0]
for start, end in zip(edges[0::2], edges[1::2]):
    path("m2", 0.3, (start + 0.15, Y_SHIELD), (end - 0.15, Y_SHIELD))
    for x in range(max(int(start) + 1, 2), int(end)):
        via(x, Y_SHIELD, "m1", "m2")

# replica input
path("m3", 0.3, (0, Y_SHIELD), (66.1, Y_SHIELD), (66.1, 4.28), (63.0, 4.28))
via(63.0, 4.28, "m1", "m3")
for x in (rf1b[1].center().x, rf2b[1].center().x):
    path("m3", 0.3, (x, Y_SHIELD), (x, Y_PADS - 0.15))
    via(x, Y_PADS - 0.15, "m1", "m3")
for x in (cf1r_bottom.center().x, cf2r_bottom.center().x):
    path("m3", 0.3, (x, Y_SHIELD), (x, Y_PADS + 0.1))
    via(x, Y_PADS + 0.1, "m3", "m5")
box("m1", rm[0].right, rm[0].bottom, 65.1, rm[0].top)
via(64.9, rm[0].center().y, "m1", "tm1")
box("tm1", 64.2, 2.4, cm_top.left + 2, 4.04)
via(cm_bottom.center().x, 2.4, "m1", "m5")
box("m1", cm_bottom.center().x - 0.3, 0.4, cm_bottom.center().x + 0.3, 2.6)

# series joints of the replica legs
box("m1", rf1b[0].left, rf1b[0].bottom, rf1a[0].right, rf1b[0].top)
box("m1", rf2b[0].left, rf2b[0].bottom, rf2a[0].right, rf2b[0].top)

# switch strips: drains to the follower side, sources to the resistor side
strips = shapes(msw, "m1")
for strip in strips:
    via(strip.center().x, 6.6 if strips.index(strip) % 2 else 2.7, "m1", "m2")
path("m2", 0.3, (strips[1].center().x, 6.6), (strips[-2].center().x, 6.6))
path("m2", 0.3, (strips[0].center().x, 2.7), (strips[-1].center().x, 2.7))
strips_replica = shapes(mswr, "m1")
for strip in strips_replica:
    via(strip.center().x, 6.6 if strips_replica.index(strip) % 2 else 2.7, "m1", "m2")
path("m2", 0.3, (strips_replica[1].center().x, 6.6), (strips_replica[-2].center().x, 6.6))
path("m2", 0.3, (strips_replica[0].center().x, 2.7), (strips_replica[-1].center().x, 2.7))

# follower side of the main legs
via(rf1[0].center().x, rf1[0].center().y, "m1", "m4")
box("tm1", 13.8, 2.5, 15.44, cf1_top.bottom + 0.2)
via(14.62, rf1[0].center().y, "m4", "tm1")
path("m4", 0.3, (rf1[0].center().x, rf1[0].center().y), (22.8, rf1[0].center().y), (22.8, 6.6), (strips[1].center().x, 6.6))
via(strips[1].center().x, 6.6, "m2", "m4")

# switched side of the main legs
x = rf2[0].center().x
via(x, rf2[0].center().y, "m1", "m3")
path("m3", 0.3, (x, rf2[0].center().y), (x, 2.7))
via(x, 2.7, "m2", "m4")
box("tm1", 48.0, 0.5, 49.64, cf2_top.bottom + 0.2)
via(48.82, 1.2, "m4", "tm1")
path("m4", 0.3, (x, 2.7), (x, 1.2), (48.82, 1.2))

# follower side of the replica legs
box("tm1", 19.3, 6.4, 20.94, cf1r_top.bottom + 0.2)
via(20.12, 7.2, "m4", "tm1")
x = rf1a[1].center().x
via(x, rf1a[1].center().y, "m1", "m4")
path("m4", 0.3, (x, rf1a[1].center().y), (x, 7.2), (strips_replica[1].center().x, 7.2), (strips_replica[1].center().x, 6.6))
via(strips_replica[1].center().x, 6.6, "m2", "m4")

# switched side of the replica legs
x = rf2a[1].center().x
via(x, rf2a[1].center().y, "m1", "m3")
path("m3", 0.3, (x, rf2a[1].center().y), (x, 2.0))
via(x, 2.0, "m3", "m4")
box("tm1", 59.0, 1.4, 60.64, cf2r_top.bottom + 0.2)
via(59.82, 2.0, "m4", "tm1")
path("m4", 0.3, (36.5, 2.7), (36.5, 2.0), (59.82, 2.0))
via(36.5, 2.7, "m2", "m4")

# follower cascode references: feeds, diodes and their 20 kOhm to the follower output
rs2 = shapes(device("rppd", 61.8, 20.27, w="0.5u", l="38.6u"), "m1")
rs2r = shapes(device("rppd", 63.2, 20.27, w="0.5u", l="38.6u"), "m1")
pmos = [device("pmosHV", x, 60.5, w="8u", l="1u", ng=1) for x in (40.0, 42.5, 45.0, 47.5)]
feeds = [gate_contacts(p) for p in pmos]
device("ntap1", 50.3, 60.5, w="1u", l="8u")
box("nwell", 39.38, 59.88, 51.54, 69.12)
box("m1", feeds[0].left, feeds[0].bottom, 58.65, feeds[0].top)
drains = [shapes(p, "m1")[1] for p in pmos]
box("m1", drains[0].left, drains[0].bottom - 0.4, drains[0].right, drains[0].bottom)
for p in pmos:
    source = shapes(p, "m1")[0]
    box("m1", source.left, source.top, source.right, 69.3)
box("m1", 39.4, 68.9, 51.3, 69.3)
box("m1", 50.5, 68.3, 51.1, 69.3)
via(39.6, 69.1, "m1", "m2")
path("m2", 0.4, (39.6, 69.1), (39.6, Y_MC2 + 12.7))
md2 = device("nmosHV", 61.0, 60.6, w="0.8u", l="0.45u", ng=1)
md2r = device("nmosHV", 63.6, 60.6, w="0.8u", l="0.45u", ng=1)
for diode, resistor in ((md2, rs2), (md2r, rs2r)):
    gate = gate_contacts(diode, side=1)
    source, drain = shapes(diode, "m1")
    box("m1", drain.left, drain.top, drain.right, gate.top)
    box("m1", gate.left, gate.bottom, drain.right, gate.top)
    box("m1", source.left, resistor[1].bottom, source.right, source.bottom)
    box("m1", min(source.left, resistor[1].right - 0.3), resistor[1].bottom, max(source.right, resistor[1].left + 0.3), resistor[1].top)
    via(gate.center().x, gate.center().y, "m1", "m3")
g2_x = shapes(md2, "poly")[0].center().x
g2r_x = shapes(md2r, "poly")[0].center().x
via(drains[1].center().x, 66.0, "m1", "m3")
path("m3", 0.3, (drains[1].center().x, 66.0), (57.5, 66.0))
for drain, y, end in ((drains[2], 63.0, g2_x), (drains[3], 64.5, g2r_x)):
    via(drain.center().x, y, "m1", "m4")
    path("m4", 0.3, (drain.center().x, y), (end, y))
    via(end, y, "m3", "m4")
path("m3", 0.3, (g2_x, 63.0), (g2_x, Y_G2))
path("m3", 0.3, (g2r_x, 64.5), (g2r_x, Y_G2R))
path("m2", 0.3, (RIGHT + 4, Y_G2), (g2_x + 0.15, Y_G2))
path("m2", 0.3, (RIGHT + 4, Y_G2R), (g2r_x + 0.15, Y_G2R))

# bias lines down the right side of the array
via(58.5, feeds[0].center().y, "m1", "m3")
path("m3", 0.3, (58.5, feeds[0].center().y), (58.5, 17.5), (79.23, 17.5))
path("m3", 0.3, (57.5, 66.0), (57.5, Y_VCAS1))
via(57.5, Y_MC1 + 0.565, "m2", "m3")
via(57.5, Y_VCAS1, "m2", "m3")
via(56.0, Y_MC2 + 12.7, "m2", "m3")
path("m3", 0.3, (56.0, Y_MC2 + 12.7), (56.0, 15.79), (71.5, 15.79))

# cascode gate line of the input transistors
x = RIGHT - 0.2
box("poly", x, Y_MC1 + 0.34, x + 0.64, Y_MC1 + 0.79)
box("cont", x + 0.36, Y_MC1 + 0.485, x + 0.52, Y_MC1 + 0.645)
box("m1", x + 0.29, Y_MC1 + 0.415, x + 0.59, Y_MC1 + 0.715)
via(x + 0.44, Y_MC1 + 0.565, "m1", "m2")
path("m2", 0.3, (x + 0.44, Y_MC1 + 0.565), (57.5, Y_MC1 + 0.565))
path("m2", 0.3, (57.5, Y_VCAS1), (85.565, Y_VCAS1))

# collector loads: main, replica in two units, dummies at both ends
rc_dummy, rc, rc2, rc1, rc_dummy2 = [shapes(device("rppd", x, 16.07, w="1u", l="8.8u"), "m1") for x in (65.0, 67.0, 69.0, 71.0, 73.0)]
for bottom, pad in (rc_dummy, rc_dummy2):
    x = bottom.left if bottom is rc_dummy[0] else bottom.right - 0.3
    box("m1", x, bottom.bottom, x + 0.3, pad.top)
    box("m1", bottom.left, 15.3, bottom.right, bottom.top)
box("m1", rc[1].left, rc[1].bottom, rc[1].right, Y_B2 + 0.15)
via(rc[1].center().x, Y_B2, "m1", "m2")
box("m1", rc2[1].left, rc2[1].bottom, rc2[1].right, Y_B2R + 0.15)
via(rc2[1].center().x, Y_B2R, "m1", "m2")
box("m1", rc2[0].left, rc2[0].bottom, 70.65, rc2[0].top)
box("m1", 70.35, rc2[0].bottom, 70.65, rc1[1].top)
box("m1", 70.35, rc1[1].bottom, rc1[1].right, rc1[1].top)
for pad in (rc[0], rc1[0]):
    via(pad.center().x, pad.center().y, "m1", "m3")

# bias: the core's reference diode and feed, the cascode reference
bias = [device("nmosHV", x, 18.7, w="4u", l="1u", ng=1) for x in (75.5, 77.7)]
gates = [gate_contacts(b, side=1) for b in bias]
box("m1", gates[0].left, gates[0].bottom, gates[-1].right, gates[0].top)
box("poly", gates[0].left, gates[0].bottom, gates[-1].right, gates[0].top)
(mn0_s, mn0_d), (mn1_s, mn1_d) = [shapes(b, "m1") for b in bias]
for source in (mn0_s, mn1_s):
    box("m1", source.left, 15.3, source.right, source.bottom)
box("m1", mn0_d.left, mn0_d.top, mn0_d.right, gates[0].top)
box("m1", mn1_d.left, 17.3, mn1_d.right, mn1_d.bottom)
via(mn1_d.center().x, 17.5, "m1", "m3")
via(53.9, Y_SINK - 0.44, "m1", "m2")
path("m2", 0.3, (53.9, Y_SINK - 0.44), (64.5, Y_SINK - 0.44))
via(64.5, Y_SINK - 0.44, "m2", "m3")
path("m3", 0.3, (64.5, Y_SINK - 0.44), (64.5, gates[0].center().y), (gates[0].center().x, gates[0].center().y))
via(gates[0].center().x, gates[0].center().y, "m1", "m3")
md1 = device("nmosHV", 85.2, 22.5, w="0.8u", l="0.45u", ng=1)
gate = gate_contacts(md1, side=1)
source, drain = shapes(md1, "m1")
box("m1", drain.left, drain.top, drain.right, gate.top)
box("m1", gate.left, gate.bottom, drain.right, gate.top)
via(gate.center().x, Y_VCAS1, "m1", "m2")
device("npn13G2", 91.0, 19.5, Nx=1)
box("m1", source.left, 20.51, source.right, source.bottom)
box("m1", source.left, 20.51, 91.0, 20.75)
box("m1", 91.6, 18.24, 91.9, 20.75)
box("m2", 91.0, 19.3, 95.2, 19.7)
via(95.0, 19.5, "m1", "m2")
box("m1", 94.85, 15.3, 95.15, 19.5)

# follower bases and the range capacitors, leaving on the right edge
# The replica's capacitors take the column next to the array, to keep its follower output short.
csr_top, csr_bottom = capacitor(65.6, 28.6, 15.6)
cs_top, cs_bottom = capacitor(83.2, 28.6, 22)
path("m2", 0.3, (RIGHT + 4, Y_B2), (WIDTH, Y_B2))
path("m2", 0.3, (RIGHT + 4, Y_B2R), (WIDTH, Y_B2R))
box("tm1", 88.1, Y_B2 - 0.9, 89.74, cs_top.bottom + 0.3)
via(88.92, Y_B2, "m2", "tm1")
box("tm1", 70.0, Y_B2R - 0.9, 71.64, csr_top.bottom + 0.3)
via(70.82, Y_B2R, "m2", "tm1")
mcs = device("nmosHV", 66.5, 46.2, w="10u", l="0.45u", ng=2)
mcsr = device("nmosHV", 70.0, 46.2, w="5u", l="0.45u", ng=1)
lo_caps = gate_contacts(mcs)
box("m1", lo_caps.left, lo_caps.bottom, WIDTH - 1.13, lo_caps.top)
gate_contacts(mcsr)
for switch in (mcs, mcsr):
    for source in shapes(switch, "m1")[0::2]:
        box("m1", source.left, source.top, source.right, 51.75)
box("m1", 66.5, 51.45, WIDTH - 0.4, 51.75)
drain = shapes(mcs, "m1")[1]
x = cs_bottom.left + 0.3
via(drain.center().x, 48.6, "m1", "m2")
path("m2", 0.3, (drain.center().x, 48.6), (x, 48.6))
via(x, 48.6, "m2", "m5")
drain = shapes(mcsr, "m1")[1]
y = csr_bottom.top - 0.3
via(drain.center().x, 46.6, "m1", "m2")
path("m2", 0.3, (drain.center().x, 46.6), (drain.center().x, y))
via(drain.center().x, y, "m2", "m5")

# high-range capacitors at the follower bases, below the base lines and tied to the shield row
# The main strap runs on into the range capacitor's top plate, which lies too close for TopMetal1 to stop short of it.
cb2_top, cb2_bottom = capacitor(96.175, 20.95, 3.65)
cb2r_top, cb2r_bottom = capacitor(101.7, 22.0, 2.6)
for top_plate, bottom_plate, line, end in ((cb2_top, cb2_bottom, Y_B2, cs_top.bottom + 0.3),
                                          (cb2r_top, cb2r_bottom, Y_B2R, Y_B2R + 0.82)):
    x = top_plate.center().x
    box("tm1", x - 0.82, top_plate.top - 0.3, x + 0.82, end)
    via(x, line, "m2", "tm1")
    box("m5", x - 0.3, Y_SHIELD, x + 0.3, bottom_plate.bottom)
    via(x, Y_SHIELD, "m1", "m5")

# cascode gate capacitors to the follower outputs
cg2r_top, cg2r_bottom = capacitor(65.6, 52.6, 12.7)
cg2_top, cg2_bottom = capacitor(83.2, 52.6, 18)
box("tm1", 63.35, Y_G2R - 0.82, cg2r_top.left + 1, Y_G2R + 0.82)
via(g2r_x, Y_G2R, "m2", "tm1")
y = cg2_top.top + 0.52
box("tm1", 60.9, y - 0.82, cg2_top.left + 2, y + 0.82)
via(g2_x, y, "m3", "tm1")
path("m3", 0.3, (g2_x, y), (g2_x, 63.0))
via(g2_x, Y_G2, "m2", "m3")
via(62.05, rs2[0].center().y, "m1", "m3")
path("m3", 0.3, (62.05, rs2[0].center().y), (62.05, Y_EF))
via(62.05, Y_EF, "m3", "m5")
via(63.45, rs2r[0].center().y, "m1", "m3")
path("m3", 0.3, (63.45, rs2r[0].center().y), (63.45, Y_EFR))
via(63.45, Y_EFR, "m3", "m5")
path("m5", 0.3, (RIGHT + 4, Y_EF), (62.05, Y_EF))
path("m5", 0.3, (RIGHT + 4, Y_EFR), (63.45, Y_EFR))
via(60.2, Y_EF, "m3", "m5")
x, y = cg2_bottom.left + 0.3, cg2_bottom.bottom + 0.3
path("m3", 0.3, (60.2, Y_EF), (60.2, 51.6), (x, 51.6), (x, y))
via(x, y, "m3", "m5")
via(59.2, Y_EFR, "m3", "m5")
path("m3", 0.3, (59.2, Y_EFR), (59.2, y))
via(59.2, y, "m3", "m4")
path("m4", 0.3, (59.2, y), (65.3, y))
via(65.3, y, "m4", "m5")

# range control
via(lo.left + 0.15, lo.center().y, "m1", "m3")
path("m3", 0.3, (lo.left + 0.15, lo.center().y), (lo.left + 0.15, 1.2), (WIDTH - 1.28, 1.2), (WIDTH - 1.28, lo_caps.center().y))
via(WIDTH - 1.28, lo_caps.center().y, "m1", "m3")

# substrate ring
device("ptap1", 0, 0, w="%gu" % WIDTH, l="0.78u")
device("ptap1", 0, HEIGHT - 0.78, w="%gu" % WIDTH, l="0.78u")
device("ptap1", 0, 0.78, w="0.78u", l="%gu" % (HEIGHT - 1.56))
device("ptap1", WIDTH - 0.78, 0.78, w="0.78u", l="%gu" % (HEIGHT - 1.56))
via(0.39, Y_Q1, "m1", "m2")

# cascode gate decoupling in a band above the array, its bottom plate on the ptap row below
# The capacitor starts 1.12 um above the row so that its top plate clears the follower cascode gate
# strap by TopMetal1's 1.64 um.
decoupling = device("cmim", 2.0, HEIGHT + 1.12, w="100u", l="13.3u")
vcas1_plate, ground_plate = shapes(decoupling, "tm1")[0], shapes(decoupling, "m5")[0]
for x in (6.0, 26.0, 46.0, 76.0, 96.0):
    box("m5", x - 0.3, HEIGHT - 0.39, x + 0.3, ground_plate.bottom)
    via(x, HEIGHT - 0.39, "m1", "m5")
path("m3", 0.3, (57.5, 66.0), (57.5, HEIGHT - 0.39))
via(57.5, HEIGHT - 0.39, "m3", "tm1")
box("tm1", 56.68, HEIGHT - 1.21, 58.32, vcas1_plate.bottom + 1)

# ring around the band
device("ptap1", 0, TOP - 0.78, w="%gu" % WIDTH, l="0.78u")
device("ptap1", 0, HEIGHT, w="0.78u", l="%gu" % (TOP - HEIGHT - 0.78))
device("ptap1", WIDTH - 0.78, HEIGHT, w="0.78u", l="%gu" % (TOP - HEIGHT - 0.78))

# ports
for layer, name, x, y in (("m2", "VDD", 20.0, Y_MC2 + 12.7), ("m1", "VSS", 0.39, 35.0), ("m2", "IN", 0.3, Y_IN),
                          ("m3", "INR", 0.3, Y_SHIELD), ("m5", "EF", 58.0, Y_EF), ("m5", "EFR", 58.0, Y_EFR),
                          ("m4", "EFL", 10.0, rf1[0].center().y), ("m4", "EFRL", 15.0, 7.2),
                          ("m2", "B2", WIDTH - 0.3, Y_B2), ("m2", "B2R", WIDTH - 0.3, Y_B2R), ("m3", "LO", 60.0, 1.2),
                          ("m1", "IB_CORE", 30.0, Y_SINK - 0.44)):
    label(layer, name, x, y)

layout.write(sys.argv[1])
