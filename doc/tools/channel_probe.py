"""Writes a deliberately broken copy of a built channel cell, for a probe run of LVS; nothing in the product reads it.

    python3 doc/tools/channel_probe.py KIT CELL open|short

The copy goes to build/probe/KIT-FAULT/CELL.gds, with a signoff configuration beside it that
checks that copy alone against the committed schematic:

    signoff run -j 2 --only drc,lvs build/probe/KIT-FAULT.toml

open cuts a gap of 0.6 um into the middle trunk of the channel, short joins the lowest trunk to
the trunk one track above it by a bar of the trunk metal.
"""

import sys
from pathlib import Path

import klayout.db as db

from tandemcells.kits import get_kit

CONFIG = """include = "signoff/prims_{kit}.limits.toml"
name = "probe_{kit}_{fault}"

[library]
cells = ["{cell}"]
layout = "build/probe/{kit}-{fault}/{{cell}}.gds"
schematic = "cells/{kit}/{{cell}}.spice"
parasitics = "rc"
"""


def main(argv):
    if len(argv) != 3 or argv[2] not in ("open", "short"):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    kit, cell, fault = get_kit(argv[0]), argv[1], argv[2]
    layout = db.Layout()
    layout.read(f"build/gds/{kit.name}/{cell}.gds")
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*kit.layer("channel")))
    trunks = sorted(shapes.each(), key=lambda shape: (shape.box.center().y, shape.box.left))
    if not trunks:
        print(f"channel_probe: {cell} has no channel trunk", file=sys.stderr)
        return 1

    if fault == "open":
        shape = trunks[len(trunks) // 2]
        box, middle = shape.box, shape.box.center().x
        shapes.erase(shape)
        shapes.insert(db.Box(box.left, box.bottom, middle - 300, box.top))
        shapes.insert(db.Box(middle + 300, box.bottom, box.right, box.top))
        print(f"open: trunk {box} cut at x = {middle * kit.dbu:g} um")
    else:
        lowest = trunks[0].box
        over = [shape.box for shape in trunks if shape.box.bottom > lowest.top
                and shape.box.left < lowest.right and shape.box.right > lowest.left]
        if not over:
            print(f"channel_probe: no trunk of {cell} lies over its lowest one", file=sys.stderr)
            return 1
        above = min(over, key=lambda box: box.bottom)
        x = max(lowest.left, above.left) + 50
        shapes.insert(db.Box(x, lowest.bottom, x + 300, above.top))
        print(f"short: trunks {lowest} and {above} joined at x = {x * kit.dbu:g} um")

    folder = Path("build/probe") / f"{kit.name}-{fault}"
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))
    (folder.parent / f"{kit.name}-{fault}.toml").write_text(CONFIG.format(kit=kit.name, fault=fault, cell=cell))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
