#!/usr/bin/env python3
"""Floorplan of the analog core: places the drawn blocks beside the bank and measures the routes.

Writes spice/mixer_wires.spice (the routes between blocks as wire loads) and doc/floorplan.png.
Each route is the Manhattan path between two pin labels of the placed GDS, costed with the area and
perimeter capacitance of its metal in the kit's Magic technology file, plus the sidewall coupling to
both neighbours where it runs in a bus, all counted to vss.
"""
import argparse
import os
import re
import sys

import klayout.db as db

GDS = "build/gds/{}.gds"
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech")

# Space between blocks, wide enough for the vertical routes in the channel beside the bank
CHANNEL = 12.0
SPACE = 2.0

# The sequencer is not drawn yet: the flow's die (flow/config.mk) below the LO driver
SEQUENCER = (50.0, 50.0)

# The IF stage is not placed: out runs this far east of the bank
OUT_ROUTE = 100.0

# Route metal and width of each group
METAL = {"tap": ("metal3", 2.0), "vcm": ("metal3", 3.0), "lo": ("metal2", 1.0),
         "line": ("metal2", 0.3), "out": ("metal2", 0.3)}
BUS_PITCH = 0.7


KEYS = ("defaultareacap", "defaultperimeter", "defaultsidewall")


def tech_capacitance(layer, path=TECH):
    """Area (aF/um2), perimeter (aF/um) and sidewall (aF/um at a spacing in um) of a metal to substrate."""
    figures = {}
    with open(path) as tech:
        for line in tech:
            words = line.split()
            if len(words) >= 4 and words[0] in KEYS and words[2] == layer:
                figures.setdefault(words[0], [float(w) for w in words[3:]])
    missing = set(KEYS) - set(figures)
    if missing:
        raise SystemExit(f"floorplan: no {', '.join(sorted(missing))} for {layer} in {path}")
    return figures["defaultareacap"][0], figures["defaultperimeter"][0], figures["defaultsidewall"]


def route_ff(length, metal, width, in_bus=False):
    area, perimeter, sidewall = tech_capacitance(metal)
    aff = length * (area * width + 2 * perimeter)
    if in_bus:
        coupling, spacing = sidewall
        aff += length * 2 * coupling * spacing / (BUS_PITCH - width)
    return aff / 1000.0


class Block:
    def __init__(self, name):
        path = GDS.format(name)
        if not os.path.exists(path):
            raise SystemExit(f"floorplan: {path} is missing; run make layout")
        self.name = name
        self.layout = db.Layout()
        self.layout.read(path)
        self.cell = self.layout.top_cell()
        self.box = self.cell.dbbox()
        self.pins = {}
        for index in self.layout.layer_indexes():
            if self.layout.get_info(index).datatype != 5:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    text = shape.dtext
                    self.pins.setdefault(text.string, (text.x, text.y))
        self.flip = False
        self.upside_down = False
        self.origin = (0.0, 0.0)

    def place(self, x, y, flip=False, upside_down=False):
        """Puts the block's lower left corner at (x, y), mirrored about its vertical axis if flip and
        about its horizontal axis if upside_down."""
        self.flip = flip
        self.upside_down = upside_down
        self.origin = (x, y)

    def transform(self):
        x, y = self.origin
        mirror = db.DCplxTrans(1, 180 if self.flip else 0, self.flip != self.upside_down, 0, 0)
        box = mirror * self.box
        return db.DCplxTrans(1, 0, False, x - box.left, y - box.bottom) * mirror

    def pin(self, name):
        if name not in self.pins:
            raise SystemExit(f"floorplan: {self.name} has no pin {name}")
        point = self.transform() * db.DPoint(*self.pins[name])
        return point.x, point.y

    def outline(self):
        return self.transform() * self.box

    def side(self, name):
        """'west' or 'east', the side of the block that the pin is nearer to, as placed."""
        x, _ = self.pin(name)
        box = self.outline()
        return "west" if x - box.left < box.right - x else "east"


def manhattan(a, b):
    return abs(a[0] - b[0]) + abs(a[1] - b[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wires", default="spice/mixer_wires.spice")
    parser.add_argument("--png", default="doc/floorplan.png")
    args = parser.parse_args(argv)

    bank, driver, gm, vcm = (Block(name) for name in ("mixer_bank", "mixer_lo_driver", "mixer_gm", "mixer_vcm"))
    west = bank.outline().left - CHANNEL

    # Transconductor with out level with the tap entry, the shortest route of all
    flip = gm.side("out") == "west"
    gm.place(0, 0, flip)
    gm.place(west - gm.outline().width(), bank.pin("tap")[1] - gm.pin("out")[1], flip)

    # LO driver below it, turned so that lo and lob are at its top, next to the bank's lo entry
    lines = ["lo", "lob", "sa0", "sa1", "sa2", "sa3", "sb0", "sb1", "sb2", "sb3"]
    flip = driver.side("lo") == "west"
    driver.place(0, 0, flip)
    upside_down = driver.pin("lo")[1] < driver.outline().center().y
    driver.place(0, 0, flip, upside_down)
    driver.place(west - driver.outline().width(), gm.outline().bottom - SPACE - driver.outline().height(),
                 flip, upside_down)

    # Sequencer below the driver, its pins at the middle of its north edge
    top = driver.outline().bottom - CHANNEL
    sequencer_box = db.DBox(west - SEQUENCER[0], top - SEQUENCER[1], west, top)
    sequencer_pin = (sequencer_box.center().x, top)

    # Reference below the transconductor, west of the driver and the sequencer, with its decoupling
    # and vcm pin facing east; vcm runs above the driver and up the channel to the bank's entry
    flip = vcm.side("vcm") == "west"
    vcm.place(0, 0, flip)
    vcm.place(min(driver.outline().left, sequencer_box.left) - SPACE - vcm.outline().width(),
              gm.outline().bottom - SPACE - vcm.outline().height(), flip)

    routes = []

    def route(net, a, b, group, in_bus=False, about=""):
        metal, width = METAL[group]
        length = manhattan(a, b)
        routes.append((net, length, route_ff(length, metal, width, in_bus), metal, width, about, a, b))

    route("tap", gm.pin("out"), bank.pin("tap"), "tap", about="transconductor to the bank's S_lo and S_lob")
    for net in ("lo", "lob"):
        route(net, driver.pin(net), bank.pin(net), "lo", about="LO driver to the bank's control entry")
    for net in lines[2:]:
        route(net, driver.pin(net), bank.pin(net), "line", True, "latch output to the bank's control entry")
    for net in ("ia0", "ia1", "ia2", "ia3", "ib0", "ib1", "ib2", "ib3"):
        route(net, sequencer_pin, driver.pin(net), "line", True, "sequencer to the LO driver")
    for net in ("dump_a", "dump_b", "rst_a", "rst_b"):
        route(net, sequencer_pin, bank.pin(net), "line", True, "sequencer past the LO driver to the bank")
    route("vcm", vcm.pin("vcm"), bank.pin("vcm"), "vcm", about="reference up the channel to the bank's vcm entry")
    out = bank.pin("out")
    route("out", out, (out[0] + OUT_ROUTE, out[1]), "out", about="bank to the IF stage, not placed")

    ports = ("tap lo lob vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3 "
             "dump_a dump_b rst_a rst_b out vss")
    with open(args.wires, "w") as wires:
        wires.write("* Wire loads of the routes between the blocks, generated by scripts/floorplan.py from the\n"
                    "* drawn blocks' GDS; do not edit. Each block's own wiring comes from its extraction.\n")
        wires.write("\n* Each route as a parameter, for the block benches that load one pin alone\n")
        for net, _, cap, *_ in routes:
            wires.write(f".param wire_{net}={cap * 1e-15:.4g}\n")
        wires.write(f"\n.subckt mixer_wires {ports}\n\n")
        for net, length, cap, metal, width, about, _, _ in routes:
            wires.write(f"* {about}, {length:.0f} um of {metal} {width:g} um wide\n")
            wires.write(f"C{net} {net} vss {cap:.2f}f\n")
        wires.write(".ends mixer_wires\n")

    draw(args.png, (bank, driver, gm, vcm), sequencer_box, routes)
    for net, length, cap, *_ in routes:
        print(f"{net:7s} {length:7.1f} um {cap:7.2f} fF")


def draw(png, blocks, sequencer_box, routes):
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
    from render_png import render

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mixer_core_floorplan")
    for block in blocks:
        child = layout.create_cell(block.name)
        child.copy_tree(block.cell)
        top.insert(db.DCellInstArray(child.cell_index(), block.transform()))
    outline = layout.layer(235, 4)
    top.shapes(outline).insert(sequencer_box)
    route_layer = layout.layer(71, 20)
    for _, _, _, _, width, _, a, b in routes:
        half = max(width, 1.0) / 2
        corner = (b[0], a[1])
        for p, q in ((a, corner), (corner, b)):
            top.shapes(route_layer).insert(db.DBox(min(p[0], q[0]) - half, min(p[1], q[1]) - half,
                                                   max(p[0], q[0]) + half, max(p[1], q[1]) + half))
    for block in blocks:
        box = block.outline()
        top.shapes(layout.layer(236, 0)).insert(db.DText(block.name, db.DTrans(box.center().x, box.center().y)))
    top.shapes(layout.layer(236, 0)).insert(db.DText("sequencer (not drawn)", db.DTrans(sequencer_box.center().x, sequencer_box.center().y)))
    path = "build/floorplan.gds"
    os.makedirs("build", exist_ok=True)
    layout.write(path)

    render(path, png, 900, 700, text=True)


if __name__ == "__main__":
    sys.exit(main())
