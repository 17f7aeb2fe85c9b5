"""Own check: the centroids of a matched cell's devices, from their gate or MIM unit areas, coincide within one grid step."""

import itertools
import json
import math
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..kits import KitError, get_kit
from .common import Failure, first_line, read_gds

USAGE = "usage: python3 -m tandemcells.checks.centroid GDS UNITS_JSON"
KEYS = ("cell", "kit", "grid_um", "units")
# the layer roles whose AND marks a unit, where the placement names none
GATE = ["poly", "diff"]


def is_number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    try:
        return math.isfinite(float(value))
    except OverflowError:
        return False


def read_placement(path):
    """Returns the cell name, the kit, the units as (device, box in database units), the groups and the marker.

    A unit's box is its gate_um in a MOS placement or its box_um where a marker names its layers."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no placement file {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise Failure(f"{path} is not readable JSON: {first_line(error)}") from None
    if not isinstance(data, dict):
        raise Failure(f"{path} holds no placement object")
    if missing := [key for key in KEYS if key not in data]:
        raise Failure(f"{path} has no key {', '.join(missing)}")
    if not isinstance(data["cell"], str) or not data["cell"]:
        raise Failure(f"{path}: cell {data['cell']!r} is not a cell name")
    if not isinstance(data["kit"], str):
        raise Failure(f"{path}: kit {data['kit']!r} is not a kit name")
    try:
        kit = get_kit(data["kit"])
    except KitError as error:
        raise Failure(f"{path}: {error}") from None
    if not is_number(data["grid_um"]) or abs(data["grid_um"] - kit.grid) > 1e-9:
        raise Failure(f"{path}: grid_um {data['grid_um']!r} is not the {kit.name} grid of {kit.grid:g} um")
    if not isinstance(data["units"], list):
        raise Failure(f"{path}: units is not a list")
    marker = read_marker(path, data, kit)

    units = []
    for index, unit in enumerate(data["units"]):
        where = f"{path}: unit {index}"
        keys = [key for key in ("gate_um", "box_um") if isinstance(unit, dict) and key in unit]
        if not isinstance(unit, dict) or "device" not in unit or len(keys) != 1:
            raise Failure(f"{where} needs a device and one of gate_um and box_um")
        key = keys[0]
        device, box = unit["device"], unit[key]
        if not isinstance(device, str) or not device:
            raise Failure(f"{where}: device {device!r} is not a device name")
        if not isinstance(box, list) or len(box) != 4 or not all(is_number(value) for value in box):
            raise Failure(f"{where}: {key} {box!r} is not four numbers")
        scaled = [value / kit.dbu for value in box]
        if any(abs(value - round(value)) > 1e-6 for value in scaled):
            raise Failure(f"{where}: {key} {box} is off the {kit.dbu * 1000:g} nm database unit")
        left, bottom, right, top = (round(value) for value in scaled)
        if right <= left or top <= bottom:
            raise Failure(f"{where}: {key} {box} is an empty box")
        units.append((device, (left, bottom, right, top)))
    return data["cell"], kit, units, read_groups(path, data, units), marker


def read_marker(path, data, kit):
    """The kit's layer roles whose AND marks a unit: gates (poly and diff) unless the placement names others."""
    marker = data.get("marker", GATE)
    if not isinstance(marker, list) or not marker or not all(isinstance(role, str) and role for role in marker):
        raise Failure(f"{path}: marker {marker!r} is not a list of layer roles")
    for role in marker:
        try:
            layer = kit.layer(role)
        except KitError as error:
            raise Failure(f"{path}: marker: {error}") from None
        if layer is None:
            raise Failure(f"{path}: marker: kit {kit.name} draws nothing for the layer role '{role}'")
    return marker


def read_groups(path, data, units):
    """The matched groups as {device: drawn weight}, and the devices that stand alone.

    A placement without groups matches all its devices with equal weights."""
    devices = sorted({device for device, _ in units if device != "dummy"})
    if "groups" not in data:
        return [{device: 1 for device in devices}], []
    groups, single = data["groups"], data.get("single", [])
    if not isinstance(groups, list) or not groups:
        raise Failure(f"{path}: groups is not a list of matched groups")
    if not isinstance(single, list) or not all(isinstance(device, str) for device in single):
        raise Failure(f"{path}: single is not a list of device names")
    seen = set(single)
    for index, group in enumerate(groups):
        if not isinstance(group, dict) or len(group) < 2:
            raise Failure(f"{path}: group {index} is not two or more devices with their weights")
        for device, weight in group.items():
            if isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
                raise Failure(f"{path}: group {index}: weight {weight!r} of {device} is not a whole number of 1 or more")
            if device in seen:
                raise Failure(f"{path}: device {device} stands in two groups")
            seen.add(device)
    if missing := [device for device in devices if device not in seen]:
        raise Failure(f"{path}: device {', '.join(missing)} is in no group and not listed as single")
    if absent := sorted(seen - set(devices)):
        raise Failure(f"{path}: device {', '.join(absent)} of the groups has no unit")
    return groups, single


def read_marked(path, cell_name, kit, marker=GATE):
    """Unit areas, the AND of the marker's layers over the flattened cell, as polygons in database units."""
    layout = read_gds(path, kit)
    cell = layout.cell(cell_name)
    if cell is None:
        raise Failure(f"{path} has no cell {cell_name}")

    def region(name):
        index = layout.find_layer(*kit.layer(name))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    marked = region(marker[0])
    for role in marker[1:]:
        marked &= region(role)
    return list(marked.merged().each())


def check(gds_path, units_path):
    """Returns (ok, one-line message, largest centroid distance in um or None)."""
    try:
        cell_name, kit, units, (groups, _), marker = read_placement(units_path)
        areas = read_marked(gds_path, cell_name, kit, marker)
        return judge(cell_name, kit, units, areas, groups, "gate" if marker == GATE else "marked unit")
    except Failure as failure:
        return False, f"centroid: FAIL {failure}", None


def judge(cell_name, kit, units, areas, groups=None, noun="gate"):
    """Every group's centroids must coincide; the message and distance are those of the worst group."""
    um = kit.dbu

    def at(box):
        return f"({(box[0] + box[2]) * um / 2:g}, {(box[1] + box[3]) * um / 2:g}) um"

    # every marked area to exactly one unit
    by_box = {}
    for index, (device, box) in enumerate(units):
        if box in by_box:
            raise Failure(f"{cell_name}: units {by_box[box]} and {index} share the box at {at(box)}")
        by_box[box] = index
    matched, strays = {}, []
    for polygon in areas:
        bounds = polygon.bbox()
        box = (bounds.left, bounds.bottom, bounds.right, bounds.top)
        if polygon.is_box() and box in by_box:
            matched[by_box[box]] = polygon
        else:
            strays.append(box)
    if unmatched := [index for index in range(len(units)) if index not in matched]:
        device, box = units[unmatched[0]]
        raise Failure(f"{cell_name}: {len(unmatched)} unit(s) of the placement have no {noun} in the GDS, "
                      f"first unit {unmatched[0]} ({device}) at {at(box)}")
    if strays:
        raise Failure(f"{cell_name}: {len(strays)} {noun}(s) in the GDS match no unit of the placement, "
                      f"first at {at(strays[0])}")

    # per device sums, from the drawn polygons
    count, area, moment_x, moment_y = {}, {}, {}, {}
    for index, polygon in matched.items():
        device = units[index][0]
        if device == "dummy":
            continue
        bounds = polygon.bbox()
        size = polygon.area()
        count[device] = count.get(device, 0) + 1
        area[device] = area.get(device, 0) + size
        moment_x[device] = moment_x.get(device, 0) + size * (bounds.left + bounds.right)
        moment_y[device] = moment_y.get(device, 0) + size * (bounds.bottom + bounds.top)
    if groups is None:
        groups = [{device: 1 for device in sorted(count)}]

    worst = None
    for group in groups:
        result = judge_group(cell_name, kit, group, count, area, moment_x, moment_y, noun)
        if worst is None or result[2] > worst[2]:
            worst = result
    return worst


def judge_group(cell_name, kit, group, count, area, moment_x, moment_y, noun="gate"):
    um = kit.dbu
    devices = sorted(group)
    if len(devices) < 2:
        raise Failure(f"{cell_name}: {len(devices)} device(s) besides dummies, a centroid check needs two or more")
    weight = {device: Fraction(group[device]) for device in devices}
    if len({Fraction(count[device]) / weight[device] for device in devices}) > 1:
        listed = ", ".join(f"{device} {count[device]}" for device in devices)
        drawn = ":".join(str(group[device]) for device in devices)
        raise Failure(f"{cell_name}: devices have unit counts ({listed}) off their drawn ratio {drawn}")
    if len({Fraction(area[device]) / weight[device] for device in devices}) > 1:
        listed = ", ".join(f"{device} {area[device] * um * um:g}" for device in devices)
        raise Failure(f"{cell_name}: devices have {noun} areas in um2 ({listed}) off their drawn ratio")

    # centroids as exact fractions, so a distance of one grid step is not lost to rounding
    centre = {device: (Fraction(moment_x[device], 2 * area[device]), Fraction(moment_y[device], 2 * area[device]))
              for device in devices}
    far, farthest = None, Fraction(-1)
    for first, second in itertools.combinations(devices, 2):
        squared = (centre[first][0] - centre[second][0]) ** 2 + (centre[first][1] - centre[second][1]) ** 2
        if squared > farthest:
            far, farthest = (first, second), squared
    distance = math.sqrt(farthest) * um
    step = kit.step
    limit = f"{kit.grid * 1000:g} nm grid step"
    pair = f"{far[0]} and {far[1]}"
    if farthest >= step * step:
        return False, (f"centroid: FAIL {cell_name}: centroids of {pair} lie {distance * 1000:.3f} nm apart, "
                       f"not under the {limit}"), distance
    units = ", ".join(str(count[device]) for device in devices)
    return True, (f"centroid: pass {cell_name}: centroids of {', '.join(devices)} lie {distance * 1000:.3f} nm apart, "
                  f"under the {limit} ({units} units)"), distance


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    ok, message, _ = check(*argv)
    print(message, file=sys.stdout if ok else sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
