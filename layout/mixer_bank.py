#!/usr/bin/env python3
# Draws the rotating capacitor bank mixer_bank into build/gds/mixer_bank.gds
import sys

from sky130 import Sheet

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

# Array pitch, with 10.4 um channels for the top-plate tracks and 2.4 um between rows
UNIT = 15.66
CHANNEL = 10.4
PITCH_X = UNIT + CHANNEL
PITCH_Y = UNIT + 2.4
COLUMNS = 12                  # dummy, 10 core columns, dummy
HALF_ROWS = 6                 # outer dummy, 4 core rows, dummy next to the spine
SPINE = 57.0

# Track centres in a channel, measured outwards from the unit's edge. A Cr track and its bus keep
# 1 um or more from their shields, because every fF on Cr lowers a = Ch / (Ch + Cr), and shields
# at the minimum space added about 35 fF to each Cr.
TRACK = 0.5
CR_TRACK = 0.4
SHIELD = 0.4
CR_GAP = 1.0
NEAR_SLOT = 0.8
SHIELD_IN_SLOT = NEAR_SLOT + TRACK / 2 + 0.35 + SHIELD / 2
CR_SLOT = SHIELD_IN_SLOT + SHIELD / 2 + CR_GAP + CR_TRACK / 2
SHIELD_OUT_SLOT = CR_SLOT + CR_TRACK / 2 + CR_GAP + SHIELD / 2
FAR_SLOT = SHIELD_OUT_SLOT + SHIELD / 2 + 0.35 + TRACK / 2
SLOT = 0.8                    # tracks of a column without Cr

# Switch spine, heights above the top of the lower half
CONTROL_Y = 2.0               # first control line
DIFF_Y = 15.0                 # bottom of every switch diffusion
SIGNAL_Y = 22.0               # bottom of the first signal bus
CONTROLS = ["lo", "lob", "rst_a", "rst_b", "dump_a", "dump_b",
            "sa0", "sa1", "sa2", "sa3", "sb0", "sb1", "sb2", "sb3"]
CRS = ["cra0", "cra1", "cra2", "cra3", "crb0", "crb1", "crb2", "crb3"]

# Bus stack from the switches up, (net, width); every Cr bus lies between two vss shields
GAP = 0.5
STACK = [("out", 0.8), ("vcm", 0.8)]
for cr in CRS:
    STACK += [("vss", SHIELD), (cr, 0.5)]
STACK += [("vss", 0.8), ("hist", 0.8), ("feed", 1.6)]

sheet = Sheet("mixer_bank")
box, square, label = sheet.box, sheet.square, sheet.label
via1, via2, via3, stack_li_to_met3 = sheet.via1, sheet.via2, sheet.via3, sheet.stack_li_to_met3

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
middle = right_edge / 2
y_diff = spine_bottom + DIFF_Y
control_y = {name: spine_bottom + CONTROL_Y + 0.15 + 0.7 * k for k, name in enumerate(CONTROLS)}
control_taps = {name: [] for name in CONTROLS}

buses = []
cursor = spine_bottom + SIGNAL_Y
for (net, width), above in zip(STACK, STACK[1:] + [("", 0)]):
    buses.append((net, cursor + width / 2, width))
    cursor += width + (CR_GAP + 0.2 if net in CRS or above[0] in CRS else GAP)
signal_y = {net: y for net, y, _ in buses if net != "vss"}
shield_y = [y for net, y, width in buses if net == "vss" and width > SHIELD][0]


def flip(y):
    """The upper half is the lower half mirrored about the middle of the spine."""
    return spine_bottom + spine_top - y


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
            mim_unit(x, unit_y(half, row), net, half, row)

    # Bottom plates, one met3 strip per column and half, with the dummy columns crossing the spine
    box("met3", x - 0.5, -0.5, x + UNIT + 0.5, lower_top + 0.5)
    box("met3", x - 0.5, spine_top - 0.5, x + UNIT + 0.5, array_top + 0.5)
    if column == 0:
        box("met3", x - 0.5, lower_top, x + 3.0, spine_top)
    if column == COLUMNS - 1:
        box("met3", x + UNIT - 3.0, lower_top, x + UNIT + 0.5, spine_top)

# The outer dummy rows join all strips
box("met3", -0.5, -0.5, right_edge + 0.5, UNIT + 0.5)
box("met3", -0.5, array_top - UNIT - 0.5, right_edge + 0.5, array_top + 0.5)


# Top-plate tracks
def center_y(row):
    return row * PITCH_Y + UNIT / 2


def track(net, x, width, start):
    """A met4 track from start in the lower half, across the spine, to its mirror image."""
    box("met4", x - width / 2, start, x + width / 2, flip(start))
    if net == "vss":
        via3(x, shield_y, cuts=1)
    else:
        via3(x, signal_y[net], cuts=1 if net in CRS else 2)


def stub(x, row, plate):
    for y in (center_y(row), flip(center_y(row))):
        box("met4", x, y - 1.0, plate, y + 1.0)


# Each unit's track runs in the channel beside its column, and its stub crosses only the slots
# between the track and the column, which start above it. The two Cr of a column take the same
# slot on opposite sides, both start level with the outer Cr unit's stub, and have a vss shield
# on each side, so every Cr track has the same length and the same neighbours.
for core_column in range(10):
    x = (core_column + 1) * PITCH_X
    left = core_column < 5
    outward = -1 if left else 1
    outer_edge, inner_edge = (x, x + UNIT) if left else (x + UNIT, x)
    nets = [core_net(row, core_column) for row in range(4)]

    def outer(offset):
        return outer_edge + outward * offset

    def inner(offset):
        return inner_edge - outward * offset

    outer_plate = outer_edge - outward * 1.3
    inner_plate = inner_edge + outward * 1.3

    if nets[1] in CRS and nets[2] in CRS:
        cr_start = center_y(2) - 1.0
        for place in (outer, inner):
            track("vss", place(SHIELD_IN_SLOT), SHIELD, center_y(4) - 1.0)
            track("vss", place(SHIELD_OUT_SLOT), SHIELD, cr_start - 1.0)
        track(nets[1], outer(CR_SLOT), CR_TRACK, cr_start)
        stub(outer(CR_SLOT), 2, outer_plate)
        track(nets[2], inner(CR_SLOT), CR_TRACK, cr_start)
        stub(inner(CR_SLOT), 3, inner_plate)
        for row, offset in ((4, NEAR_SLOT), (1, FAR_SLOT)):
            if nets[row - 1] != "vss":
                track(nets[row - 1], outer(offset), TRACK, center_y(row) - 1.0)
                stub(outer(offset), row, outer_plate)
    else:
        live = [row for row in (4, 3, 2, 1) if nets[row - 1] != "vss"]
        for slot, row in enumerate(live):
            track(nets[row - 1], outer(NEAR_SLOT + slot * SLOT), TRACK, center_y(row) - 1.0)
            stub(outer(NEAR_SLOT + slot * SLOT), row, outer_plate)


# Switches
def riser_end(net, riser_top):
    return max(signal_y[net], riser_top) if riser_top and net in CRS else signal_y[net]


def nfet(x0, width, fingers, gate, upper, lower, lower_via=True, riser_top=None):
    """An nfet whose diffusion starts at x0.

    Odd regions join on the upper bar and even ones on the lower bar, and each bar rises on met2
    to the bus of its net. With riser_top, a Cr riser runs on up to that height, so that each Cr
    bus is crossed by the same risers whatever its place in the stack.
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
    box("met2", right + 0.35, y1 + 0.425, right + 0.65, riser_end(upper, riser_top))
    via2(right + 0.5, signal_y[upper])
    box("met1", x0 - 0.675, y0 - 0.6, right - 0.03, y0 - 0.25)
    if lower_via:
        via1(x0 - 0.5, y0 - 0.425)
        box("met2", x0 - 0.65, y0 - 0.425, x0 - 0.35, riser_end(lower, riser_top))
        via2(x0 - 0.5, signal_y[lower])
    return right


# LO switches under the left dummy column, their sources joined on the tap bar, so that tap
# stays short. hist reaches the middle of its bus over the feed line above it.
nfet(6.0, 5, 4, "lob", "vcm", "tap", lower_via=False)
lo_riser = nfet(9.5, 5, 4, "lo", "feed", "tap", lower_via=False) + 0.5
box("met1", -2.0, y_diff - 0.6, 10.0, y_diff - 0.25)
label("met1", "tap", -1.5, y_diff - 0.425)

# One slice under a unit of each Cr: S_int, S_dump, S_rst
riser_top = signal_y[CRS[-1]]
for bank, side in (("A", 0), ("B", 1)):
    for k in range(4):
        core_column = [line.split().index(f"{bank}{k}") for line in QUADRANT if f"{bank}{k}" in line.split()][0]
        if side:
            core_column = 9 - core_column
        x0 = (core_column + 1) * PITCH_X + 2.9
        cr = f"cr{bank.lower()}{k}"
        x0 = nfet(x0, 4, 4, f"s{bank.lower()}{k}", cr, "hist", riser_top=riser_top) + 2.0
        x0 = nfet(x0, 3, 1, f"dump_{bank.lower()}", cr, "out", riser_top=riser_top) + 2.0
        nfet(x0, 3, 1, f"rst_{bank.lower()}", cr, "vcm", riser_top=riser_top)

# History reset pair under the middle of the array, joined on its lower bar (hrst)
x0 = 5 * PITCH_X + 2.9
right = nfet(x0, 4, 1, "rst_a", "hist", "hrst", lower_via=False)
nfet(right + 2.0, 4, 1, "rst_b", "vcm", "hrst", lower_via=False)
box("met1", x0, y_diff - 0.6, right + 2.5, y_diff - 0.25)

# Substrate tap along the spine, tied to the bottom plates at both ends
tap_y = y_diff - 2.245
box("tap", 1.0, tap_y - 0.205, right_edge - 1.0, tap_y + 0.205)
box("psdm", 0.87, tap_y - 0.33, right_edge - 0.87, tap_y + 0.33)
box("li", 1.0, tap_y - 0.165, right_edge - 1.0, tap_y + 0.165)
x = 1.2
while x < right_edge - 1.1:
    square("licon", x, tap_y, 0.17)
    x += 1.0
stack_li_to_met3(1.7, tap_y)
stack_li_to_met3(right_edge - 1.7, tap_y)

# Control lines, entering from the left edge
for name, y in control_y.items():
    box("met2", -2.0, y - 0.15, max(control_taps[name]) + 0.4, y + 0.15)
    label("met2", name, -1.5, y)

# Bus stack. Cr buses, hist and the shields span every channel, so that each track crosses the
# same stack and each bus the same tracks. vcm leaves on the left, out on the right.
span = (UNIT, right_edge - UNIT)
ends = {"vss": (1.0, right_edge - 1.0), "out": (UNIT, right_edge - 4.0),
        "vcm": (7.5, span[1]), "feed": (lo_riser - 0.5, span[1])}
for net, y, width in buses:
    low, high = ends.get(net, span)
    box("met3", low, y - width / 2, high, y + width / 2)
box("met3", middle - 1.0, signal_y["hist"], middle + 1.0, signal_y["feed"])
box("met2", -2.0, signal_y["vcm"] - 0.15, 8.55, signal_y["vcm"] + 0.15)
label("met2", "vcm", -1.5, signal_y["vcm"])
via2(right_edge - 4.4, signal_y["out"])
box("met2", right_edge - 4.4, signal_y["out"] - 0.15, right_edge + 2.0, signal_y["out"] + 0.15)
label("met2", "out", right_edge + 1.5, signal_y["out"])
label("met3", "vss", UNIT / 2, UNIT + 0.2)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_bank.gds")
