# hansamp sampling array layout

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # registers the SG13_dev library

OUTPUT = "build/gds/hansamp_array.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "pSD": (14, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}

# column pitch, as the array's wire estimates assumed
PITCH = 7.5
# 5.0 um by 19.21 um keeps the 96 um2 of the 9.8 um square within the pitch
MIM_W, MIM_L = 5.0, 19.21

# rows of the column, from the bottom edge up
# SWITCH_W must equal the sampling switch width in the cell netlist
SWITCH_W = 4
N_BOTTOM = 1.45
SWITCH_TOP = N_BOTTOM + SWITCH_W
CHANNEL = SWITCH_TOP + 0.51
P_TOP = CHANNEL + 0.34 + SWITCH_W
TIE = P_TOP + 0.5
MIM_Y = P_TOP + 2.75
# follower rows start over the upper shield bar of the capacitor
UPPER = MIM_Y + MIM_L + 1.46

# folded order, so that every strobe of the ring beneath spans at most two pitches
ORDER = [cell for pair in zip(range(16), range(31, 15, -1)) for cell in pair]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
units = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(units[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def contact_row(cell, x1, x2, y):
    count = int((x2 - x1 - 0.3) // 0.5) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.25
    for index in range(count):
        square(cell, "cont", start + 0.5 * index, y, 0.16)


def via1(cell, x, y, across=False):
    """Via1 with its landings, long in y unless across."""
    square(cell, "via1", x, y, 0.19)
    wide, long = (0.29, 0.21) if across else (0.21, 0.29)
    rect(cell, "m1", x - wide / 2, y - long / 2, x + wide / 2, y + long / 2)
    rect(cell, "m2", x - wide / 2, y - long / 2, x + wide / 2, y + long / 2)


def stack(cell, x, y, low, high):
    """Vias from metal low to metal high, each landing at least the minimum area."""
    for level in range(low, high):
        square(cell, f"via{level}", x, y, 0.19)
    for level in range(low, high + 1):
        square(cell, f"m{level}", x, y, 0.30 if level == 1 else 0.38)


def poly_contact(cell, x, y):
    square(cell, "poly", x, y, 0.30)
    square(cell, "cont", x, y, 0.16)
    square(cell, "m1", x, y, 0.26)


class Device:
    """A kit PCell placed in a cell, with its strips and gates in the cell's um."""

    cache = {}

    def __init__(self, cell, kind, w, l, x, y, fingers=1, rotate=False):
        key = (kind, w, l, fingers)
        if key not in Device.cache:
            Device.cache[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)})
        pcell = Device.cache[key]
        turn = db.DTrans(db.DTrans.R90 if rotate else db.DTrans.R0)
        active = db.Region(pcell.begin_shapes_rec(units["activ"])).bbox().to_dtype(layout.dbu).transformed(turn)
        shift = db.DTrans(x - active.left, y - active.bottom) * turn
        cell.insert(db.DCellInstArray(pcell.cell_index(), shift))

        def boxes(layer):
            region = db.Region(pcell.begin_shapes_rec(units[layer])).merged()
            found = [polygon.bbox().to_dtype(layout.dbu).transformed(shift) for polygon in region.each()]
            return sorted(found, key=lambda box: (box.left, box.bottom) if not rotate else (box.bottom, box.left))

        self.active = active.transformed(db.DTrans(x - active.left, y - active.bottom))
        self.strips = boxes("m1")
        self.gates = boxes("poly")


def strip_x(strip):
    return (strip.left + strip.right) / 2


# draw one column
print("drawing the column")
column = layout.create_cell("hansamp_column")

# tie the substrate at both edges
for y in (0.45, UPPER + 4.69):
    rect(column, "activ", 0.25, y - 0.15, PITCH - 0.25, y + 0.15)
    rect(column, "pSD", 0, y - 0.18, PITCH, y + 0.18)
    rect(column, "m1", 0, y - 0.2, PITCH, y + 0.2)
    contact_row(column, 0.25, PITCH - 0.25, y)

# place gate drive and switch rows
# Device sizes follow the cell netlist; each slot is 1.5 um so that Metal2 fits between devices.
SLOT = 1.5
n_rows = [("xsel", 0.5), ("xgn1", 1), ("xgn2", 1), ("xin", 1), ("xsn", SWITCH_W)]
p_rows = [None, ("xgp1", 1), ("xgp2", 1), ("xip", 2), ("xsp", SWITCH_W)]
n_dev, p_dev = [], []
for slot, (name, width) in enumerate(n_rows):
    n_dev.append(Device(column, "nmos", width, 0.13, slot * SLOT + 0.5, N_BOTTOM))
for slot, entry in enumerate(p_rows):
    p_dev.append(Device(column, "pmos", entry[1], 0.13, slot * SLOT + 0.5, P_TOP - entry[1]) if entry else None)


def gap_x(slot):
    return slot * SLOT + 0.17


def gate_x(device):
    return strip_x(device.gates[0])


# contact gates below the NMOS row
BELOW = N_BOTTOM - 0.4
for slot in (0, 1, 2, 4):
    gate = n_dev[slot].gates[0]
    rect(column, "poly", gate.left, BELOW, gate.right, N_BOTTOM)
    poly_contact(column, gate_x(n_dev[slot]), BELOW)
    rect(column, "m1", gap_x(slot) - 0.15, BELOW - 0.13, gate_x(n_dev[slot]) + 0.13, BELOW + 0.13)
    via1(column, gap_x(slot), BELOW)

# run shared gates through the channel
for slot in (1, 2, 3):
    gate = n_dev[slot].gates[0]
    rect(column, "poly", gate.left, N_BOTTOM, gate.right, p_dev[slot].active.bottom)

# join track_b in the channel
xsp = p_dev[4]
rect(column, "poly", xsp.gates[0].left, CHANNEL, xsp.gates[0].right, xsp.active.bottom)
poly_contact(column, gate_x(xsp), CHANNEL)
poly_contact(column, gate_x(n_dev[3]), CHANNEL)
track_b = [n_dev[1].strips[0], p_dev[1].strips[0], p_dev[2].strips[1]]
rect(column, "m1", track_b[0].left, CHANNEL - 0.13, gate_x(xsp) + 0.13, CHANNEL + 0.13)
for strip in track_b:
    rect(column, "m1", strip.left, min(strip.bottom, CHANNEL), strip.right, max(strip.top, CHANNEL))

# join the NAND stack node
ng = [n_dev[1].strips[1], n_dev[2].strips[0]]
rect(column, "m1", ng[0].left, 2.6, ng[1].right, 2.86)
for strip in ng:
    rect(column, "m1", strip.left, strip.bottom, strip.right, 2.86)

# return sources to the bottom ties
for strip in (n_dev[0].strips[0], n_dev[2].strips[1]):
    via1(column, strip_x(strip), strip.center().y)
    rect(column, "m2", strip_x(strip) - 0.1, 0.45, strip_x(strip) + 0.1, strip.center().y)
    via1(column, strip_x(strip), 0.45)
strip = n_dev[3].strips[0]
rect(column, "m1", strip.left, 0.45, strip.right, strip.bottom)

# feed vdd through the n-well ties
rect(column, "nwell", 0, SWITCH_TOP + 0.35, PITCH, TIE + 0.45)
rect(column, "activ", 0.25, TIE - 0.15, PITCH - 0.25, TIE + 0.15)
rect(column, "m1", 0, TIE - 0.2, PITCH, TIE + 0.2)
contact_row(column, 0.25, PITCH - 0.25, TIE)
for strip in (p_dev[1].strips[1], p_dev[2].strips[0], p_dev[3].strips[0]):
    rect(column, "m1", strip.left, strip.top - 0.1, strip.right, TIE)

# drive the NMOS switch gate
track = [n_dev[3].strips[1], p_dev[3].strips[1]]
for strip in track:
    via1(column, strip_x(strip), strip.center().y)
rect(column, "m2", strip_x(track[0]) - 0.1, BELOW - 0.1, strip_x(track[0]) + 0.1, track[1].center().y)
rect(column, "m2", strip_x(track[0]) - 0.1, BELOW - 0.1, gap_x(4) + 0.1, BELOW + 0.1)

# connect switch strips, held left and trk right
for device in (n_dev[4], p_dev[4]):
    for strip in device.strips:
        for y in (device.active.bottom + 0.6, device.active.top - 0.6):
            via1(column, strip_x(strip), y)
held_x, trk_x = strip_x(n_dev[4].strips[0]), strip_x(n_dev[4].strips[1])
rect(column, "m2", trk_x - 0.1, n_dev[4].active.bottom + 0.5, trk_x + 0.1, p_dev[4].active.top - 0.5)

# place the capacitor with held on its bottom plate
# Keep held on the Metal5 plate, boxed in by vss shields between the columns, bars above
# and below and a TopMetal1 sheet. Top plates on held, 1.7 um apart, coupled 1.1 fF.
MIM_X = (PITCH - MIM_W) / 2
cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{MIM_W}u", "l": f"{MIM_L}u"})
column.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(MIM_X, MIM_Y)))
PLATE_BOTTOM, PLATE_TOP = MIM_Y - 0.6, MIM_Y + MIM_L + 0.6
BARS = (PLATE_BOTTOM - 0.55, PLATE_TOP + 0.55)
for bar in BARS:
    rect(column, "m5", 0, bar - 0.31, PITCH, bar + 0.31)
    for x in (1.0, 3.75, 6.5):
        square(column, "topvia1", x, bar, 0.42)
rect(column, "m5", 0, PLATE_BOTTOM - 0.3, 0.11, PLATE_TOP + 0.3)
rect(column, "m5", PITCH - 0.11, PLATE_BOTTOM - 0.3, PITCH, PLATE_TOP + 0.3)
rect(column, "tm1", 0, BARS[0] - 0.65, PITCH, BARS[1] + 0.65)

# land held from the switch on the plate
stack(column, held_x, MIM_Y - 0.3, 2, 4)
square(column, "via4", held_x, MIM_Y - 0.3, 0.19)
rect(column, "m2", held_x - 0.1, n_dev[4].active.bottom + 0.5, held_x + 0.1, MIM_Y - 0.3)

# place follower and read switch in the line well
FOLLOWER_Y = UPPER + 0.89
rect(column, "nwell", 0, UPPER, PITCH, UPPER + 2.86)
rect(column, "activ", 0.25, UPPER + 0.24, PITCH - 0.25, UPPER + 0.54)
rect(column, "m1", 0, UPPER + 0.19, PITCH, UPPER + 0.59)
contact_row(column, 0.25, PITCH - 0.25, UPPER + 0.39)
# W/L of 33 in two 5 um fingers, turned so that they lie along the row
follower = Device(column, "pmos", 10, 0.3, 1.7, FOLLOWER_Y, fingers=2, rotate=True)
tie = Device(column, "pmos", 0.5, 0.13, 0.5, UPPER + 1.54)
read = Device(column, "nmos", 1, 0.13, 0.5, UPPER + 3.19)

# join the follower fingers at their ends
fingers = follower.gates
bar_x = fingers[0].right + 0.15
rect(column, "poly", fingers[0].right - 0.05, fingers[0].bottom, bar_x + 0.15, fingers[1].top)
poly_contact(column, bar_x, follower.active.center().y)
rect(column, "m1", bar_x - 0.13, follower.active.center().y - 0.13, bar_x + 0.22, follower.active.center().y + 0.13)
via1(column, bar_x, follower.active.center().y)

# bring held down to the follower gate
top_x, top_stack = MIM_X + MIM_W + 0.25, PLATE_TOP - 0.3
stack(column, top_x, top_stack, 2, 4)
square(column, "via4", top_x, top_stack, 0.19)
rect(column, "m2", top_x, top_stack - 0.1, bar_x + 0.1, top_stack + 0.1)
rect(column, "m2", bar_x - 0.1, top_stack, bar_x + 0.1, follower.active.center().y)

# connect the follower drain to tie and read switch
middle = follower.strips[1]
rect(column, "m1", tie.strips[1].left, middle.bottom, middle.left + 0.2, middle.top)
for device in (tie, read):
    via1(column, strip_x(device.strips[1]), device.active.center().y)
rect(column, "m2", strip_x(tie.strips[1]) - 0.1, tie.active.center().y, strip_x(tie.strips[1]) + 0.1, read.active.center().y)

# contact the shared read select gate
gate = tie.gates[0]
rect(column, "poly", gate.left, tie.active.top, gate.right, read.active.bottom)
SELECT_Y = UPPER + 2.64
poly_contact(column, gate_x(tie), SELECT_Y)
rect(column, "m1", gap_x(0) - 0.15, SELECT_Y - 0.13, gate_x(tie) + 0.13, SELECT_Y + 0.13)
via1(column, gap_x(0), SELECT_Y)

# connect the line to sources and well ties
def line_drops(cell, device, places):
    for x in places:
        rect(cell, "m1", x - 0.1, UPPER + 0.39, x + 0.1, device.strips[0].top)
        for strip in (device.strips[0], device.strips[2]):
            via1(cell, x, strip.center().y, across=True)
        rect(cell, "m2", x - 0.1, device.strips[0].center().y, x + 0.1, UPPER + 3.74)
        square(cell, "via2", x, UPPER + 3.59, 0.19)


line_drops(column, follower, (3.0, 4.25, 5.5))
strip = tie.strips[0]
rect(column, "m1", strip.left, UPPER + 0.39, strip.right, strip.top)
strip = read.strips[0]
rect(column, "m1", strip.left, strip.top - 0.1, strip.right, UPPER + 4.69)

# run read select up the column
rect(column, "m2", gap_x(0) - 0.1, 0, gap_x(0) + 0.1, SELECT_Y + 0.15)

# bring the strobe in from the bottom edge
rect(column, "m2", gap_x(1) - 0.1, 0, gap_x(1) + 0.1, BELOW)

# lay the Metal3 rails and their drops
RAILS = {"hold_b": (0.9, 1.2), "none": (2.7, 3.0), "trk": (P_TOP - SWITCH_W + 0.7, P_TOP - SWITCH_W + 1.1), "vdd": (TIE - 0.25, TIE + 0.25), "out": (UPPER + 3.24, UPPER + 3.94)}
for low, high in RAILS.values():
    rect(column, "m3", 0, low, PITCH, high)
square(column, "via2", gap_x(2), BELOW, 0.19)
square(column, "m2", gap_x(2), BELOW, 0.38)
square(column, "via2", trk_x, P_TOP - SWITCH_W + 0.9, 0.19)
strip = n_dev[0].strips[1]
via1(column, strip_x(strip), strip.center().y)
rect(column, "m2", strip_x(strip) - 0.1, strip.center().y, strip_x(strip) + 0.1, 3.0)
square(column, "via2", strip_x(strip), 2.85, 0.19)
for x in (1.0, 3.0, 5.5):
    stack(column, x, TIE, 1, 3)

# strap vss in Metal4 from tie to tie
STRAP_X = 2.5
rect(column, "m4", STRAP_X - 0.2, 0.45, STRAP_X + 0.2, UPPER + 4.69)
for y in (0.45, UPPER + 4.69):
    stack(column, STRAP_X, y, 1, 4)
for bar in BARS:
    square(column, "via4", STRAP_X, bar, 0.19)

# step the row: dummy, 32 cells in folded order, dummy
print("stepping 32 cells and two dummies")
top = layout.create_cell("hansamp_array")
positions = [None] + ORDER + [None]
for place, index in enumerate(positions):
    x = place * PITCH
    top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(x, 0)))
    # tie the dummy strobe and select to the bottom tie
    if index is None:
        for line_x in (gap_x(0), gap_x(1)):
            via1(top, x + line_x, 0.45)
        continue
    label(top, "m2", f"q{index}", x + gap_x(1), 0.1)
    label(top, "m2", f"rsel{index}", x + gap_x(0), 0.1)
    # Label cell 0's held plate here, because under a layout fault only top-cell labels can be probed.
    if index == 0:
        label(top, "m5", "x0_held", x + MIM_X - 0.3, MIM_Y + MIM_L / 2)

ROW = len(positions) * PITCH

# draw bias, select detector and reference beyond the row
print("drawing the line source, select detector and reference")
edge = layout.create_cell("hansamp_periphery")
top.insert(db.DCellInstArray(edge.cell_index(), db.DTrans(ROW, 0)))

# carry wells, ties and rails on
BLOCK = SWITCH_TOP + 0.85
rect(edge, "nwell", 0, SWITCH_TOP + 0.35, 11.0, TIE + 0.45)
rect(edge, "nwell", 10.5, SWITCH_TOP + 0.35, 32.6, BLOCK + 21.6)
rect(edge, "nwell", 0, UPPER, 12.5, UPPER + 2.86)
for y, end in ((0.45, 10.0), (UPPER + 4.69, 12.0)):
    rect(edge, "activ", 0.25, y - 0.15, end, y + 0.15)
    rect(edge, "pSD", 0, y - 0.18, end + 0.1, y + 0.18)
    rect(edge, "m1", 0, y - 0.2, end + 0.2, y + 0.2)
    contact_row(edge, 0.25, end, y)
for y, end in ((TIE, 10.2), (UPPER + 0.39, 12.2)):
    rect(edge, "activ", 0.25, y - 0.15, end, y + 0.15)
    rect(edge, "m1", 0, y - 0.2, end + 0.2, y + 0.2)
    contact_row(edge, 0.25, end, y)
for name, end in (("none", 7.4), ("vdd", 33.0), ("out", 33.5)):
    rect(edge, "m3", 0, RAILS[name][0], end, RAILS[name][1])

# place the bias mirror
# 2 um by 2 um, as the array netlist, for a quiet 1:1 copy of ib_read
bias_diode = Device(edge, "nmos", 2, 2, 0.5, N_BOTTOM)
bias_copy = Device(edge, "nmos", 2, 2, 3.7, N_BOTTOM)
rect(edge, "poly", bias_diode.gates[0].left, 0.9, bias_copy.gates[0].right, 1.2)
for device in (bias_diode, bias_copy):
    rect(edge, "poly", device.gates[0].left, 1.0, device.gates[0].right, N_BOTTOM)
poly_contact(edge, gate_x(bias_diode), BELOW)
rect(edge, "m1", gate_x(bias_diode) - 0.13, BELOW - 0.13, bias_diode.strips[1].right, BELOW + 0.13)
rect(edge, "m1", bias_diode.strips[1].left, BELOW - 0.13, bias_diode.strips[1].right, bias_diode.active.bottom)
for strip in (bias_diode.strips[0], bias_copy.strips[0]):
    rect(edge, "m1", strip.left, 0.45, strip.right, strip.bottom)
pbias_x = strip_x(bias_copy.strips[1])
via1(edge, pbias_x, bias_copy.active.center().y)

# place the detector pull-up, turned to fit the well strip
pull = Device(edge, "pmos", 4, 2, 0.8, BLOCK, rotate=True)
pull_y = pull.active.center().y
rect(edge, "poly", pull.active.right, pull_y - 0.15, pull.active.right + 0.55, pull_y + 0.15)
poly_contact(edge, pull.active.right + 0.4, pull_y)
rect(edge, "m1", pull.active.right + 0.27, pull_y - 0.13, pbias_x + 0.15, pull_y + 0.13)
via1(edge, pbias_x, pull_y, across=True)
strip = pull.strips[1]
for x in (1.5, 3.5):
    rect(edge, "m1", x - 0.1, strip.bottom, x + 0.1, TIE)
via1(edge, 2.0, pull.strips[0].center().y, across=True)
rect(edge, "m2", 1.9, 2.7, 2.1, pull.strips[0].center().y)
square(edge, "via2", 2.0, 2.85, 0.19)

# place the restoring inverters
inverters = []
for base in (7.0, 8.5):
    n = Device(edge, "nmos", 0.5, 0.13, base + 0.5, N_BOTTOM)
    p = Device(edge, "pmos", 1, 0.13, base + 0.5, P_TOP - 1)
    rect(edge, "poly", n.gates[0].left, n.active.top, n.gates[0].right, p.active.bottom)
    rect(edge, "m1", n.strips[0].left, 0.45, n.strips[0].right, n.strips[0].top)
    rect(edge, "m1", p.strips[0].left, p.strips[0].bottom, p.strips[0].right, TIE)
    for device in (n, p):
        via1(edge, strip_x(device.strips[1]), device.active.center().y)
    output_x = strip_x(n.strips[1])
    rect(edge, "m2", output_x - 0.1, n.active.center().y, output_x + 0.1, p.active.center().y)
    inverters.append((n, p, output_x))
(first, _, any_x), (second, _, idle_x) = inverters
poly_contact(edge, gate_x(first), CHANNEL)
rect(edge, "m1", 7.02, CHANNEL - 0.13, gate_x(first) + 0.13, CHANNEL + 0.13)
via1(edge, 7.17, CHANNEL)
rect(edge, "m2", 7.07, 2.7, 7.27, CHANNEL)
square(edge, "via2", 7.17, 2.85, 0.19)
poly_contact(edge, gate_x(second), CHANNEL + 0.64)
rect(edge, "m1", any_x - 0.15, CHANNEL + 0.51, gate_x(second) + 0.13, CHANNEL + 0.77)
via1(edge, any_x, CHANNEL + 0.64, across=True)

# stack line source and diode about a shared gate bar
# W/L of 40 in 10 um fingers, because the kit model reads wider single fingers low
diode = Device(edge, "pmos", 80, 2, 12.0, BLOCK, fingers=8)
source = Device(edge, "pmos", 80, 2, 12.0, BLOCK + 11.0, fingers=8)
BAR = BLOCK + 10.5
rect(edge, "poly", diode.gates[0].left, diode.active.top + 0.18, diode.gates[-1].right, source.active.bottom - 0.18)
rect(edge, "m1", 11.45, BAR - 0.13, diode.gates[-1].right + 0.1, BAR + 0.13)
for gate in diode.gates:
    square(edge, "cont", strip_x(gate), BAR, 0.16)
for strip in diode.strips[1::2]:
    rect(edge, "m1", strip.left, strip.top - 0.1, strip.right, BAR)
for strip in diode.strips[0::2]:
    stack(edge, strip_x(strip), TIE, 1, 3)
rect(edge, "m3", 11.0, BLOCK + 15.45, 32.4, BLOCK + 15.95)
for strip in source.strips[0::2]:
    stack(edge, strip_x(strip), BLOCK + 15.7, 1, 3)
for strip in source.strips[1::2]:
    via1(edge, strip_x(strip), BLOCK + 18.7)
rect(edge, "m2", strip_x(source.strips[1]), BLOCK + 18.6, 33.1, BLOCK + 18.8)
rect(edge, "m2", 32.9, BLOCK + 18.6, 33.1, UPPER + 3.74)
square(edge, "via2", 33.0, UPPER + 3.59, 0.19)

# tie the line source well on both sides
for x, spans in ((11.15, ((BLOCK - 0.1, BLOCK + 9.9), (BLOCK + 11.1, BLOCK + 21.1))), (32.15, ((BLOCK - 0.1, BLOCK + 21.1),))):
    for low, high in spans:
        rect(edge, "activ", x - 0.15, low, x + 0.15, high)
        rect(edge, "m1", x - 0.2, low - 0.05, x + 0.2, high + 0.05)
        y = low + 0.25
        while y < high - 0.1:
            square(edge, "cont", x, y, 0.16)
            y += 0.5
    stack(edge, x, TIE, 1, 3)
    stack(edge, x, BLOCK + 15.7, 1, 3)

# bring pbias to the gate bar
rect(edge, "m2", pbias_x - 0.1, bias_copy.active.center().y, pbias_x + 0.1, BAR)
square(edge, "m2", pbias_x, BAR, 0.38)
rect(edge, "m3", pbias_x - 0.19, BAR - 0.19, 11.79, BAR + 0.19)
square(edge, "via2", pbias_x, BAR, 0.19)
stack(edge, 11.6, BAR, 1, 3)

# place the reference follower, gate on vss
# twice the cell follower width, so that the idle line sits below an empty cell's read
reference = Device(edge, "pmos", 20, 0.3, 1.2, FOLLOWER_Y, fingers=2, rotate=True)
fingers = reference.gates
bar_x = fingers[0].right + 0.15
rect(edge, "poly", fingers[0].right - 0.05, fingers[0].bottom, bar_x + 0.15, fingers[1].top)
poly_contact(edge, bar_x, reference.active.center().y)
rect(edge, "m1", bar_x - 0.1, reference.active.center().y, bar_x + 0.1, UPPER + 4.69)
line_drops(edge, reference, (4.5, 6.5, 8.5))

# place the reference switch
switch = Device(edge, "nmos", 2, 0.13, 0.8, UPPER + 3.19, rotate=True)
middle = reference.strips[1]
rect(edge, "m1", 0.5, middle.bottom, middle.left + 0.2, middle.top)
rect(edge, "m1", 0.5, middle.bottom, 0.7, switch.strips[0].top)
rect(edge, "m1", 0.5, switch.strips[0].bottom, switch.strips[0].left + 0.2, switch.strips[0].top)
rect(edge, "m1", 1.5, switch.strips[1].bottom, 1.7, UPPER + 4.69)
gate = switch.gates[0]
contact_x = switch.active.right + 0.4
rect(edge, "poly", gate.right - 0.05, gate.center().y - 0.15, contact_x + 0.15, gate.center().y + 0.15)
poly_contact(edge, contact_x, gate.center().y)
rect(edge, "m1", contact_x - 0.13, gate.center().y - 0.13, contact_x + 0.22, gate.center().y + 0.13)
via1(edge, contact_x, gate.center().y)
rect(edge, "m2", contact_x - 0.1, gate.center().y, contact_x + 0.1, UPPER + 4.34)
rect(edge, "m2", contact_x - 0.1, UPPER + 4.14, idle_x + 0.1, UPPER + 4.34)
rect(edge, "m2", idle_x - 0.1, second.active.center().y, idle_x + 0.1, UPPER + 4.34)

# label every port in the top cell, hold_b at the middle of the row
label(top, "m1", "ib_read", ROW + gate_x(bias_diode) + 0.5, BELOW)
middle_x = ROW / 2
for name, (low, high) in RAILS.items():
    if name != "none":
        label(top, "m3", name, middle_x if name == "hold_b" else 1.0, (low + high) / 2)
label(top, "m5", "vss", 1.0, BARS[0])

# widen the end shields of the row
for x in (-0.11, ROW):
    rect(top, "m5", x, BARS[0] - 0.31, x + 0.11, BARS[1] + 0.31)

# write the layout
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
size = top.dbbox()
print(f"wrote {OUTPUT}: {len(positions)} columns at {PITCH} um, {size.width():.1f} um by {size.height():.1f} um")
