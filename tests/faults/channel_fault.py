"""Deliberate test bug: breaks the channel of a built channel cell in place, for the faults check of signoff.

    python3 tests/faults/channel_fault.py KIT CELL open|short

open cuts a gap of 0.6 um into the middle trunk of the channel. short joins the lowest trunk to
the lowest one over it by a bar of the trunk metal. signoff runs this in its own copy of the
project and the build, where LVS of the cell must then fail.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tandemcells.kits import get_kit  # noqa: E402


def main(argv):
    if len(argv) != 3 or argv[2] not in ("open", "short"):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    kit, cell, fault = get_kit(argv[0]), argv[1], argv[2]
    path = f"build/gds/{kit.name}/{cell}.gds"
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*kit.layer("channel")))
    trunks = sorted(shapes.each(), key=lambda shape: (shape.box.center().y, shape.box.left))
    if not trunks:
        print(f"channel_fault: {cell} has no channel trunk", file=sys.stderr)
        return 1

    if fault == "open":
        shape = trunks[len(trunks) // 2]
        box, middle = shape.box, shape.box.center().x
        shapes.erase(shape)
        shapes.insert(db.Box(box.left, box.bottom, middle - kit.nm(0.3), box.top))
        shapes.insert(db.Box(middle + kit.nm(0.3), box.bottom, box.right, box.top))
        print(f"open: trunk {box} cut at x = {middle * kit.dbu:g} um")
    else:
        lowest = trunks[0].box
        over = [shape.box for shape in trunks if shape.box.bottom > lowest.top
                and shape.box.left < lowest.right and shape.box.right > lowest.left]
        if not over:
            print(f"channel_fault: no trunk of {cell} lies over its lowest one", file=sys.stderr)
            return 1
        above = min(over, key=lambda box: box.bottom)
        x = max(lowest.left, above.left) + kit.nm(0.05)
        shapes.insert(db.Box(x, lowest.bottom, x + kit.nm(0.3), above.top))
        print(f"short: trunks {lowest} and {above} joined at x = {x * kit.dbu:g} um")

    layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
