#!/usr/bin/env python3
# Draws the rotating capacitor bank mixer_bank into build/gds/mixer_bank.gds
import os
import sys

import klayout.db as db

# Unit capacitors of the lower left quadrant, outer row first, outer column first.
# The core array is this quadrant mirrored about both axes, so every net has its centroid at the
# middle, and each Cr has one unit in each quadrant. H is Ch, O is Cb, D a dummy.
QUADRANT = [
    "H  O  H  O  H",
    "A0 B0 A1 B1 H",
    "B2 A2 B3 A3 H",
    "H  O  H  O  D",
]
NETS = {"H": "hist", "O": "out", "D": "vss"}
NETS.update({f"{bank}{k}": f"cr{bank.lower()}{k}" for bank in "AB" for k in range(4)})

# Layers
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Array pitch, with 6 um channels for the top-plate tracks and 2.4 um between rows
UNIT = 15.66
CHANNEL = 6.0
PITCH_X = UNIT + CHANNEL
PITCH_Y = UNIT + 2.4
COLUMNS = 12                  # dummy, 10 core columns, dummy
HALF_ROWS = 6                 # outer dummy, 4 core rows, dummy next to the spine
SPINE = 38.0

# Switch spine, heights above the top of the lower half
CONTROL_Y = 2.0               # first control line
DIFF_Y = 15.0                 # bottom of every switch diffusion
SIGNAL_Y = 22.0               # first signal bus
CONTROLS = ["lo", "lob", "rst_a", "rst_b", "dump_a", "dump_b",
            "sa0", "sa1", "sa2", "sa3", "sb0", "sb1", "sb2", "sb3"]
SIGNALS = ["cra0", "cra1", "cra2", "cra3", "crb0", "crb1", "crb2", "crb3", "out", "vcm", "hist"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mixer_bank")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
text_index = {name: layout.layer(*spec) for name, spec in TEXT.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(text_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# Vias, each with its pads on both metals
def via1(x, y):
    square("via1", x, y, 0.15)
    square("met1", x, y, 0.35)
    square("met2", x, y, 0.35)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.4)
    square("met3", x, y, 0.4)


def via3(x, y):
    for dy in (-0.2, 0.2):
        square("via3", x, y + dy, 0.2)


def stack_li_to_met3(x, y):
    square("mcon", x, y, 0.17)
    square("met1", x, y, 0.35)
    via1(x, y)
    via2(x, y)


# Placement of the units
def core_net(row, column):
    quadrant_row = row if row < 4 else 7 - row
    quadrant_column = column if column < 5 else 9 - column
    return NETS[QUADRANT[quadrant_row].split()[quadrant_column]]


def unit_y(half, row):
    """Bottom edge of a unit, with rows counted from the outer dummy row (0) to the spine (5)."""
    if half == 0:
        return row * PITCH_Y
    return lower_top + SPINE + (HALF_ROWS - 1 - row) * PITCH_Y


lower_top = (HALF_ROWS - 1) * PITCH_Y + UNIT
spine_bottom = lower_top
spine_top = lower_top + SPINE
array_top = unit_y(1, 0) + UNIT
right_edge = (COLUMNS - 1) * PITCH_X + UNIT
y_diff = spine_bottom + DIFF_Y
control_y = {name: spine_bottom + CONTROL_Y + 0.15 + 0.7 * k for k, name in enumerate(CONTROLS)}
signal_y = {name: spine_bottom + SIGNAL_Y + 0.4 + 1.3 * k for k, name in enumerate(SIGNALS)}
signal_taps = {name: [] for name in SIGNALS}
control_taps = {name: [] for name in CONTROLS}


# Capacitor units
def mim_unit(x, y, net, half, row):
    box("capm", x, y, x + UNIT, y + UNIT)
    box("met4", x + 0.3, y + 0.3, x + UNIT - 0.3, y + UNIT - 0.3)
    for i in range(15):
        for j in range(15):
            square("via3", x + 0.73 + i, y + 0.73 + j, 0.2)
    if net == "vss":
        # A dummy's top plate drops onto the bottom-plate strip in the gap towards the core
        up = (half == 0) == (row < HALF_ROWS - 1)
        gap_y = y + UNIT + 1.2 if up else y - 1.2
        box("met4", x + UNIT / 2 - 0.5, y + UNIT / 2, x + UNIT / 2 + 0.5, gap_y + (0.45 if up else -0.45))
        via3(x + UNIT / 2, gap_y)


for column in range(COLUMNS):
    x = column * PITCH_X
    for half in (0, 1):
        for row in range(HALF_ROWS):
            core = 1 <= column <= 10 and 1 <= row <= 4
            net = core_net(row - 1 if half == 0 else 8 - row, column - 1) if core else "vss"
            y = unit_y(half, row)
            mim_unit(x, y, net, half, row)
            if net == "vss":
                continue

            # Top-plate track: units nearer the spine take the slots nearer their column
            slot = 4 - row
            left = column <= 5
            xt = x - 0.9 - 1.4 * slot if left else x + UNIT + 0.9 + 1.4 * slot
            plate = x + 1.3 if left else x + UNIT - 1.3
            yc = y + UNIT / 2
            box("met4", xt + (-0.3 if left else 0.3), yc - 1.0, plate, yc + 1.0)
            if half == 0:
                box("met4", xt - 0.3, yc - 1.0, xt + 0.3, spine_top)
                signal_taps[net].append(("via3", xt))
            else:
                box("met4", xt - 0.3, spine_top, xt + 0.3, yc + 1.0)

    # Bottom plates, one met3 strip per column and half, with the dummy columns crossing the spine
    box("met3", x - 0.5, -0.5, x + UNIT + 0.5, lower_top + 0.5)
    box("met3", x - 0.5, spine_top - 0.5, x + UNIT + 0.5, array_top + 0.5)
    if column == 0:
        box("met3", x - 0.5, lower_top, x + UNIT - 2.0, spine_top)
    if column == COLUMNS - 1:
        box("met3", x + 2.0, lower_top, x + UNIT + 0.5, spine_top)

# The outer dummy rows join all strips
box("met3", -0.5, -0.5, right_edge + 0.5, UNIT + 0.5)
box("met3", -0.5, array_top - UNIT - 0.5, right_edge + 0.5, array_top + 0.5)


# Switches
def nfet(x0, width, fingers, gate, upper, lower, lower_via=True):
    """An nfet whose diffusion starts at x0.

    Odd regions join on the upper bar and even ones on the lower bar, and each bar rises on met2
    to the bus of its net.
    """
    right = x0 + 0.29 + 0.44 * fingers
    y0, y1 = y_diff, y_diff + width
    box("diff", x0, y0, right, y1)
    box("nsdm", x0 - 0.13, y0 - 0.13, right + 0.13, y1 + 0.13)

    # Gate fingers, joined and contacted below
    for finger in range(fingers):
        xp = x0 + 0.29 + 0.44 * finger
        box("poly", xp, y0 - 0.92, xp + 0.15, y1 + 0.13)
    xc = (x0 + right) / 2
    box("poly", min(x0 + 0.29, xc - 0.165), y0 - 1.25, max(right - 0.29, xc + 0.165), y0 - 0.92)
    square("licon", xc, y0 - 1.085, 0.17)
    square("npc", xc, y0 - 1.085, 0.37)
    square("li", xc, y0 - 1.085, 0.33)
    square("mcon", xc, y0 - 1.085, 0.17)
    box("met1", xc - 0.15, y0 - 0.93, xc + 0.15, control_y[gate])
    via1(xc, control_y[gate])
    control_taps[gate].append(xc)

    # Source and drain regions
    contacts = int((width - 0.29) / 0.34) + 1
    first = y0 + (width - 0.34 * (contacts - 1)) / 2
    li_length = 0.34 * (contacts - 1) + 0.33
    cuts = int((li_length - 0.27) / 0.36) + 1
    first_cut = y0 + width / 2 - 0.18 * (cuts - 1)
    for region in range(fingers + 1):
        xs = x0 + 0.145 + 0.44 * region
        for k in range(contacts):
            square("licon", xs, first + 0.34 * k, 0.17)
        box("li", xs - 0.085, first - 0.165, xs + 0.085, first + 0.34 * (contacts - 1) + 0.165)
        for k in range(cuts):
            square("mcon", xs, first_cut + 0.36 * k, 0.17)
        if region % 2:
            box("met1", xs - 0.115, y0, xs + 0.115, y1 + 0.6)
        else:
            box("met1", xs - 0.115, y0 - 0.6, xs + 0.115, y1)

    # Bars: the upper one rises on the right, the lower one on the left
    box("met1", x0 + 0.47, y1 + 0.25, right + 0.675, y1 + 0.6)
    via1(right + 0.5, y1 + 0.425)
    box("met2", right + 0.35, y1 + 0.425, right + 0.65, signal_y[upper])
    via2(right + 0.5, signal_y[upper])
    signal_taps[upper].append(("via2", right + 0.5))
    box("met1", x0 - 0.675, y0 - 0.6, right - 0.03, y0 - 0.25)
    if lower_via:
        via1(x0 - 0.5, y0 - 0.425)
        box("met2", x0 - 0.65, y0 - 0.425, x0 - 0.35, signal_y[lower])
        via2(x0 - 0.5, signal_y[lower])
        signal_taps[lower].append(("via2", x0 - 0.5))
    return right


# LO switches at the left end, their sources joined on the tap bar
nfet(17.0, 5, 4, "lob", "vcm", "tap", lower_via=False)
nfet(20.5, 5, 4, "lo", "hist", "tap", lower_via=False)
box("met1", -2.0, y_diff - 0.6, 21.0, y_diff - 0.25)
label("met1", "tap", -1.5, y_diff - 0.425)

# One slice under a unit of each Cr: S_int, S_dump, S_rst
for bank, side in (("A", 0), ("B", 1)):
    for k in range(4):
        core_column = [line.split().index(f"{bank}{k}") for line in QUADRANT if f"{bank}{k}" in line.split()][0]
        if side:
            core_column = 9 - core_column
        x0 = (core_column + 1) * PITCH_X + 2.9
        cr = f"cr{bank.lower()}{k}"
        x0 = nfet(x0, 4, 4, f"s{bank.lower()}{k}", "hist", cr) + 2.0
        x0 = nfet(x0, 3, 1, f"dump_{bank.lower()}", cr, "out") + 2.0
        nfet(x0, 3, 1, f"rst_{bank.lower()}", cr, "vcm")

# History reset pair under the middle of the array, joined on its lower bar (hrst)
x0 = 5 * PITCH_X + 2.9
right = nfet(x0, 4, 1, "rst_a", "hist", "hrst", lower_via=False)
nfet(right + 2.0, 4, 1, "rst_b", "vcm", "hrst", lower_via=False)
box("met1", x0, y_diff - 0.6, right + 2.5, y_diff - 0.25)

# Substrate tap along the spine, tied to the bottom plates at both ends
tap_y = y_diff - 2.245
box("tap", 12.0, tap_y - 0.205, right_edge - 12.0, tap_y + 0.205)
box("psdm", 11.87, tap_y - 0.33, right_edge - 11.87, tap_y + 0.33)
box("li", 12.0, tap_y - 0.165, right_edge - 12.0, tap_y + 0.165)
x = 12.2
while x < right_edge - 12.1:
    square("licon", x, tap_y, 0.17)
    x += 1.0
stack_li_to_met3(12.7, tap_y)
stack_li_to_met3(right_edge - 12.7, tap_y)

# Control lines, entering from the left edge
for name, y in control_y.items():
    box("met2", -2.0, y - 0.15, max(control_taps[name]) + 0.4, y + 0.15)
    label("met2", name, -1.5, y)

# Signal buses, with vcm leaving on the left and out on the right under the dummy strips
for name, y in signal_y.items():
    xs = [x for _, x in signal_taps[name]]
    low, high = min(xs) - 0.5, max(xs) + 0.5
    if name == "vcm":
        low = 17.5
    if name == "out":
        high = right_edge - 17.5
    box("met3", low, y - 0.4, high, y + 0.4)
    for kind, x in signal_taps[name]:
        if kind == "via3":
            via3(x, y)
via2(17.8, signal_y["vcm"])
box("met2", -2.0, signal_y["vcm"] - 0.15, 17.8, signal_y["vcm"] + 0.15)
label("met2", "vcm", -1.5, signal_y["vcm"])
via2(right_edge - 17.8, signal_y["out"])
box("met2", right_edge - 17.8, signal_y["out"] - 0.15, right_edge + 2.0, signal_y["out"] + 0.15)
label("met2", "out", right_edge + 1.5, signal_y["out"])
label("met3", "vss", UNIT / 2, UNIT + 0.2)

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_bank.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
