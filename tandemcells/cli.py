"""Command line: build the cells of a kit's table, print their sizes, time the builds."""

import argparse
import json
import statistics
import sys
import tempfile
import time
from pathlib import Path

from . import table
from .draw import ParameterError, write_gds
from .kits import KitError, get_kit
from .primitives import PRIMITIVES

PARAMETERS = {"pair": ("w", "l", "units", "rings", "ties", "straps"),
              "ring": ("w", "l", "fingers", "rings", "ties", "straps"),
              "mirror": ("w", "l", "ratio", "units", "diode", "cascode", "rings", "ties", "straps"),
              "resarray": ("w", "l", "segments"),
              "caparray": ("units", "unit"),
              "channel": ("w", "l", "below", "above", "fingers"),
              "bias": ("w", "l", "resistor", "divider"),
              "array": ("w", "l", "devices", "rows", "rings")}
MOS = ("pair", "ring", "mirror", "bias", "array")


def generate(kit, name, entry, layout=None):
    """Draw one cell from its table entry, into layout where one is given. Returns stack.Built."""
    primitive = entry.get("primitive")
    if primitive not in PRIMITIVES:
        raise ParameterError(f"{name}: unknown primitive '{primitive}'")
    # block names the block whose own sizes a cell carries; the generators don't read it
    known = {"primitive", "block", *PARAMETERS[primitive]} | ({"mos"} if primitive in MOS else set())
    if extra := sorted(set(entry) - known):
        raise ParameterError(f"{name}: {primitive} takes no parameter {', '.join(extra)}")
    # the first three parameters have no default
    if missing := [key for key in PARAMETERS[primitive][:3] if key not in entry]:
        raise ParameterError(f"{name}: the table gives no {', '.join(missing)}")
    values = {key: entry[key] for key in PARAMETERS[primitive] if key in entry}
    if primitive in MOS:
        return PRIMITIVES[primitive](kit, name, entry.get("mos", "nmos"), **values, layout=layout)
    return PRIMITIVES[primitive](kit, name, **values, layout=layout)


def placement(kit, name, built):
    """MOS units by their gates; units of another kind by their boxes, with the layers that mark them."""
    marker = getattr(built, "marker", None)
    key = "box_um" if marker else "gate_um"
    found = {"cell": name, "kit": kit.name, "grid_um": kit.grid, "groups": built.groups, "single": built.single,
             "units": [{"device": owner or "dummy", key: [round(v * kit.dbu, 4) for v in box]} for owner, box in built.units]}
    if marker:
        found["marker"] = marker
    return found


def write(kit, name, built, folder):
    """The GDS, and for a cell of MOS units their placement, which the centroid check reads."""
    write_gds(built.cell, folder / f"{name}.gds")
    if built.units:
        (folder / f"{name}.units.json").write_text(json.dumps(placement(kit, name, built), indent=1) + "\n")


def build(kit, names, out, table_path=None):
    cells = table.read(kit, table_path)
    names = names or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise ParameterError(f"no cell {', '.join(unknown)} in the {kit.name} table")
    made = {name: generate(kit, name, cells[name]) for name in names}
    folder = Path(out) / "gds" / kit.name
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for name, built in made.items():
        write(kit, name, built, folder)
        box = built.cell.dbbox()
        rows.append((name, cells[name]["primitive"], cells[name].get("mos", ""), box.width(), box.height()))
    return rows, {name: built.plan for name, built in made.items() if getattr(built, "plan", None)}


def print_table(kit, rows):
    print(f"{'cell':<10} {'kit':<8} {'primitive':<10} {'type':<5} {'width um':>9} {'height um':>10} {'area um2':>9}")
    for name, primitive, mos, width, height in rows:
        print(f"{name:<10} {kit.name:<8} {primitive:<10} {mos:<5} {width:9.3f} {height:10.3f} {width * height:9.2f}")


def print_routes(kit, plans):
    """The router's report of each routed channel: nets, tracks, density, doglegs, channel height and wire length."""
    for name, plan in plans.items():
        longest = max(plan.wire_length, key=lambda net: (plan.wire_length[net], net))
        doglegs = " ".join(sorted({dogleg.net for dogleg in plan.doglegs})) or "none"
        print(f"{name} on {kit.name}: {len(plan.wire_length)} nets, {plan.tracks} tracks, density {plan.density}, "
              f"doglegs {doglegs}, channel {plan.height:g} um high, wire {sum(plan.wire_length.values()):.2f} um, "
              f"longest {longest} {plan.wire_length[longest]:.2f} um")


def assemble_block(kit, args):
    """Lays out a block and writes OUT/gds/KIT/BLOCK.gds."""
    from .block import assemble

    folder = Path("blocks") / args.block / kit.name
    made = assemble(kit, args.schematic or folder / f"{args.block}.spice", args.floorplan or folder / "floorplan.toml", args.table)
    if made.name != args.block:
        raise ParameterError(f"the floorplan is of block {made.name}, not {args.block}")
    out = Path(args.out) / "gds" / kit.name
    out.mkdir(parents=True, exist_ok=True)
    write_gds(made.cell, out / f"{made.name}.gds")
    return made


def bench(kit, runs):
    """Median time to draw each cell and write its GDS and placement, over runs builds."""
    cells = table.read(kit)
    print(f"{'cell':<10} {'median ms':>10}   ({runs} builds each, GDS written to a scratch folder)")
    total = 0.0
    with tempfile.TemporaryDirectory() as scratch:
        for name, entry in cells.items():
            times = []
            for _ in range(runs):
                start = time.perf_counter()
                write(kit, name, generate(kit, name, entry), Path(scratch))
                times.append(time.perf_counter() - start)
            total += statistics.median(times)
            print(f"{name:<10} {statistics.median(times) * 1000:10.1f}")
    print(f"{'all':<10} {total * 1000:10.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tandemcells")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="draw cells of a kit's table into OUT/gds/KIT")
    make.add_argument("--kit", required=True)
    make.add_argument("--out", default="build")
    make.add_argument("--table", help="cell table (default cells/KIT.toml)")
    make.add_argument("cells", nargs="*")
    listing = commands.add_parser("list", help="names of the cells in a kit's table")
    listing.add_argument("--kit", required=True)
    listing.add_argument("--primitive", nargs="+", help="only cells of these primitives")
    assembled = commands.add_parser("block", help="lay out a block from its schematic and floorplan into OUT/gds/KIT")
    assembled.add_argument("--kit", required=True)
    assembled.add_argument("--out", default="build")
    assembled.add_argument("--table", help="cell table (default cells/KIT.toml)")
    assembled.add_argument("--schematic", help="default blocks/BLOCK/KIT/BLOCK.spice")
    assembled.add_argument("--floorplan", help="default blocks/BLOCK/KIT/floorplan.toml")
    assembled.add_argument("block")
    timing = commands.add_parser("bench", help="median build time of every cell")
    timing.add_argument("--kit", required=True)
    timing.add_argument("--runs", type=int, default=5)
    args = parser.parse_args(argv)
    try:
        kit = get_kit(args.kit)
        if args.command == "build":
            rows, plans = build(kit, args.cells, args.out, args.table)
            print_table(kit, rows)
            print_routes(kit, plans)
        elif args.command == "block":
            made = assemble_block(kit, args)
            box = made.cell.dbbox()
            print(f"{made.name} on {kit.name}: {box.width():.3f} x {box.height():.3f} um, pins {' '.join(made.ports)}")
            print_routes(kit, {f"{made.name} rows {low}-{high}": plan for (low, high), plan in made.plans})
        elif args.command == "list":
            # a primitive without a cell in this table lists nothing, and only a misspelt one fails
            if unknown := [primitive for primitive in args.primitive or [] if primitive not in PRIMITIVES]:
                raise ParameterError(f"the {kit.name} table has no cell of primitive {' or '.join(unknown)}, "
                                     f"and the library has no such primitive")
            names = [name for name, entry in table.read(kit).items() if args.primitive is None or entry.get("primitive") in args.primitive]
            print(" ".join(names))
        else:
            bench(kit, args.runs)
    except (ParameterError, KitError) as error:
        print(f"tandemcells: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
