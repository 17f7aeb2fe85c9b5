"""Own check: SG13G2 latch-up distance (LU.b) and the metal spacing beside wide lines."""

import math
import sys
from typing import NamedTuple

import klayout.db as db

from ..kits import get_kit
from .common import Failure, read_gds, single_top
from .rings import grow, reach

USAGE = "usage: python3 -m tandemcells.checks.sg13g2_rules GDS [GDS ...]"
KIT = get_kit("sg13g2")

# each metal with its groups of wide-line rules, from the plain wide line up
SPACING = (
    ("Metal1", ("metal1.wide", "metal1.very_wide")),
    ("Metal2", ("metaln.wide", "metaln.very_wide")),
    ("Metal3", ("metaln.wide", "metaln.very_wide")),
    ("Metal4", ("metaln.wide", "metaln.very_wide")),
    ("Metal5", ("metaln.wide", "metaln.very_wide")),
    ("TopMetal2", ("topmetal2.wide",)),
)
FRONT = ("diff", "pimplant", "nwell", "poly")
LATCHUP = "latchup.ndiff_to_ptap"


class Violation(NamedTuple):
    rule: str
    layer: str
    value: float
    excess: float
    place: tuple
    text: str


class Result(NamedTuple):
    ok: bool
    lines: list
    violations: list
    largest: float


def at(place):
    return f"({place[0]:g}, {place[1]:g}) um"


def centre(box, um):
    return (round((box.left + box.right) * um / 2, 4), round((box.bottom + box.top) * um / 2, 4))


def read_layers(path, kit):
    """Returns the flattened layers of the single top cell as merged Regions, by role or metal name."""
    layout = read_gds(path, kit)
    top = single_top(layout, path)

    wanted = {role: kit.layer(role) for role in FRONT} | kit.rule_layers
    regions = {}
    for name, (number, datatype) in wanted.items():
        regions[name] = db.Region()
        index = layout.find_layer(number, datatype)
        if index is not None:
            regions[name].insert(top.begin_shapes_rec(index))
        regions[name] = regions[name].merged()

    measured = {"Activ": kit.layer("diff"), **kit.rule_layers}
    if all(regions[name].is_empty() for name in ["diff", *kit.rule_layers]):
        listed = ", ".join(f"{name} {number}/{datatype}" for name, (number, datatype) in measured.items())
        raise Failure(f"{path} holds no shapes on the layers the rules measure ({listed})")
    return regions


def latchup(kit, regions):
    """Returns the LU.b violations and the largest distance in um, None without N+ active outside NWell."""
    um = kit.dbu
    rule, limit = kit.rule_name(LATCHUP), kit.rule(LATCHUP)
    active, pimplant, nwell, poly = (regions[role] for role in FRONT)
    ndiff = (active - pimplant - nwell).merged()
    if ndiff.is_empty():
        return [], None
    ties = ((active & pimplant) - nwell).not_overlapping(poly).merged()

    if ties.is_empty():
        found = []
        for polygon in ndiff.each():
            place = centre(polygon.bbox(), um)
            found.append(Violation(rule, "Activ", math.inf, math.inf, place,
                                   f"{rule} N+ active at {at(place)} and no substrate tie in the cell"))
        return found, math.inf

    # The distance is Euclidean. The grown ties stay inside the true circle, so a point past
    # the limit always fails, and one less than a nanometre inside it may fail too.
    far = ndiff - grow(ties, round(limit / um))
    found = []
    for polygon in ndiff.overlapping(far).each():
        alone = db.Region(polygon)
        distance = reach(alone, ties)
        place = centre((alone - grow(ties, distance - 1)).bbox(), um)
        found.append(Violation(rule, "Activ", distance * um, distance * um - limit, place,
                               f"{rule} N+ active at {at(place)} lies {distance * um:.3f} um from the nearest "
                               f"substrate tie, over {limit:g} um"))
    return found, reach(ndiff, ties) * um


def across(wide, edge):
    """The width of the wide line behind edge, in database units, probed from the middle of edge."""
    middle = edge.bbox().center()
    box = wide.bbox()
    scale = (box.width() + box.height()) / edge.length()
    pieces = []
    for sign in (1, -1):
        end = db.Point(round(middle.x + sign * edge.dy() * scale), round(middle.y - sign * edge.dx() * scale))
        for piece in (db.Edges([db.Edge(middle, end)]) & wide).each():
            pieces.append((min(piece.p1.distance(middle), piece.p2.distance(middle)), piece.length()))
    return min(pieces)[1] if pieces else 0


def spacing(kit, metal, region, group):
    """Returns the violations of one wide-line rule on one metal, and the number of wide lines."""
    um = kit.dbu
    rule = kit.rule_name(f"{group}_space")
    space, width, run = (round(kit.rule(f"{group}_{what}") / um) for what in ("space", "width", "run"))
    wide = region.sized(-(width // 2)).sized(width // 2)
    if wide.is_empty():
        return [], 0

    # Shielding is off because the wide lines belong to the metal as well: their coinciding
    # edges would otherwise hide every pair of two wide lines and every notch.
    pairs = region.separation_check(wide, space, False, db.Metrics.Projection, None, run + 1, None, False)
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        thickness = across(wide, pair.second)
        if key in found and found[key][0] >= thickness:
            continue
        found[key] = (thickness, pair)

    violations = []
    for thickness, pair in found.values():
        distance = pair.distance() * um
        length = min(pair.first.length(), pair.second.length()) * um
        place = centre(pair.bbox(), um)
        violations.append(Violation(rule, metal, distance, space * um - distance, place,
                                    f"{rule} {metal} space {distance:.3f} um at {at(place)}, under {space * um:g} um "
                                    f"beside a {thickness * um:.3f} um wide line over a {length:.3f} um run"))
    return violations, wide.count()


def measure(violation):
    return f"{violation.value:.3f} um" if math.isfinite(violation.value) else "without a tie"


def worst(violations):
    """The worst violation of each rule and layer, in the order of the rules."""
    picked = {}
    for violation in violations:
        key = (violation.rule, violation.layer)
        if key not in picked or (-violation.excess, violation.place) < (-picked[key].excess, picked[key].place):
            picked[key] = violation
    return list(picked.values())


def judge(kit, regions):
    """Returns the violations, the largest LU.b distance and a note of what passed."""
    violations, largest = latchup(kit, regions)
    violations.sort(key=lambda violation: violation.place)
    counts = []
    for metal, groups in SPACING:
        for group in groups:
            found, count = spacing(kit, metal, regions[metal], group)
            violations += sorted(found, key=lambda violation: violation.place)
            if group == groups[0] and count:
                counts.append(f"{count} on {metal}")

    rule = kit.rule_name(LATCHUP)
    if largest is None:
        distance = f"{rule} no N+ active outside NWell"
    else:
        distance = f"{rule} largest distance {largest:.3f} um from N+ active to a substrate tie, max {kit.rule(LATCHUP):g} um"
    names = ", ".join(dict.fromkeys(kit.rule_name(f"{group}_space") for _, groups in SPACING for group in groups))
    if counts:
        return violations, largest, f"{distance}; wide metal lines {', '.join(counts)}, none spaced under {names}"
    return violations, largest, f"{distance}; no metal line wider than {names} ask for"


def check(gds_path, kit=KIT):
    """Returns a Result whose lines are the report of one GDS file."""
    kit = get_kit(kit)
    try:
        regions = read_layers(gds_path, kit)
        violations, largest, note = judge(kit, regions)
    except Failure as failure:
        return Result(False, [f"sg13g2_rules: FAIL {failure}"], [], None)
    if not violations:
        return Result(True, [f"sg13g2_rules: pass {gds_path}: {note}"], [], largest)

    lines = [f"sg13g2_rules: FAIL {gds_path}: {violation.text}" for violation in violations]
    named = "; ".join(f"worst {violation.rule} {violation.layer} {measure(violation)} at {at(violation.place)}"
                      for violation in worst(violations))
    count = f"{len(violations)} violation" + ("s" if len(violations) > 1 else "")
    lines.append(f"sg13g2_rules: FAIL {gds_path}: {count}; {named}")
    return Result(False, lines, violations, largest)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(USAGE, file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        result = check(path)
        print("\n".join(result.lines), file=sys.stdout if result.ok else sys.stderr)
        status = status if result.ok else 1
    return status


if __name__ == "__main__":
    sys.exit(main())
