# Capacitor bank layout, written to build/gds/bank.gds
import os
import sys

import klayout.db as db

# Sizes in um, as in analog/bank.spice
BITS = [
    # MIM side, switch width, switch fingers
    (3.33, 8.88, 4),
    (4.68, 17.76, 8),
    (6.42, 26.64, 12),
    (8.91, 42.12, 18),
    (12.48, 71.04, 32),
]
SWITCH_L = 0.13
PULL_DOWN = (0.5, 20.0)
INV_PMOS = (0.5, 0.13)
INV_NMOS = (0.3, 0.13)
DIVIDER_TOP = (0.5, 10.0)
DIVIDER_BOTTOM = (0.5, 40.0)
DECAP = (15.0, 15.0)

OUTPUT = "build/gds/bank.gds"

# Layers
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
NWELL = (31, 0)
PIN = {METAL2: (10, 2), METAL3: (30, 2), TOPMETAL1: (126, 2)}

# Placement
CENTER = 4.0            # half width of the inverter column
VSS_X = 3.2             # vss spines at +-VSS_X
VHI_X = -1.8
VDD_X = 1.8
ROW_GAP = 1.6
SPINE_W = 2.0           # outp and outn on TopMetal1
FINGER_PITCH = 0.51


# KLayout drops the text of sys.exit("..."), so print it and exit with 1
def fail(message):
    sys.stderr.write("bank.py: %s\n" % message)
    sys.exit(1)


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bank")
if db.Library.library_by_name("SG13_dev") is None:
    fail("IHP PCell library SG13_dev not found; set KLAYOUT_PATH to the kit's klayout folder")


def layer(spec):
    return layout.layer(*spec)


def mirror(side):
    return db.DTrans(db.DTrans.M90) if side < 0 else db.DTrans()


def box(spec, x1, y1, x2, y2, side=1):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(spec)).insert(mirror(side) * shape)


def pcell(name, params, trans, side=1):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        fail("PCell %s failed" % name)
    top.insert(db.DCellInstArray(cell.cell_index(), mirror(side) * trans))
    return cell


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
METAL_LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": (50, 0), "Metal5": METAL5}


def via_stack(bottom, upper, x, y, side=1, columns=1, rows=1, pad=(0.4, 0.4)):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}
    pcell("via_stack", params, db.DTrans(x, y), side)
    # single vias get pads up to the minimum metal area
    if columns == 1 and rows == 1:
        for name in METALS[METALS.index(bottom):METALS.index(upper) + 1 if upper in METALS else None]:
            box(METAL_LAYERS[name], x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2, side)


def label(spec, text, x, y, size=0.2):
    box(PIN[spec], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    top.shapes(layer(PIN[spec])).insert(db.DText(text, db.DTrans(x, y)))


def um(value):
    return "%gu" % value


def rhigh(width, length, x, y, side=1, inward=False):
    """Horizontal rhigh with its body from x to x + length (or x - length
    inward) at height y; returns the x of both heads."""
    params = {"w": um(width), "l": um(length), "b": "0", "ps": "0.18u"}
    if inward:
        trans = db.DTrans(db.DTrans.R90, db.DVector(x, y - width / 2))
        heads = (x + 0.28, x - length - 0.28)
    else:
        trans = db.DTrans(db.DTrans.R270, db.DVector(x, y + width / 2))
        heads = (x - 0.28, x + length + 0.28)
    cell = pcell("rhigh", params, trans, side)
    # Magic's own rhigh lacks these, and the extraction needs them in the GDS
    for spec in (NSD, EXTBLOCK):
        if db.Region(cell.begin_shapes_rec(layer(spec))).is_empty():
            fail("rhigh PCell drew no layer %d/%d" % spec)
    return heads


def mos(kind, size, fingers, x, y, side=1):
    params = {"w": um(size[0]), "l": um(size[1]), "ng": str(fingers)}
    pcell(kind, params, db.DTrans(x, y), side)


# Switch bank, one row a bit on each side
rows = []
y = 0.0
for bit, (side_um, width, fingers) in enumerate(BITS):
    finger = round(width / fingers / 0.005) * 0.005
    drain_y = y + max(0.5 + 0.75 + finger + 0.75, side_um + 1.0)
    rows.append((bit, drain_y, finger, side_um, width, fingers))
    y = drain_y + 1.3 + 0.5 + ROW_GAP
bank_top = y - ROW_GAP

largest = max(b[0] for b in BITS)
mim_right = CENTER + 1.0 + PULL_DOWN[1] + 0.56 + 0.6 + largest
spine_x = mim_right + 2.0 + SPINE_W / 2

for bit, drain_y, finger, side_um, width, fingers in rows:
    active_w = fingers * FINGER_PITCH + 0.33
    mim_left = mim_right - side_um
    mim_y = drain_y - 0.3 - side_um
    stack_x = mim_left - 0.6
    switch_x = stack_x - 0.5 - active_w
    active_y = drain_y - 0.75 - finger
    bar_y = active_y + finger + 0.29
    source_y = active_y - 0.75
    pull_y = drain_y + 1.3

    for side in (-1, 1):
        # switch with its gate bar, drain bar and source bar
        mos("nmos", (width, SWITCH_L), fingers, switch_x, active_y, side)
        box(GATPOLY, switch_x - 1.0, bar_y - 0.15, switch_x + active_w - 0.33, bar_y + 0.15, side)
        box(CONT, switch_x - 0.85, bar_y - 0.08, switch_x - 0.69, bar_y + 0.08, side)
        box(METAL1, switch_x - 0.9, bar_y - 0.145, switch_x - 0.64, bar_y + 0.145, side)
        for strip in range(fingers + 1):
            left = switch_x + 0.07 + strip * FINGER_PITCH
            if strip % 2:
                box(METAL1, left, active_y, left + 0.16, drain_y + 0.15, side)
            else:
                box(METAL1, left, source_y - 0.15, left + 0.16, active_y + finger, side)
        box(METAL1, switch_x - 1.0, source_y - 0.15, switch_x + active_w - 0.07, source_y + 0.15, side)
        pcell("ptap1", {"w": "1u", "l": "1u"}, db.DTrans(switch_x - 1.5, source_y - 0.5), side)
        box(METAL1, switch_x + 0.58, drain_y - 0.15, stack_x, drain_y + 0.15, side)

        # drain to the MIM's bottom plate and the pull-down right above it
        via_stack("Metal1", "Metal5", stack_x, drain_y, side)
        pcell("cmim", {"w": um(side_um), "l": um(side_um)},
              db.DTrans(mim_left, mim_y), side)
        box(METAL5, stack_x - 0.3, drain_y - 0.3, mim_left, drain_y + 0.3, side)
        inner, outer = rhigh(PULL_DOWN[0], PULL_DOWN[1], stack_x - 0.28 - PULL_DOWN[1], pull_y, side)
        box(METAL1, outer - 0.13, drain_y, outer + 0.13, pull_y, side)

        # off, band and vss lines to the centre
        via_stack("Metal1", "Metal2", inner, pull_y, side, 1, 1)
        box(METAL2, 0, pull_y - 0.15, inner, pull_y + 0.15, side)
        via_stack("Metal1", "Metal2", switch_x - 0.77, bar_y, side, 1, 1)
        box(METAL2, 0, bar_y - 0.15, switch_x - 0.77, bar_y + 0.15, side)
        via_stack("Metal1", "Metal2", switch_x + 0.15, source_y, side, 1, 1)
        box(METAL2, VSS_X, source_y - 0.15, switch_x + 0.15, source_y + 0.15, side)
        via_stack("Metal2", "Metal3", VSS_X, source_y, side, 1, 1)

        # top plate to the output spine
        strap = min(1.0, (side_um - 0.75) / 2)
        box(TOPMETAL1, mim_left + 0.375, mim_y + side_um / 2 - strap, spine_x,
            mim_y + side_um / 2 + strap, side)

    # inverter in the centre: nmos under the band line, pmos over it
    nmos_y = bar_y - 1.0 - INV_NMOS[0]
    pmos_y = bar_y + 0.8
    if nmos_y < source_y + 0.6:
        fail("bit %d: fingers of %.3f um leave no room for its inverter" % (bit, finger))
    mos("nmos", INV_NMOS, 1, -0.405, nmos_y)
    mos("pmos", INV_PMOS, 1, -0.405, pmos_y)
    box(NWELL, -0.715, pmos_y - 0.49, VDD_X + 0.74, pmos_y + 0.99)
    box(GATPOLY, -0.065, nmos_y + INV_NMOS[0], 0.065, pmos_y)
    box(GATPOLY, -0.6, bar_y - 0.15, 0.065, bar_y + 0.15)
    box(CONT, -0.5, bar_y - 0.08, -0.34, bar_y + 0.08)
    box(METAL1, -0.55, bar_y - 0.145, -0.29, bar_y + 0.145)
    via_stack("Metal1", "Metal2", -0.42, bar_y, 1, 1, 1)
    box(METAL1, 0.175, nmos_y, 0.335, pull_y)
    via_stack("Metal1", "Metal2", 0.255, pull_y, 1, 1, 1)

    # inverter supplies
    box(METAL1, -VSS_X, nmos_y, -0.175, nmos_y + INV_NMOS[0])
    via_stack("Metal1", "Metal3", -VSS_X, nmos_y + INV_NMOS[0] / 2)
    box(METAL1, VHI_X, pmos_y, -0.175, pmos_y + INV_PMOS[0])
    via_stack("Metal1", "Metal3", VHI_X, pmos_y + INV_PMOS[0] / 2)
    pcell("ntap1", {"w": "1u", "l": "1u"}, db.DTrans(VDD_X - 0.5, pmos_y + INV_PMOS[0] / 2 - 0.5))
    via_stack("Metal1", "Metal3", VDD_X, pmos_y + INV_PMOS[0] / 2)
    pcell("ptap1", {"w": "1u", "l": "1u"}, db.DTrans(VSS_X - 0.5, nmos_y + INV_NMOS[0] / 2 - 0.5))
    via_stack("Metal1", "Metal3", VSS_X, nmos_y + INV_NMOS[0] / 2)

    label(METAL2, "band%d" % bit, 0, bar_y)
    column_top = pmos_y + 1.0


# Off bias: divider and decap under the bank
divider_y = -2.0
fold = DIVIDER_BOTTOM[1] / 2
vhi_node, vdd_node = rhigh(DIVIDER_TOP[0], DIVIDER_TOP[1], VHI_X + 0.28 + 0.5, divider_y)
box(METAL1, VHI_X - 0.63, divider_y - 0.35, VHI_X + 0.63, divider_y + 0.35)
start, fold_a = rhigh(DIVIDER_BOTTOM[0], fold, VHI_X - 0.28 - 0.5, divider_y, inward=True)
fold_b, vss_node = rhigh(DIVIDER_BOTTOM[0], fold, fold_a + 0.28, divider_y - 2.0)
box(METAL1, fold_a - 0.13, divider_y - 2.0, fold_a + 0.13, divider_y)

via_stack("Metal1", "Metal2", vdd_node, divider_y)
box(METAL2, VDD_X, divider_y - 0.15, vdd_node, divider_y + 0.15)
via_stack("Metal2", "Metal3", VDD_X, divider_y)
via_stack("Metal1", "Metal3", vss_node, divider_y - 2.0)
box(METAL3, -VSS_X, divider_y - 2.3, vss_node, divider_y - 1.7)

# vss rail under the divider with substrate taps
rail_y = divider_y - 4.0
box(METAL3, -spine_x, rail_y - 0.5, spine_x, rail_y + 0.5)
for tap_x in (-VSS_X, VSS_X):
    pcell("ptap1", {"w": "1u", "l": "1u"}, db.DTrans(tap_x - 0.5, rail_y - 0.5))
    via_stack("Metal1", "Metal3", tap_x, rail_y)

# decap from vhi to vss
decap_y = rail_y - 1.5 - DECAP[1]
pcell("cmim", {"w": um(DECAP[0]), "l": um(DECAP[1])}, db.DTrans(-DECAP[0] / 2, decap_y))
box(METAL5, 0.5, decap_y + DECAP[1] + 0.5, 2.5, rail_y + 0.5)
via_stack("Metal3", "Metal5", 1.5, rail_y, 1, 2, 2)
box(TOPMETAL1, VHI_X - 0.9, decap_y + DECAP[1] / 2, VHI_X + 0.9, divider_y + 0.9)
via_stack("Metal1", "TopMetal1", VHI_X, divider_y, 1, 2, 2)

# Spines
for x in (-VSS_X, VSS_X):
    box(METAL3, x - 0.3, rail_y, x + 0.3, column_top)
box(METAL3, VHI_X - 0.3, divider_y, VHI_X + 0.3, column_top)
box(METAL3, VDD_X - 0.3, divider_y, VDD_X + 0.3, column_top)
for side, name in ((-1, "outp"), (1, "outn")):
    box(TOPMETAL1, spine_x - SPINE_W / 2, 0, spine_x + SPINE_W / 2, bank_top, side)
    label(TOPMETAL1, name, side * spine_x, bank_top / 2)
label(METAL3, "vdd", VDD_X, 0)
label(METAL3, "vss", -VSS_X, 0)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
