#!/usr/bin/env python3
# Draws the transconductor mixer_gm into build/gds/mixer_gm.gds
import sys

from sky130 import Sheet, snap

sheet = Sheet("mixer_gm")
box, square, label = sheet.box, sheet.square, sheet.label
via1, via2 = sheet.via1, sheet.via2

# Channel of met3 tracks between the nfet row (below) and the pfet row (above). nfet terminals
# rise on met2 and pfet terminals drop on met4, so the two rows never share a riser layer.
# drain is the lowest track, so that the strap from Cc's bottom plate crosses no other net.
TRACKS = ["drain", "mid_n", "gate", "trip", "bias_n", "nx", "mid_nr", "ref_s", "ref_g", "ref_p",
          "bias_p", "gate_p", "mid_p", "mid_pr", "rf1", "vdd", "vss"]
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.9
taps = {net: [] for net in TRACKS}


def via3(x, y):
    square("via3", x, y, 0.2)
    square("met3", x, y, 0.4)
    square("met4", x, y, 0.4)


def rise(x, y_from, net):
    """A met2 riser from a via1 at y_from up or down to its track."""
    box("met2", x - 0.15, y_from, x + 0.15, track_y[net])
    taps[net].append((x, 2))


def drop(x, y_from, net):
    """A met4 riser from a via1-via3 stack at y_from to its track."""
    via1(x, y_from)
    via2(x, y_from)
    via3(x, y_from)
    box("met3", x - 0.2, y_from - 0.35, x + 0.2, y_from + 0.35)
    box("met4", x - 0.15, y_from, x + 0.15, track_y[net])
    taps[net].append((x, 4))


# Resistor row
# Rf's ten segments, XRBIASP and a dummy at each end are one row of equal 0.35 x 109.5 um
# segments; RREF (1 um wide) runs under them. Heads carry met1 out to 4 um, where the risers land.
SEGMENT = 109.5
HEAD = 2.08
X_LEFT = 42.0
X_RIGHT = X_LEFT + SEGMENT
ROW_Y = [3.0 + k for k in range(13)]
RREF_Y = 1.5
RREF_LENGTH = 80.0


def head(x_body, yc, width, outward):
    """Contact head of a poly resistor whose body ends at x_body; outward is -1 or +1."""
    x_end = x_body + outward * HEAD
    box("poly", x_body, yc - width / 2, x_end, yc + width / 2)
    columns = [0.0] if width < 0.5 else [-0.25, 0.25]
    for dy in columns:
        box("licon", x_body, yc + dy - 0.095, x_body + outward * 2.0, yc + dy + 0.095)
        for k in range(6):
            square("mcon", x_body + outward * (0.095 + 0.36 * k), yc + dy, 0.17)
    li_half = 0.175 if width < 0.5 else 0.45
    box("li", x_body - outward * 0.08, yc - li_half, x_end, yc + li_half)
    met1_half = 0.125 if width < 0.5 else 0.375
    box("met1", x_body - outward * 0.055, yc - met1_half, x_body + outward * 4.0, yc + met1_half)


def resistor(x_a, x_b, yc, width):
    box("polyres", x_a, yc - width / 2, x_b, yc + width / 2)
    box("poly", x_a, yc - width / 2, x_b, yc + width / 2)
    head(x_a, yc, width, -1)
    head(x_b, yc, width, 1)


for yc in ROW_Y:
    resistor(X_LEFT, X_RIGHT, yc, 0.35)
resistor(X_LEFT, X_LEFT + RREF_LENGTH, RREF_Y, 1.0)
row_bottom = RREF_Y - 0.5
row_top = ROW_Y[-1] + 0.175
box("rpm", X_LEFT - HEAD - 0.2, row_bottom - 0.46, X_RIGHT + HEAD + 0.2, row_top + 0.46)
box("psdm", X_LEFT - HEAD - 0.11, row_bottom - 0.11, X_RIGHT + HEAD + 0.11, row_top + 0.11)
box("npc", X_LEFT - HEAD - 0.095, row_bottom - 0.095, X_RIGHT + HEAD + 0.095, row_top + 0.095)

# Segment order from the bottom: dummy, XRBIASP, XRF0 to XRF9, dummy. The chain enters and
# leaves on the east side, next to the cascodes and Cc, so drain stays short.
RF = {k: 2 + k for k in range(10)}
for k in range(0, 10, 2):
    a, b = ROW_Y[RF[k]], ROW_Y[RF[k + 1]]
    box("met1", X_LEFT - 4.0, a, X_LEFT - 3.75, b)
for k in range(1, 9, 2):
    a, b = ROW_Y[RF[k]], ROW_Y[RF[k + 1]]
    box("met1", X_RIGHT + 3.75, a, X_RIGHT + 4.0, b)

# RREF's far end joins vss on a met1 line under the row
box("met1", X_LEFT + RREF_LENGTH + 3.7, 0.2, X_LEFT + RREF_LENGTH + 4.0, RREF_Y)
box("met1", X_LEFT + RREF_LENGTH + 3.7, 0.2, X_RIGHT + 3.2, 0.5)

# Device rows
NFET_BASE = 20.0                 # bottom of every nfet diffusion
GAP = 2.0                        # between two devices of a group
GROUP_GAP = 3.0
NFET_HEIGHT = 10.0
PFET_HEIGHT = 20.0

channel_bottom = NFET_BASE + NFET_HEIGHT + 1.6
track_y = {net: channel_bottom + TRACK_PITCH * k for k, net in enumerate(TRACKS)}
channel_top = track_y[TRACKS[-1]] + TRACK_WIDTH / 2
PFET_BASE = channel_top + 1.4 + PFET_HEIGHT + 0.6


def mos(x0, y_base, sign, width, length, fingers, drain, gate, source):
    """A multi-finger transistor, drawn with the channel on the +y side when sign is +1.

    Even regions join on the bar away from the channel, odd ones on the bar next to it. nfets
    (sign +1) reach their tracks on met2, pfets (sign -1) on met4.
    """
    def y(local):
        return y_base + sign * local

    def rect(layer, x1, l1, x2, l2):
        box(layer, x1, y(l1), x2, y(l2))

    pitch = length + 0.29
    finger = width / fingers
    right = x0 + 0.29 + pitch * fingers
    rect("diff", x0, 0, right, finger)
    for k in range(fingers):
        xp = x0 + 0.29 + pitch * k
        rect("poly", xp, -0.92, xp + length, finger + 0.13)
    xc = snap((x0 + right) / 2)
    rect("poly", min(x0 + 0.29, xc - 0.165), -1.25, max(right - 0.29, xc + 0.165), -0.92)
    square("licon", xc, y(-1.085), 0.17)
    square("npc", xc, y(-1.085), 0.37)
    square("li", xc, y(-1.085), 0.33)
    square("mcon", xc, y(-1.085), 0.17)

    contacts = int((finger - 0.29) / 0.34) + 1
    first = snap((finger - 0.34 * (contacts - 1)) / 2)
    cuts = int((0.34 * (contacts - 1) + 0.33 - 0.27) / 0.36) + 1
    first_cut = snap(finger / 2 - 0.18 * (cuts - 1))
    for region in range(fingers + 1):
        xs = x0 + 0.145 + pitch * region
        for k in range(contacts):
            square("licon", xs, y(first + 0.34 * k), 0.17)
        rect("li", xs - 0.085, first - 0.165, xs + 0.085, first + 0.34 * (contacts - 1) + 0.165)
        for k in range(cuts):
            square("mcon", xs, y(first_cut + 0.36 * k), 0.17)
        if region % 2:
            rect("met1", xs - 0.115, 0, xs + 0.115, finger + 0.6)
        else:
            rect("met1", xs - 0.115, -0.6, xs + 0.115, finger)
    rect("met1", x0 + 0.47, finger + 0.25, right + 0.675, finger + 0.6)
    rect("met1", x0 - 0.675, -0.6, right - 0.03, -0.25)

    ends = [(right + 0.5, finger + 0.425, drain), (x0 - 0.5, -0.425, source), (xc, -1.085, gate)]
    for x, local, net in ends:
        if sign > 0:
            via1(x, y(local))
            rise(x, y(local), net)
        else:
            drop(x, y(local), net)
    return right


def dummy(a, y_base, sign, width, length):
    """An end dummy on its own diffusion, every terminal on the row's tap."""
    def y(local):
        return y_base + sign * local

    b = a + 0.58 + length
    box("diff", a, y(0), b, y(width))
    pc = snap(a + 0.29 + length / 2)
    box("poly", a + 0.29, y(-1.25), a + 0.29 + length, y(width + 0.13))
    box("poly", pc - 0.165, y(-1.25), pc + 0.165, y(-0.92))
    square("licon", pc, y(-1.085), 0.17)
    square("npc", pc, y(-1.085), 0.37)
    contacts = int((width - 0.29) / 0.34) + 1
    first = snap((width - 0.34 * (contacts - 1)) / 2)
    for xs in (a + 0.145, b - 0.145):
        for k in range(contacts):
            square("licon", xs, y(first + 0.34 * k), 0.17)
    box("li", a + 0.06, y(-2.4), b - 0.06, y(first + 0.34 * (contacts - 1) + 0.165))
    return b


def group(x, y_base, sign, devices, dummies):
    """Devices side by side in one orientation, between two dummies when asked."""
    first = devices[0]
    start = x
    if dummies:
        x = dummy(x, y_base, sign, first[1] / first[3], first[2]) + 0.3
    for k, (name, width, length, fingers, drain, gate, source) in enumerate(devices):
        if k:
            x += GAP
        x = mos(x, y_base, sign, width, length, fingers, drain, gate, source)
    if dummies:
        last = devices[-1]
        x = dummy(x + 0.3, y_base, sign, last[1] / last[3], last[2])
    return start, x


def implants(y_base, sign, x1, x2, height, layers):
    for layer, margin in layers:
        box(layer, x1 - margin, y_base - sign * margin, x2 + margin, y_base + sign * (height + margin))


def tap_row(y_base, sign, x1, x2, layer, implant):
    tap_y = y_base - sign * 2.245
    box("tap", x1, tap_y - 0.205, x2, tap_y + 0.205)
    box(implant, x1 - 0.13, tap_y - 0.33, x2 + 0.13, tap_y + 0.33)
    box("li", x1, tap_y - 0.165, x2, tap_y + 0.165)
    box("met1", x1, tap_y - 0.17, x2, tap_y + 0.17)
    x = x1 + 0.3
    while x < x2 - 0.2:
        square("licon", x, tap_y, 0.17)
        square("mcon", x, tap_y, 0.17)
        x += 0.6
    return tap_y


# nfet row, west to east. Each replica device sits beside the device that it copies, with the
# same finger width where the ratio allows, the same length and orientation, between the same
# dummies: XMNREP with XMNIN, XMNREPC with XMNCAS. The mirror pair XMNREFS and XMNBIASP shares
# one group. XMNREFC and XMNDEC are gate capacitors and need no neighbours. The row starts west of
# its old start by XMNREFC's width, so that every other device keeps its place among the resistor
# row's risers.
NFET_WEST = 64.13
NFET_GROUPS = [
    ([("XMNREFC", 10, 5, 2, "vss", "ref_g", "vss")], False, False),
    ([("XMNDEC", 40, 6, 4, "vss", "bias_n", "vss")], False, False),
    ([("XMNREFF", 20, 0.5, 2, "ref_p", "ref_g", "ref_s")], False, True),
    ([("XMNREFS", 20, 1, 2, "ref_g", "ref_s", "vss"),
      ("XMNBIASP", 20, 1, 2, "bias_p", "ref_s", "vss")], False, True),
    ([("XMNBIASC", 0.42, 0.8, 1, "bias_n", "bias_n", "nx"),
      ("XMNBIASI", 1.125, 0.15, 1, "nx", "trip", "vss")], False, True),
    ([("XMNREP", 2.25, 0.15, 1, "mid_nr", "trip", "vss"),
      ("XMNIN", 18, 0.15, 5, "mid_n", "gate", "vss")], True, True),
    ([("XMNREPC", 4, 0.25, 1, "trip", "bias_n", "mid_nr"),
      ("XMNCAS", 32, 0.25, 8, "drain", "bias_n", "mid_n")], True, True),
]

# pfet row, west to east: XMPREP, XMPBIAS and XMPSRC copy XMPIN at the same 5 um finger and
# 0.35 um length, XMPREPC copies XMPCAS, and XMPREFM mirrors XMPREF beside it.
PFET_GROUPS = [
    ([("XMPSTART", 0.42, 20, 1, "ref_g", "vss", "vdd")], False, False),
    ([("XMPREFC", 80, 4, 4, "vdd", "ref_p", "vdd")], False, True),
    ([("XMPREF", 10, 0.8, 2, "ref_p", "ref_p", "vdd"),
      ("XMPREFM", 10, 0.8, 2, "ref_g", "ref_p", "vdd")], False, True),
    ([("XMPSRC", 2, 0.35, 1, "bias_n", "bias_p", "vdd"),
      ("XMPBIAS", 2.5, 0.35, 1, "bias_p", "bias_p", "vdd"),
      ("XMPREP", 10, 0.35, 2, "mid_pr", "bias_p", "vdd"),
      ("XMPIN", 80, 0.35, 16, "mid_p", "gate_p", "vdd")], True, True),
    ([("XMPREPC", 8, 0.25, 2, "trip", "vss", "mid_pr"),
      ("XMPCAS", 64, 0.25, 16, "drain", "vss", "mid_p")], True, False),
]


def well_tie(x, y_base, sign, height):
    """A tap column from the row's tap strip down a tall device, for the latch-up distance."""
    far = y_base + sign * height
    near = y_base - sign * 2.245
    box("tap", x - 0.205, far, x + 0.205, near)
    box("nsdm" if sign < 0 else "psdm", x - 0.33, far + sign * 0.13, x + 0.33, near)
    box("li", x - 0.165, far, x + 0.165, near)
    y = far - sign * 0.3
    while abs(near - y) > 2.6:
        square("licon", x, y, 0.17)
        y -= sign * 0.6


def row(x, y_base, sign, groups, doping, tap, tap_implant):
    spans = []
    for devices, dummies, low_vt in groups:
        start, end = group(x, y_base, sign, devices, dummies)
        height = max(width / fingers for _, width, _, fingers, *_ in devices)
        if height > 12:
            for tie in (start - 1.5, end + 1.5):
                well_tie(tie, y_base, sign, height)
        implants(y_base, sign, start, end, height, [(doping, 0.13)] + ([("lvtn", 0.18)] if low_vt else []))
        spans.append((start, end))
        x = end + GROUP_GAP
    return spans


nfet_spans = row(NFET_WEST, NFET_BASE, 1, NFET_GROUPS, "nsdm", "tap", "psdm")
pfet_spans = row(64.0, PFET_BASE, -1, PFET_GROUPS, "psdm", "tap", "nsdm")
nfet_west, nfet_east = nfet_spans[0][0] - 2.0, nfet_spans[-1][1] + 1.0
pfet_west, pfet_east = pfet_spans[0][0] - 2.0, pfet_spans[-1][1] + 1.0

# Taps: ptap under the nfets to vss, ntap over the pfets to vdd, in one nwell
ptap_y = tap_row(NFET_BASE, 1, nfet_west, nfet_east, "tap", "psdm")
via1(nfet_west + 0.3, ptap_y)
rise(nfet_west + 0.3, ptap_y, "vss")
ntap_y = tap_row(PFET_BASE, -1, pfet_west, pfet_east, "tap", "nsdm")
drop(pfet_west + 0.3, ntap_y, "vdd")
box("nwell", pfet_west - 0.4, channel_top + 1.0, pfet_east + 0.4, ntap_y + 0.6)


# MIM capacitors: capm on a met3 bottom plate, met4 top plate on a via3 grid
def mim(x, y, size):
    box("capm", x, y, x + size, y + size)
    box("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    box("met4", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    count = int((size - 1.2) / 0.8) + 1
    offset = (size - 0.8 * (count - 1)) / 2
    for i in range(count):
        for j in range(count):
            square("via3", x + offset + 0.8 * i, y + offset + 0.8 * j, 0.2)


# Cin and Cinp at the west edge on one bottom plate (in); each top plate leaves on met4 at the
# height of its track
CIN = 32.0
mim(2.0, 2.0, CIN)
mim(2.0, CIN + 4.0, CIN)
box("met3", 1.8, 2.0 + CIN, 2.0 + CIN + 0.2, CIN + 4.0)
box("met3", 0.0, 9.0, 1.8, 10.0)
label("met3", "in", 0.4, 9.5)
for net in ("gate", "gate_p"):
    box("met4", 33.0, track_y[net] - 0.3, 36.7, track_y[net] + 0.3)
    via3(36.5, track_y[net])
    taps[net].append((36.5, 4))

# Cc at the east edge, top plate on out, its bottom plate on a short strap up to the drain track
CC = 22.2
CC_X = X_RIGHT + 5.0
mim(CC_X, 1.0, CC)
box("met3", CC_X + 0.6, 1.0 + CC, CC_X + 1.6, track_y["drain"])
taps["drain"].append((CC_X + 1.1, 3))
east_edge = CC_X + CC + 2.0
box("met4", CC_X + CC - 1.0, 1.2, east_edge, 2.2)
label("met4", "out", east_edge - 0.4, 1.7)

# Cx, Cf and the lag resistor above the channel's west end. Cf hangs on rf1, lead joins Cf's
# bottom plate, Cx's top plate and XRLAG, and XRLAG returns to gate.
CX = 12.0
CF = 3.5
LEAD_Y = channel_top + 3.0
CX_X = 38.0
CF_X = CX_X + CX + 2.0
mim(CX_X, LEAD_Y, CX)
mim(CF_X, LEAD_Y, CF)
box("met3", CX_X + 1.0, track_y["vss"], CX_X + 2.0, LEAD_Y)
taps["vss"].append((CX_X + 1.5, 3))
box("met3", CF_X - 0.2, LEAD_Y - 1.8, CF_X + CF + 0.2, LEAD_Y)
box("met4", CX_X + CX - 1.0, LEAD_Y - 1.4, CX_X + CX - 0.2, LEAD_Y + 1.0)
box("met4", CX_X + CX - 1.0, LEAD_Y - 1.4, CF_X + 2.0, LEAD_Y - 0.6)
for k in range(2):
    square("via3", CF_X + 0.6 + 1.0 * k, LEAD_Y - 1.0, 0.2)
rf1_x = CF_X + CF + 0.6
box("met4", CF_X + CF - 0.5, LEAD_Y + 1.0, rf1_x + 0.4, LEAD_Y + 2.0)
box("met4", rf1_x - 0.4, track_y["rf1"], rf1_x + 0.4, LEAD_Y + 2.0)
via3(rf1_x, track_y["rf1"])
taps["rf1"].append((rf1_x, 4))

RLAG_X = CF_X + CF + 3.0
lag_body = LEAD_Y - 0.3
box("polyres", RLAG_X - 0.175, lag_body, RLAG_X + 0.175, lag_body + 5.0)
box("poly", RLAG_X - 0.175, lag_body - HEAD, RLAG_X + 0.175, lag_body + 5.0 + HEAD)
for end, outward in ((lag_body, -1), (lag_body + 5.0, 1)):
    box("licon", RLAG_X - 0.095, end, RLAG_X + 0.095, end + outward * 2.0)
    for k in range(6):
        square("mcon", RLAG_X, end + outward * (0.095 + 0.36 * k), 0.17)
    box("li", RLAG_X - 0.175, end - outward * 0.08, RLAG_X + 0.175, end + outward * HEAD)
    box("met1", RLAG_X - 0.125, end - outward * 0.055, RLAG_X + 0.125, end + outward * 2.05)
box("rpm", RLAG_X - 0.635, lag_body - HEAD - 0.2, RLAG_X + 0.635, lag_body + 5.0 + HEAD + 0.2)
box("psdm", RLAG_X - 0.285, lag_body - HEAD - 0.11, RLAG_X + 0.285, lag_body + 5.0 + HEAD + 0.11)
box("npc", RLAG_X - 0.27, lag_body - HEAD - 0.095, RLAG_X + 0.27, lag_body + 5.0 + HEAD + 0.095)
lead_tap = lag_body - 1.0
via1(RLAG_X, lead_tap)
via2(RLAG_X, lead_tap)
box("met3", CF_X + CF, lead_tap - 0.4, RLAG_X + 0.2, lead_tap + 0.4)
gate_tap = lag_body + 6.0
box("met1", RLAG_X - 0.125, gate_tap - 0.175, RLAG_X + 1.2, gate_tap + 0.175)
via1(RLAG_X + 1.0, gate_tap)
rise(RLAG_X + 1.0, gate_tap, "gate")

# Resistor row risers: bias_p, ref_s and rf1 at the west end, drain, gate and gate_p at the
# east end, vss at both (dummies, and RREF's far end)
WEST = {"rf1": (X_LEFT - 3.7, ROW_Y[RF[0]]), "bias_p": (X_LEFT - 3.0, ROW_Y[1]),
        "ref_s": (X_LEFT - 2.3, RREF_Y)}
EAST = {"drain": (X_RIGHT + 0.9, ROW_Y[RF[0]]), "gate": (X_RIGHT + 1.6, ROW_Y[RF[9]]),
        "gate_p": (X_RIGHT + 2.3, ROW_Y[1])}
for net, (x, y) in list(WEST.items()) + list(EAST.items()):
    via1(x, y)
    rise(x, y, net)
for x in (X_LEFT - 1.6, X_RIGHT + 3.0):
    for y in (ROW_Y[0], ROW_Y[-1]):
        via1(x, y)
    rise(x, ROW_Y[0], "vss")
via1(X_RIGHT + 3.0, 0.35)
box("met2", X_RIGHT + 2.85, 0.35, X_RIGHT + 3.15, ROW_Y[0])

# Tracks, each from its first tap to its last
for net in TRACKS:
    xs = [x for x, _ in taps[net]]
    y = track_y[net]
    box("met3", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
    for x, layer in taps[net]:
        if layer == 2:
            via2(x, y)
        elif layer == 4:
            via3(x, y)
    label("met3", net, min(xs), y)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_gm.gds")
