#!/usr/bin/env python3
# Draws the LO driver mixer_lo_driver into build/gds/mixer_lo_driver.gds
import sys

import klayout.db as db

from sky130 import Sheet, snap


class Row:
    """Heights of a transistor row above its vss rail: n band, channel with its tracks, p band, vdd rail.

    n diffusions hang from the top of their band and p diffusions stand on the bottom of theirs, so
    that every gate reaches the channel, where its contact and the row's met1 tracks lie.
    """

    def __init__(self, n_band, p_band, tracks):
        self.n_top = 0.5 + n_band
        self.t0 = self.n_top + 0.32
        self.track = [None] + [self.t0 + 0.4 * (k + 1) for k in range(tracks)]
        self.t4 = self.track[-1] + 0.4
        self.p_bottom = self.t4 + 0.32
        self.p_top = self.p_bottom + p_band
        self.vdd = self.p_top + 0.475


class Pen:
    """Draws into one cell in a row's own coordinates, upright or mirrored about its vss rail."""

    def __init__(self, sheet, cell, row, base=0.0, flip=False):
        self.sheet, self.cell, self.row = sheet, cell, row
        self.base, self.flip = base, flip

    def y(self, value):
        return self.base - value if self.flip else self.base + value

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = self.y(y1), self.y(y2)
        self.cell.shapes(self.sheet.index[layer]).insert(db.DBox(
            snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.sheet.text_index[layer]).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(self.y(y))))))

    # Contacts and vias
    def mcon(self, x, y):
        self.rect("mcon", x, y, 0.17, 0.17)
        self.rect("li", x, y, 0.17, 0.17)
        self.rect("met1", x, y, 0.29, 0.26)

    def via1(self, x, y, upright=False):
        self.rect("via1", x, y, 0.15, 0.15)
        self.rect("met1", x, y, *((0.26, 0.32) if upright else (0.32, 0.26)))
        self.rect("met2", x, y, 0.26, 0.32)

    def via2(self, x, y):
        self.rect("via2", x, y, 0.2, 0.2)
        self.rect("met2", x, y, 0.28, 0.37)
        self.rect("met3", x, y, 0.4, 0.4)

    def via3(self, x, y):
        self.rect("via3", x, y, 0.2, 0.2)
        self.rect("met3", x, y, 0.5, 0.5)
        self.rect("met4", x, y, 0.4, 0.4)

    def gate_contact(self, x, y):
        self.rect("poly", x, y, 0.27, 0.33)
        self.rect("licon", x, y, 0.17, 0.17)
        self.rect("li", x, y, 0.35, 0.17)

    # Wires
    def li(self, x1, y1, x2, y2):
        self.box("li", x1 - 0.085, y1 - 0.085, x2 + 0.085, y2 + 0.085)

    def met1(self, x1, x2, y):
        self.box("met1", x1 - 0.13, y - 0.13, x2 + 0.13, y + 0.13)

    def met2(self, x, y1, y2):
        self.box("met2", x - 0.13, y1, x + 0.13, y2)

    # Devices
    def island(self, kind, x0, width, gates):
        """A diffusion with its gates across it; gives the x of each source/drain and gate."""
        row = self.row
        right = x0 + 0.29 + 0.44 * gates
        low, high = (row.n_top - width, row.n_top) if kind == "n" else (row.p_bottom, row.p_bottom + width)
        self.box("diff", x0, low, right, high)
        gate_x = [x0 + 0.365 + 0.44 * k for k in range(gates)]
        for x in gate_x:
            self.box("poly", x - 0.075, low - 0.13, x + 0.075, high + 0.13)
        contacts = int((width - 0.29) / 0.34 + 1e-6) + 1
        first = low + (width - 0.34 * (contacts - 1)) / 2
        sd_x = [x0 + 0.145 + 0.44 * k for k in range(gates + 1)]
        for x in sd_x:
            for k in range(contacts):
                self.rect("licon", x, first + 0.34 * k, 0.17, 0.17)
            self.box("li", x - 0.085, first - 0.165, x + 0.085, first + 0.34 * (contacts - 1) + 0.165)
        return sd_x, gate_x

    def device(self, x0, n_width, p_width, gates=1):
        """An n island and a p island on the same columns."""
        sd_x, gate_x = self.island("n", x0, n_width, gates)
        self.island("p", x0, p_width, gates)
        return sd_x, gate_x

    def through_gate(self, x, track):
        """A gate crossing the channel from n to p, contacted on a track."""
        row = self.row
        self.box("poly", x - 0.075, row.n_top, x + 0.075, row.p_bottom)
        self.gate_contact(x, row.track[track])
        self.mcon(x, row.track[track])

    def split_gate(self, x, kind):
        """A gate of one side only, contacted at the channel's edge; gives the contact's height."""
        row = self.row
        if kind == "n":
            self.box("poly", x - 0.075, row.n_top, x + 0.075, row.t0)
            self.gate_contact(x, row.t0)
            return row.t0
        self.box("poly", x - 0.075, row.t4, x + 0.075, row.p_bottom)
        self.gate_contact(x, row.t4)
        return row.t4

    def to_rail(self, x, kind, width):
        row = self.row
        if kind == "n":
            self.box("li", x - 0.085, 0.0, x + 0.085, row.n_top - width / 2)
        else:
            self.box("li", x - 0.085, row.p_bottom + width / 2, x + 0.085, row.vdd)

    def bridge(self, x1, x2, kind, width):
        """Joins two neighbouring source/drain strips of the same net in li."""
        row = self.row
        middle = row.n_top - width / 2 if kind == "n" else row.p_bottom + width / 2
        self.box("li", x1, middle - 0.085, x2, middle + 0.085)

    def sd_met1(self, x, kind, width):
        """met1 over a source/drain strip, with its contacts; gives the strip's middle."""
        row = self.row
        low, high = (row.n_top - width, row.n_top) if kind == "n" else (row.p_bottom, row.p_bottom + width)
        middle = (low + high) / 2
        cuts = max(1, int((width - 0.3) / 0.5) + 1)
        start = middle - 0.25 * (cuts - 1)
        for k in range(cuts):
            self.rect("mcon", x, start + 0.5 * k, 0.17, 0.17)
        self.box("met1", x - 0.13, min(start - 0.16, middle - 0.16), x + 0.13, max(start + 0.5 * (cuts - 1) + 0.16, middle + 0.16))
        return middle

    def strap(self, x, n_width, p_width, low=None, high=None):
        """Joins the n and p source/drain strips of a column on met2, optionally reaching further."""
        n_middle = self.sd_met1(x, "n", n_width)
        p_middle = self.sd_met1(x, "p", p_width)
        self.via1(x, n_middle, upright=True)
        self.via1(x, p_middle, upright=True)
        self.met2(x, min(n_middle - 0.16, low if low is not None else n_middle),
                  max(p_middle + 0.16, high if high is not None else p_middle))

    def rails(self, x1, x2, tap1, tap2, well1, well2):
        """vss rail on a p tap at 0, vdd rail on an n tap inside the well."""
        row = self.row
        for y, start, end in ((0.0, tap1, tap2), (row.vdd, max(tap1, well1 + 0.2), min(tap2, well2 - 0.2))):
            self.box("met1", x1, y - 0.24, x2, y + 0.24)
            self.box("li", start, y - 0.17, end, y + 0.17)
            self.box("tap", start, y - 0.205, end, y + 0.205)
            x = start + 0.25
            while x < end - 0.2:
                self.rect("licon", x, y, 0.17, 0.17)
                self.rect("mcon", x, y, 0.17, 0.17)
                x += 0.5
            implant = "psdm" if y == 0.0 else "nsdm"
            self.box(implant, start - 0.125, y - 0.33, end + 0.125, y + 0.33)
        self.box("nwell", well1, row.p_bottom - 0.18, well2, row.vdd + 0.385)

    def npc(self, x1, x2):
        """Poly contact marker over the channel, and one implant over each band."""
        row = self.row
        self.box("npc", x1, row.t0 - 0.185, x2, row.t4 + 0.185)
        self.box("nsdm", x1, 0.375, x2, row.n_top + 0.125)
        self.box("psdm", x1, row.p_bottom - 0.125, x2, row.p_top + 0.125)


sheet = Sheet("mixer_lo_driver")
layout = sheet.layout

# Capture slice
# Master gate, master keeper, master inverter, slave gate, slave keeper, output stage, from the
# integrate line on the west to S_int on the east. Four clock lines cross every slice on met2,
# and the slices are stacked, each mirrored onto the next, so they share their rails.
SLICE = Row(1.5, 2.5, 3)
SLICE_WIDTH = 14.08
SLICE_PITCH = SLICE.vdd
CLOCK_X = {"ckm": 1.9, "ckmb": 5.1, "cks": 7.785, "cksb": 9.64}
POWER_X = {"vss": (0.3, 12.88), "vdd": (0.9, 13.58)}
LINE_Y = SLICE.track[2]

slice_cell = layout.create_cell("mixer_lo_driver_slice")
pen = Pen(sheet, slice_cell, SLICE)
t0, t1, t2, t3, t4 = SLICE.t0, SLICE.track[1], SLICE.track[2], SLICE.track[3], SLICE.t4

pen.rails(0.0, SLICE_WIDTH, 0.3, SLICE_WIDTH - 0.3, well1=2.2, well2=SLICE_WIDTH - 0.3)
for net, columns in POWER_X.items():
    for x in columns:
        pen.box("met2", x - 0.2, 0.0, x + 0.2, SLICE.vdd)
        pen.via1(x, 0.0 if net == "vss" else SLICE.vdd)
for x in CLOCK_X.values():
    pen.box("met2", x - 0.1, 0.0, x + 0.1, SLICE.vdd)

# Master gate: ckm on the nfet, ckmb on the pfet
(s_in, s_m), (g_tg,) = pen.device(2.5, 0.5, 1.0)
pen.strap(s_in, 0.5, 1.0, low=LINE_Y, high=LINE_Y)
pen.via2(s_in, LINE_Y)
pen.box("met3", 0.0, LINE_Y - 0.2, s_in, LINE_Y + 0.2)

# Master keeper: ckmb on the inner nfet, ckm on the inner pfet, mn on the outer pair
(s_m2, _, s_keep), (g_km, g_kmn) = pen.device(3.5, 0.42, 0.42, gates=2)
pen.bridge(s_m, s_m2, "n", 0.42)
pen.bridge(s_m, s_m2, "p", 0.42)
pen.to_rail(s_keep, "n", 0.42)
pen.to_rail(s_keep, "p", 0.42)
pen.strap(s_m, 0.5, 1.0)

# ckm: master gate nfet and keeper pfet
pen.split_gate(g_tg, "n")
pen.li(g_tg, t0, g_tg, t1)
pen.mcon(g_tg, t1)
pen.split_gate(g_km, "p")
pen.li(g_km, t1, g_km, t4)
pen.mcon(g_km, t1)
pen.met1(CLOCK_X["ckm"], g_km, t1)
pen.via1(CLOCK_X["ckm"], t1)

# ckmb: master gate pfet and keeper nfet
pen.split_gate(g_tg, "p")
pen.li(g_tg, t2, g_tg, t4)
pen.mcon(g_tg, t2)
pen.split_gate(g_km, "n")
pen.li(g_km, t0, CLOCK_X["ckmb"], t0)
pen.li(CLOCK_X["ckmb"], t0, CLOCK_X["ckmb"], t2)
pen.mcon(CLOCK_X["ckmb"], t2)
pen.met1(g_tg, CLOCK_X["ckmb"], t2)
pen.via1(CLOCK_X["ckmb"], t2)

# Master inverter
(s_mi, s_mn), (g_mi,) = pen.device(5.7, 1.5, 2.5)
pen.to_rail(s_mi, "n", 1.5)
pen.to_rail(s_mi, "p", 2.5)
pen.through_gate(g_mi, 3)
pen.met1(s_m, g_mi, t3)
pen.via1(s_m, t3)

# mn: keeper's outer pair, contacted two tracks from its neighbour's contacts
pen.box("poly", g_kmn - 0.075, SLICE.n_top, g_kmn + 0.075, SLICE.p_bottom)
pen.gate_contact(g_kmn, t2)
pen.li(g_kmn, t1, g_kmn, t2)
pen.mcon(g_kmn, t1)
pen.strap(s_mn, 1.5, 2.5)
pen.met1(g_kmn, s_mn, t1)
pen.via1(s_mn, t1)

# Slave gate: cks on the nfet, cksb on the pfet, which is folded to keep the p band at 2.5 um.
# Its outer drains join in li above the diffusion, over the qn strip between them.
(s_mn2, s_qn), (g_st,) = pen.island("n", 6.7, 1.5, 1)
(_, _, s_mn3), (_, g_st2) = pen.island("p", 6.7, 1.5, 2)
pen.bridge(s_mn, s_mn2, "n", 1.5)
pen.bridge(s_mn, s_mn2, "p", 1.5)
mn_join = SLICE.p_bottom + 2.0
pen.li(s_mn2, SLICE.p_bottom + 1.4, s_mn2, mn_join)
pen.li(s_mn3, SLICE.p_bottom + 1.4, s_mn3, mn_join)
pen.li(s_mn2, mn_join, s_mn3, mn_join)

# Slave keeper: cksb on the inner nfet, cks on the inner pfet, S_int on the outer pair
(s_qn2, _, s_skeep), (g_ks, g_ksa) = pen.device(8.14, 0.42, 0.42, gates=2)
pen.bridge(s_qn, s_qn2, "n", 0.42)
pen.to_rail(s_skeep, "n", 0.42)
pen.to_rail(s_skeep, "p", 0.42)
pen.strap(s_qn, 1.5, 1.5)
pen.strap(s_qn2, 0.42, 0.42)
pen.via1(s_qn2, t3)

# cks: slave gate nfet and keeper pfet
pen.split_gate(g_st, "n")
pen.li(CLOCK_X["cks"], t0, g_st, t0)
pen.li(CLOCK_X["cks"], t0, CLOCK_X["cks"], t2)
pen.mcon(CLOCK_X["cks"], t2)
pen.split_gate(g_ks, "p")
pen.li(g_ks, t2, g_ks, t4)
pen.mcon(g_ks, t2)
pen.met1(CLOCK_X["cks"], g_ks, t2)
pen.via1(CLOCK_X["cks"], t2)

# cksb: slave gate pfet and keeper nfet
pen.split_gate(g_st, "p")
pen.box("poly", g_st2 - 0.075, t4 - 0.165, g_st2 + 0.075, SLICE.p_bottom)
pen.box("poly", g_st, t4 - 0.165, g_st2 + 0.075, t4 + 0.165)
pen.li(g_st, t1, g_st, t4)
pen.mcon(g_st, t1)
pen.split_gate(g_ks, "n")
pen.li(g_ks, t0, CLOCK_X["cksb"], t0)
pen.li(CLOCK_X["cksb"], t0, CLOCK_X["cksb"], t1)
pen.mcon(CLOCK_X["cksb"], t1)
pen.met1(g_st, CLOCK_X["cksb"], t1)
pen.via1(CLOCK_X["cksb"], t1)

# Output stage, four fingers joined across the channel
# The nfet fingers are cut to 1.15 um, so that only the pfet grows for the slow rising S_int edge.
sd_out, g_out = pen.device(10.04, 1.15, 2.5, gates=4)
for x in sd_out[0::2]:
    pen.to_rail(x, "n", 1.15)
    pen.to_rail(x, "p", 2.5)
for x in g_out:
    pen.box("poly", x - 0.075, SLICE.n_top, x + 0.075, SLICE.p_bottom)
pen.box("poly", g_out[0] - 0.075, t3 - 0.165, g_out[-1] + 0.075, t3 + 0.165)
pen.gate_contact(g_out[1], t3)
pen.mcon(g_out[1], t3)
pen.met1(s_qn, g_out[1], t3)
pen.via1(s_qn, t3)

# S_int: keeper's outer pair and the output drains
pen.box("poly", g_ksa - 0.075, SLICE.n_top, g_ksa + 0.075, SLICE.p_bottom)
pen.gate_contact(g_ksa, t2)
pen.mcon(g_ksa, t2)
for x in sd_out[1::2]:
    pen.strap(x, 1.15, 2.5)
    pen.via1(x, t2)
pen.met1(g_ksa, sd_out[-2], t2)
pen.via2(sd_out[-2], LINE_Y)
pen.box("met3", sd_out[-2], LINE_Y - 0.2, SLICE_WIDTH, LINE_Y + 0.2)
pen.npc(2.2, 12.38)

# LO front end
# Two rows mirrored about their shared vss rail at AXIS: the x side (NOR half, xb, lo, ckmd and the
# master clocks) below, the y side above. The front end sits on the third slice rail, so that the
# lo and lob wires to their pins at the bottom of the east edge stay short.
# The p band of 8.05 um puts the front end's vdd rails clear of the slices' vss rails where both reach
# the supply straps, and holds the 8 um output pfet fingers.
FRONT = Row(3.0, 8.05, 5)
SLICE_X = 13.0
SLICES = 8
AXIS = 2 * SLICE_PITCH
CROSS_X = {"x": 6.3, "y": 6.9}
FEED_Y = {"low": 4.2, "high": 5.8}
OUT_X = 8.085
OUT_Y = 0.8
FRONT_EAST = 12.2


def front_row(side):
    """One side of the front end.

    Both sides draw the same NOR half, pre-driver, output stage and first clock inverter. Only the input
    stage and the last two clock inverters differ.
    """
    flip = side == "x"
    other = "y" if side == "x" else "x"
    pen = Pen(sheet, sheet.top, FRONT, base=AXIS, flip=flip)
    t = FRONT.track
    pen.rails(0.5, SLICE_X + 1.2, 0.8, FRONT_EAST, well1=0.6, well2=FRONT_EAST + 0.18)
    pen.npc(0.4, FRONT_EAST)
    for net, x in (("vss", POWER_X["vss"][0]), ("vdd", POWER_X["vdd"][0])):
        pen.via1(SLICE_X + x, 0.0 if net == "vss" else FRONT.vdd)

    # Input stage: lo_in buffer and the always-on gate on the x side, the second inverter on the y side
    if side == "x":
        (s_vss, s_n1), (g_in,) = pen.device(1.0, 3.0, 6.0)
        pen.to_rail(s_vss, "n", 3.0)
        pen.to_rail(s_vss, "p", 6.0)
        pen.through_gate(g_in, 1)
        pen.met1(0.0, g_in, t[1])
        (s_n1b, s_in), (g_tg,) = pen.device(2.0, 2.0, 4.0)
        pen.bridge(s_n1, s_n1b, "n", 2.0)
        pen.bridge(s_n1, s_n1b, "p", 4.0)
        # n1 crosses the axis to the y side's inverter
        pen.strap(s_n1, 3.0, 6.0, low=-FRONT.track[1])
        # Gate tie-offs: nfet to vdd east of the gate, pfet to vss west of the buffer
        pen.split_gate(g_tg, "n")
        pen.li(g_tg, FRONT.t0, 3.15, FRONT.t0)
        pen.mcon(3.15, FRONT.t0)
        pen.via1(3.15, FRONT.t0)
        pen.met2(3.15, FRONT.t0, FRONT.vdd)
        pen.via1(3.15, FRONT.vdd)
        pen.split_gate(g_tg, "p")
        pen.li(0.6, FRONT.t4, g_tg, FRONT.t4)
        pen.mcon(0.6, FRONT.t4)
        pen.via1(0.6, FRONT.t4)
        pen.met2(0.6, 0.0, FRONT.t4)
        pen.via1(0.6, 0.0)
        pen.strap(s_in, 2.0, 4.0)
    else:
        (s_vss, s_in), (g_in,) = pen.device(2.0, 1.25, 2.5)
        pen.to_rail(s_vss, "n", 1.25)
        pen.to_rail(s_vss, "p", 2.5)
        pen.through_gate(g_in, 1)
        pen.met1(1.585, g_in, t[1])
        pen.via1(1.585, t[1])
        pen.strap(s_in, 1.25, 2.5)

    # NOR half: nfets x | in | vss | other | x, series pfets vdd | in | mid | other | x
    (s_x1, s_mid, s_x2), (g_nin, g_cross) = pen.device(3.6, 2.0, 6.0, gates=2)
    pen.to_rail(s_mid, "n", 2.0)
    pen.to_rail(s_x1, "p", 6.0)
    n_middle = pen.sd_met1(s_x1, "n", 2.0)
    pen.box("met1", s_x1 - 0.13, n_middle - 0.13, s_x2 + 0.13, n_middle + 0.13)
    pen.strap(s_x2, 2.0, 6.0)
    pen.label("met2", side, s_x2, FRONT.t0)
    pen.through_gate(g_nin, 3)
    pen.met1(s_in, g_nin, t[3])
    pen.via1(s_in, t[3])
    pen.box("poly", g_cross - 0.075, FRONT.n_top, g_cross + 0.075, FRONT.p_bottom)
    pen.gate_contact(g_cross, t[5])
    pen.mcon(g_cross, t[5])

    # Pre-driver, its output on t3
    (s_vss, s_pre), (g_pre,) = pen.device(5.1, 3.0, 6.0)
    pen.to_rail(s_vss, "n", 3.0)
    pen.to_rail(s_vss, "p", 6.0)
    pen.through_gate(g_pre, 2)
    pen.strap(s_pre, 3.0, 6.0)
    pen.label("met2", side + "b", s_pre, FRONT.t0)
    pen.met1(s_x2, CROSS_X[side], t[2])
    pen.via1(s_x2, t[2])

    # Cross-coupling: this side's output rises at its own column to the far row's t5, and takes the
    # other side's output from its column on t5. The two columns are 0.6 um apart, so the wires
    # differ by 1.2 um.
    pen.via1(CROSS_X[side], t[2])
    far = Pen(sheet, sheet.top, FRONT, base=AXIS, flip=not flip)
    pen.met2(CROSS_X[side], t[2], -t[5])
    far.via1(CROSS_X[side], t[5])
    pen.met1(g_cross, CROSS_X[other], t[5])

    # Output stage, two fingers
    (s_vss1, s_out, s_vss2), (g_o1, g_o2) = pen.device(7.5, 3.0, 8.0, gates=2)
    for x in (s_vss1, s_vss2):
        pen.to_rail(x, "n", 3.0)
        pen.to_rail(x, "p", 8.0)
    for x in (g_o1, g_o2):
        pen.box("poly", x - 0.075, FRONT.n_top, x + 0.075, FRONT.p_bottom)
    pen.box("poly", g_o1 - 0.075, t[3] - 0.165, g_o2 + 0.075, t[3] + 0.165)
    pen.gate_contact(s_out, t[3])
    pen.mcon(s_out, t[3])
    pen.strap(s_out, 3.0, 8.0, low=OUT_Y)
    pen.via2(s_out, OUT_Y)
    pen.via3(s_out, OUT_Y)

    # First capture-clock inverter
    names = ["ckmb", "ckm"] if side == "x" else ["cksb", "cks"]
    (s_vss, s_d), (g_d,) = pen.device(9.0, 3.0, 6.0)
    pen.to_rail(s_vss, "n", 3.0)
    pen.to_rail(s_vss, "p", 6.0)
    pen.through_gate(g_d, 3)
    pen.strap(s_d, 3.0, 6.0)
    pen.label("met2", names[0][:3] + "d", s_d, FRONT.t0)
    pen.met1(s_pre, g_d, t[3])
    pen.via1(s_pre, t[3])

    # Second and third capture-clock inverters, master or slave
    sizes = [(3.0, 6.0), (2.5, 5.0)] if side == "x" else [(3.0, 8.0), (3.0, 8.0)]
    (s_vss, s_b), (g_b,) = pen.device(10.0, *sizes[0])
    pen.to_rail(s_vss, "n", sizes[0][0])
    pen.to_rail(s_vss, "p", sizes[0][1])
    pen.through_gate(g_b, 2)
    pen.met1(s_d, g_b, t[2])
    pen.via1(s_d, t[2])
    pen.strap(s_b, *sizes[0])
    pen.label("met2", names[0], s_b, FRONT.t0)
    (s_vss, s_c), (g_c,) = pen.device(11.0, *sizes[1])
    pen.to_rail(s_vss, "n", sizes[1][0])
    pen.to_rail(s_vss, "p", sizes[1][1])
    pen.through_gate(g_c, 3)
    pen.met1(s_b, g_c, t[3])
    pen.via1(s_b, t[3])
    pen.strap(s_c, *sizes[1])
    pen.label("met2", names[1], s_c, FRONT.t0)

    # Clock feeds on met3 to the slices' lines
    for x, name, level in ((s_b, names[0], "low"), (s_c, names[1], "high")):
        pen.via2(x, FEED_Y[level])
        pen.box("met3", x, FEED_Y[level] - 0.2, SLICE_X + CLOCK_X[name], FEED_Y[level] + 0.2)
        pen.via2(SLICE_X + CLOCK_X[name], FEED_Y[level])
    return pen


front_row("x")
front_row("y")

# Slices, a0 at the bottom to b3 at the top, each mirrored onto the one below
LINES = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"]
EAST = SLICE_X + SLICE_WIDTH
line_ys = {}
for k, name in enumerate(LINES):
    if k % 2:
        trans = db.DTrans(db.DTrans.M0, db.DVector(SLICE_X, (k + 1) * SLICE_PITCH))
        line_y = (k + 1) * SLICE_PITCH - LINE_Y
    else:
        trans = db.DTrans(db.DVector(SLICE_X, k * SLICE_PITCH))
        line_y = k * SLICE_PITCH + LINE_Y
    sheet.top.insert(db.DCellInstArray(slice_cell.cell_index(), trans))
    sheet.box("met3", 0.0, line_y - 0.2, SLICE_X, line_y + 0.2)
    sheet.label("met3", f"s{name}", EAST - 0.2, line_y)
    line_ys[name] = line_y

# lo and lob to the east edge on met4
# lob steps 0.8 um east before it drops. Taps and pins are both 1.6 um apart, so the two wires have the
# same length, and the pins' spacing keeps the coupling between them near 2 fF.
LO_Y, LOB_Y = 0.7, 2.3
lo_tap, lob_tap = AXIS - OUT_Y, AXIS + OUT_Y
sheet.box("met4", OUT_X - 0.2, LO_Y - 0.2, OUT_X + 0.2, lo_tap)
sheet.box("met4", OUT_X - 0.2, LO_Y - 0.2, EAST, LO_Y + 0.2)
step = OUT_X + 0.8
sheet.box("met4", OUT_X - 0.2, lob_tap - 0.2, step + 0.2, lob_tap + 0.2)
sheet.box("met4", step - 0.2, LOB_Y - 0.2, step + 0.2, lob_tap + 0.2)
sheet.box("met4", step - 0.2, LOB_Y - 0.2, EAST, LOB_Y + 0.2)
sheet.label("met4", "lo", EAST - 0.2, LO_Y)
sheet.label("met4", "lob", EAST - 0.2, LOB_Y)

# The front end's lower vdd rail lies below the slices, so their vdd strap is carried down to it
vdd_x = SLICE_X + POWER_X["vdd"][0]
sheet.box("met2", vdd_x - 0.2, AXIS - FRONT.vdd - 0.16, vdd_x + 0.2, 0.2)

# Supplies and the master clock, labelled in the top cell
sheet.label("met1", "vss", 0.7, AXIS)
sheet.label("met1", "vdd", 0.7, AXIS - FRONT.vdd)
ckm_x = SLICE_X + CLOCK_X["ckm"]
sheet.box("met2", ckm_x - 0.13, AXIS - 1.0, ckm_x + 0.13, AXIS + 1.0)
sheet.label("met2", "ckm", ckm_x, AXIS)

# lo_in delay
# Everything drawn so far moves east, and six inverters on the x side's rails take the west end. They
# pass lo_in to the input buffer's gate on t1, alternating between t1 and t2 so that no inverter's
# input and output share a track. The integrate lines run over them on met3 to their pins.
DELAY = [(1.0, 2.0), (1.0, 2.0), (1.0, 2.0), (1.0, 2.0), (1.5, 3.0), (2.0, 4.0)]
DELAY_WIDTH = 7.0
sheet.top.transform(db.DTrans(db.DVector(DELAY_WIDTH, 0)))
pen = Pen(sheet, sheet.top, FRONT, base=AXIS, flip=True)
pen.rails(0.5, DELAY_WIDTH + 0.6, 0.8, DELAY_WIDTH + 1.0, well1=0.6, well2=DELAY_WIDTH + 1.2)
pen.npc(0.4, DELAY_WIDTH + 0.4)
t = FRONT.track
previous = None
for k, (n_width, p_width) in enumerate(DELAY):
    gate_track = 1 if k % 2 == 0 else 2
    (s_vss, s_out), (g_delay,) = pen.device(1.0 + k, n_width, p_width)
    pen.to_rail(s_vss, "n", n_width)
    pen.to_rail(s_vss, "p", p_width)
    pen.through_gate(g_delay, gate_track)
    pen.strap(s_out, n_width, p_width)
    if previous is None:
        pen.met1(0.0, g_delay, t[gate_track])
        pen.label("met1", "lo_in", 0.1, t[gate_track])
    else:
        pen.met1(previous, g_delay, t[gate_track])
        pen.via1(previous, t[gate_track])
    previous = s_out
pen.met1(previous, DELAY_WIDTH + 0.1, t[1])
pen.via1(previous, t[1])
for name, line_y in line_ys.items():
    sheet.box("met3", 0.0, line_y - 0.2, DELAY_WIDTH, line_y + 0.2)
    sheet.label("met3", f"i{name}", 0.2, line_y)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_lo_driver.gds")
