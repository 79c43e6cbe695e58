#!/usr/bin/env python3
"""Every diffusion and tap of a drawn block lies under an n or p implant (nsdm or psdm).

The kit's rules require it; the KLayout and Magic decks that the sign-off runs here do not report a
piece left out. Prints each uncovered piece with its centre in um and exits 1 if there is one, 2 if
the GDS cannot be read or holds no diffusion or tap at all.
"""
import sys

import klayout.db as db

from sky130 import LAYERS


def uncovered(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    active = region("diff") + region("tap")
    if active.is_empty():
        raise ValueError(f"{path}: no diffusion or tap")
    bare = active - (region("nsdm") + region("psdm"))
    return [(p.bbox().center().x * layout.dbu, p.bbox().center().y * layout.dbu) for p in bare.merged().each()]


def main(paths):
    status = 0
    for path in paths:
        try:
            places = uncovered(path)
        except Exception as error:  # an unread file is a failed check, never a pass
            print(f"implant_cover: {error}")
            return 2
        for x, y in places:
            print(f"{path}: diffusion or tap under no implant at ({x:.3f}, {y:.3f})")
        print(f"{path}: {len(places)} uncovered")
        if places:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]) if len(sys.argv) > 1 else 2)
