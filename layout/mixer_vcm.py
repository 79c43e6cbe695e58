#!/usr/bin/env python3
# Draws the bank common-mode reference mixer_vcm into build/gds/mixer_vcm.gds
import sys

from sky130 import Sheet

sheet = Sheet("mixer_vcm")
box, square, label = sheet.box, sheet.square, sheet.label
via1, via2, via3 = sheet.via1, sheet.via2, sheet.via3

# Decoupling, 3 columns of 6 units on the west edge, with vcm entering at the middle gap
DECAP = 30.0
DECAP_PITCH = DECAP + 2.4
DECAP_COLUMNS = 3
DECAP_ROWS = 6
decap_right = (DECAP_COLUMNS - 1) * DECAP_PITCH + DECAP
decap_top = (DECAP_ROWS - 1) * DECAP_PITCH + DECAP
vcm_y = DECAP_ROWS // 2 * DECAP_PITCH - 1.2

# Bus channel from the decoupling eastwards, (net, centre, width)
BUSES = [("vss", 86.5, 1.2), ("vref", 88.5, 0.8), ("gate", 90.3, 0.8), ("vcm", 92.5, 1.6),
         ("shunt", 94.7, 0.8), ("vdd", 96.7, 1.2), ("pbias", 98.7, 0.8), ("pgate", 100.5, 0.8)]
bus_y = {net: y for net, y, _ in BUSES}
BUS_WEST = decap_right + 1.7
BLOCK_EAST = 190.0


def riser(x, y, net):
    """A met2 riser from a via1 at (x, y) to the bus of net."""
    via1(x, y)
    box("met2", x - 0.15, y, x + 0.15, bus_y[net])
    via2(x, bus_y[net])


# MIM units, top plate on met4, bottom plate on met3
def mim(x, y, width, height=None):
    height = height or width
    box("capm", x, y, x + width, y + height)
    box("met4", x + 0.3, y + 0.3, x + width - 0.3, y + height - 0.3)
    columns = int(width - 1.46) + 1
    rows = int(height - 1.46) + 1
    x_first = x + (width - (columns - 1)) / 2
    y_first = y + (height - (rows - 1)) / 2
    for i in range(columns):
        for j in range(rows):
            square("via3", x_first + i, y_first + j, 0.2)


def drop_to_bus(x, y_from, net, width=1.6):
    """A met4 strap from a top plate to the bus of net, with two via3 on the bus."""
    box("met4", x - width / 2, y_from, x + width / 2, bus_y[net] - 0.4 if y_from > bus_y[net] else bus_y[net] + 0.4)
    for dx in (-0.35, 0.35):
        via3(x + dx, bus_y[net], cuts=1)


for column in range(DECAP_COLUMNS):
    for row in range(DECAP_ROWS):
        x, y = column * DECAP_PITCH, row * DECAP_PITCH
        mim(x, y, DECAP)
        if column < DECAP_COLUMNS - 1:
            box("met4", x + DECAP - 0.3, y + 10, x + DECAP_PITCH + 0.3, y + 20)
        if row < DECAP_ROWS - 1 and row != DECAP_ROWS // 2 - 1:
            box("met4", x + 10, y + DECAP - 0.3, x + 20, y + DECAP_PITCH + 0.3)

# vcm strap along the middle gap, from the west edge to the vcm bus
box("met4", -2.0, vcm_y - 1.5, decap_right + 1.0, vcm_y + 1.5)
box("met4", decap_right + 0.5, bus_y["vcm"] - 0.8, BUS_WEST + 12.0, vcm_y + 1.5)
for k in range(6):
    via3(BUS_WEST + 1.0 + 2.0 * k, bus_y["vcm"])
label("met4", "vcm", -1.5, vcm_y)

# Reference and replica gate capacitors beside the decoupling, on the same vss plate
CREF_X = decap_right + 2.2
CGATE_X = CREF_X + 21.5
mim(CREF_X, 0.0, 20.0)
mim(CGATE_X, 0.0, 20.0)
box("met3", -0.5, -0.5, decap_right + 0.5, decap_top + 0.5)
box("met3", decap_right, -0.5, CGATE_X + 20.5, 20.5)
drop_to_bus(CREF_X + 10.0, 19.0, "vref")
drop_to_bus(CGATE_X + 10.0, 19.0, "gate")

# Buses; vss joins the decoupling plate
for net, y, width in BUSES:
    west = decap_right if net == "vss" else BUS_WEST
    box("met3", west, y - width / 2, BLOCK_EAST, y + width / 2)
    if net in ("vdd", "vss"):
        label("met3", net, BLOCK_EAST - 0.5, y)
    elif net != "vcm":
        label("met3", net, BLOCK_EAST - 4.0, y)
box("met3", decap_right, bus_y["vss"] - 0.6, BUS_WEST, bus_y["vss"] + 0.6)


# Poly resistors
HEAD = 2.08


def resistor(x, y0, width, length):
    """A res_high_po bar centred on x with its body from y0 up; returns the two head centres."""
    box("poly", x - width / 2, y0 - HEAD, x + width / 2, y0 + length + HEAD)
    box("polyres", x - width / 2, y0, x + width / 2, y0 + length)
    heads = []
    for inner, outer in ((y0, y0 - HEAD), (y0 + length, y0 + length + HEAD)):
        step = 1 if outer > inner else -1
        slots = [-0.355, 0.355] if width > 1.0 else [0.0]
        for dx in slots:
            box("licon", x + dx - 0.095, inner, x + dx + 0.095, inner + step * 2.0)
        box("li", x - width / 2, inner - step * 0.08, x + width / 2, outer)
        metal = width / 2 - 0.05
        box("met1", x - metal, inner - step * 0.055, x + metal, outer - step * 0.03)
        columns = max(1, int((2 * metal - 0.23) / 0.36) + 1)
        x_first = x - 0.18 * (columns - 1)
        for i in range(columns):
            for j in range(5):
                square("mcon", x_first + 0.36 * i, inner + step * (0.095 + 0.36 * j), 0.17)
        heads.append((x, inner + step * 1.04))
    return heads


def resistor_implants(x1, y1, x2, y2):
    """One RPM, NPC and PSDM cover for a group of bars, from the extent of their poly."""
    box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)


# RREP and RB run under the bus channel, each head rising or dropping to its bus
LONG_Y = 30.0
rrep_x, rb_x = BUS_WEST + 3.0, BUS_WEST + 7.5
bottom, top = resistor(rrep_x, LONG_Y, 0.69, 110.04)
riser(rrep_x + 1.2, bottom[1], "gate")
box("met1", rrep_x, bottom[1] - 0.175, rrep_x + 1.2, bottom[1] + 0.175)
riser(rrep_x + 1.2, top[1], "vdd")
box("met1", rrep_x, top[1] - 0.175, rrep_x + 1.2, top[1] + 0.175)
bottom, top = resistor(rb_x, LONG_Y, 0.35, 110.0)
riser(rb_x + 1.2, bottom[1], "pgate")
box("met1", rb_x, bottom[1] - 0.175, rb_x + 1.2, bottom[1] + 0.175)
riser(rb_x - 1.2, top[1], "pbias")
box("met1", rb_x - 1.2, top[1] - 0.175, rb_x, top[1] + 0.175)
resistor_implants(rrep_x - 0.345, LONG_Y - HEAD, rb_x + 0.175, LONG_Y + 110.04 + HEAD)

# RX above the channel
RX_Y = 106.0
rx_x = rb_x + 5.0
bottom, top = resistor(rx_x, RX_Y, 1.41, 34.29)
riser(rx_x, bottom[1], "shunt")
riser(rx_x + 1.6, top[1], "vdd")
box("met1", rx_x, top[1] - 0.175, rx_x + 1.6, top[1] + 0.175)
resistor_implants(rx_x - 0.705, RX_Y - HEAD, rx_x + 0.705, RX_Y + 34.29 + HEAD)

# Divider row below the channel: a dummy, five top units, the two bottom units, five top units,
# a dummy, so that both legs have their centroid at the middle of the row
UNIT_L = 8.79
UNIT_PITCH = 3.0
DIVIDER_X = CGATE_X - 4.0
DIVIDER_Y = 62.0
ROW = ["D", "T0", "T1", "T2", "T3", "T4", "B0", "B1", "T5", "T6", "T7", "T8", "T9", "D"]
heads = {}
for k, name in enumerate(ROW):
    x = DIVIDER_X + k * UNIT_PITCH
    bottom, top = resistor(x, DIVIDER_Y, 1.41, UNIT_L)
    heads[name if name != "D" else f"D{k}"] = (bottom, top)
resistor_implants(DIVIDER_X - 0.705, DIVIDER_Y - HEAD,
                  DIVIDER_X + (len(ROW) - 1) * UNIT_PITCH + 0.705, DIVIDER_Y + UNIT_L + HEAD)


def join_heads(first, second, end):
    (x1, y), (x2, _) = heads[first][end], heads[second][end]
    box("met1", x1, y - 0.4, x2, y + 0.4)


for first, second, end in (("T0", "T1", 0), ("T1", "T2", 1), ("T2", "T3", 0), ("T3", "T4", 1),
                           ("T5", "T6", 1), ("T6", "T7", 0), ("T7", "T8", 1), ("T8", "T9", 0),
                           ("B0", "B1", 0)):
    join_heads(first, second, end)

# T4 to T5 on met2 under the bottom units
(x4, y4), (x5, _) = heads["T4"][0], heads["T5"][0]
via1(x4, y4)
via1(x5, y4)
box("met2", x4, y4 - 0.175, x5, y4 + 0.175)

for name, net in (("T0", "vdd"), ("T9", "vref"), ("B0", "vref"), ("B1", "vss")):
    riser(*heads[name][1], net)

# Dummies shorted along their outer side and tied to vss
for name, outward in (("D0", -1), (f"D{len(ROW) - 1}", 1)):
    (x, y_low), (_, y_high) = heads[name]
    edge = x + outward * 1.0
    box("met1", min(x, edge) - 0.2, y_low - 0.4, max(x, edge) + 0.2, y_low + 0.4)
    box("met1", min(x, edge) - 0.2, y_high - 0.4, max(x, edge) + 0.2, y_high + 0.4)
    box("met1", edge - 0.2, y_low, edge + 0.2, y_high)
    riser(x, y_high, "vss")


# Transistors
def mos(x0, y0, width, length, fingers, gate, even, odd, side=1, kind="n"):
    """A MOSFET with its diffusion from x0 and fingers of width along y from y0, away from the
    channel when side is -1. Even regions join on the bar beside the gate contact and rise on
    the left, odd ones join on the far bar and rise on the right, and the gate rises in the middle.
    """
    def Y(offset):
        return y0 + side * offset

    pitch = length + 0.29
    right = x0 + 0.29 + pitch * fingers
    box("diff", x0, Y(0), right, Y(width))
    box("nsdm" if kind == "n" else "psdm", x0 - 0.13, Y(-0.13), right + 0.13, Y(width + 0.13))
    if kind == "p":
        box("nwell", x0 - 0.4, Y(-0.4), right + 0.4, Y(width + 0.4))

    for finger in range(fingers):
        xp = x0 + 0.29 + pitch * finger
        box("poly", xp, Y(-0.92), xp + length, Y(width + 0.13))
    xc = (x0 + right) / 2
    box("poly", min(x0 + 0.29, xc - 0.165), Y(-1.25), max(right - 0.29, xc + 0.165), Y(-0.92))
    square("licon", xc, Y(-1.085), 0.17)
    square("npc", xc, Y(-1.085), 0.37)
    square("li", xc, Y(-1.085), 0.33)
    square("mcon", xc, Y(-1.085), 0.17)
    square("met1", xc, Y(-1.085), 0.35)

    contacts = int((width - 0.29) / 0.34) + 1
    first = (width - 0.34 * (contacts - 1)) / 2
    li_length = 0.34 * (contacts - 1) + 0.33
    cuts = int((li_length - 0.27) / 0.36) + 1
    first_cut = width / 2 - 0.18 * (cuts - 1)
    for region in range(fingers + 1):
        xs = x0 + 0.145 + pitch * region
        for k in range(contacts):
            square("licon", xs, Y(first + 0.34 * k), 0.17)
        box("li", xs - 0.085, Y(first - 0.165), xs + 0.085, Y(first + 0.34 * (contacts - 1) + 0.165))
        for k in range(cuts):
            square("mcon", xs, Y(first_cut + 0.36 * k), 0.17)
        if region % 2:
            box("met1", xs - 0.115, Y(-0.1), xs + 0.115, Y(width + 0.6))
        else:
            box("met1", xs - 0.115, Y(-0.6), xs + 0.115, Y(width + 0.1))

    box("met1", x0 + 0.47, Y(width + 0.25), right + 0.675, Y(width + 0.6))
    box("met1", x0 - 0.675, Y(-0.6), right - 0.03, Y(-0.25))
    riser(right + 0.5, Y(width + 0.425), odd)
    riser(x0 - 0.5, Y(-0.425), even)
    riser(xc, Y(-1.085), gate)
    return right


def tap_strip(x1, x2, y, kind):
    """A substrate (p) or well (n) tap on li, with licons every 0.5 um, and its met1 end at x2."""
    box("tap", x1, y - 0.205, x2, y + 0.205)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.13, y - 0.33, x2 + 0.13, y + 0.33)
    box("li", x1, y - 0.165, x2, y + 0.165)
    x = x1 + 0.2
    while x < x2 - 0.15:
        square("licon", x, y, 0.17)
        x += 0.5
    square("mcon", x2 - 0.3, y, 0.17)
    square("met1", x2 - 0.3, y, 0.35)


# nfets below the channel, the replica beside the follower
N_Y = 70.0
N_X = DIVIDER_X + len(ROW) * UNIT_PITCH + 3.0
x = mos(N_X, N_Y, 10.0, 0.15, 2, "shunt", "vss", "vcm") + 3.0
x = mos(x, N_Y, 10.0, 0.3, 2, "gate", "vcm", "shunt") + 2.0
x = mos(x, N_Y, 2.0, 0.3, 1, "gate", "vref", "gate") + 2.0
n_east = mos(x, N_Y, 1.0, 0.3, 1, "gate", "vcm", "pbias")
ptap_y = N_Y - 2.6
tap_strip(N_X - 1.0, n_east + 1.5, ptap_y, "p")
riser(n_east + 1.2, ptap_y, "vss")

# pfets above the channel in one well, with the well tap beyond their gates. They sit east of the
# nfets, so that no riser from above meets one from below between the buses.
P_Y = 110.0
P_X = n_east + 3.0
x = mos(P_X, P_Y, 4.0, 0.3, 12, "pgate", "vdd", "vcm", side=-1, kind="p") + 3.0
p_east = mos(x, P_Y, 4.0, 0.3, 3, "pbias", "vdd", "pbias", side=-1, kind="p")
ntap_y = P_Y + 2.6
tap_strip(P_X - 1.0, p_east + 1.5, ntap_y, "n")
box("nwell", P_X - 1.4, P_Y - 4.4, p_east + 1.9, ntap_y + 0.6)
riser(p_east + 1.2, ntap_y, "vdd")

# Coupling capacitor: top plate on shunt, its own bottom plate dropping to the pgate bus on met3
CC_X = rx_x + 6.0
CC_Y = 150.0
mim(CC_X, CC_Y, 30.0)
box("met3", CC_X - 0.5, CC_Y - 0.5, CC_X + 30.5, CC_Y + 30.5)
box("met3", CC_X - 0.5, bus_y["pgate"], CC_X + 1.5, CC_Y)
drop_to_bus(CC_X + 25.0, CC_Y + 1.0, "shunt")

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_vcm.gds")
