"""Own check: every MOS and resistor body sits in a closed ring of its own ties, and every active area lies within the kit's latch-up distance of one."""

import functools
import math
import sys

import klayout.db as db

from ..kits import KitError, get_kit
from .common import Failure, read_gds, single_top

USAGE = "usage: python3 -m tandemcells.checks.rings KIT GDS [GDS ...]"

# active type, its tie, the kit's rule
LATCHUP = (("N-diff", "p-tap", "latchup.ndiff_to_ptap"), ("P-diff", "n-tap", "latchup.pdiff_to_ntap"))


def read_layers(path, kit):
    """Returns the name of the single top cell and its layers, flattened, as Regions by kit layer name."""
    layout = read_gds(path, kit)
    top = single_top(layout, path)

    # every layer with a shape must be one of the kit's
    known = {tuple(pair) for pair in kit.layers.values() if pair is not None}
    drawn, unknown = {}, []
    for index in layout.layer_indexes():
        if top.begin_shapes_rec(index).at_end():
            continue
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        if pair in known:
            drawn[pair] = index
        else:
            unknown.append(pair)
    if unknown:
        listed = ", ".join(f"{number}/{datatype}" for number, datatype in sorted(unknown))
        raise Failure(f"{top.name}: shapes on layer {listed}, which kit {kit.name} does not know")
    if not drawn:
        raise Failure(f"{top.name}: the cell holds no shapes")

    # copied into flat regions, because a region made from an iterator goes empty with its layout
    regions = {}
    for name, pair in kit.layers.items():
        regions[name] = db.Region()
        if pair is not None and tuple(pair) in drawn:
            regions[name].insert(top.begin_shapes_rec(drawn[tuple(pair)]))
    return top.name, regions


def hull(points):
    """The convex hull of points, counter-clockwise, by Andrew's monotone chain."""
    points = sorted(set(points))

    def chain(ordered):
        kept = []
        for x, y in ordered:
            while len(kept) >= 2 and ((kept[-1][0] - kept[-2][0]) * (y - kept[-2][1])
                                      - (kept[-1][1] - kept[-2][1]) * (x - kept[-2][0])) <= 0:
                kept.pop()
            kept.append((x, y))
        return kept[:-1]

    return chain(points) + chain(reversed(points))


@functools.cache
def disc(radius):
    """The convex hull of the lattice points within radius (database units) of the origin.

    It lies inside the true circle, so a region grown with it never reaches past the true
    distance, and at 15 um it comes within half a unit of the circle.
    """
    square = math.floor(radius * radius)
    last = math.isqrt(square // 2) + 1

    # the column tops of one octant, then all eight mirrors of their hull
    octant = hull([(x, math.isqrt(square - x * x)) for x in range(last + 1)])
    mirrored = [(sx * a, sy * b) for x, y in octant for a, b in ((x, y), (y, x)) for sx in (1, -1) for sy in (1, -1)]
    return db.Polygon([db.Point(x, y) for x, y in hull(mirrored)])


def grow(ties, radius):
    """The ties with every point within radius (database units) of them."""
    # The disc is swept along each edge on its own, because Region.minkowski_sum with a
    # polygon of a thousand vertices takes seconds on a ring with a hole.
    shape = disc(radius)
    grown = db.Region()
    grown.insert(ties)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            sweep = db.Edge(db.Point(0, 0), db.Point(edge.dx(), edge.dy()))
            grown.insert(shape.moved(edge.p1.x, edge.p1.y).minkowski_sum(sweep, False))
    return grown.merged()


def reach(active, ties):
    """The largest distance from active to the nearest tie, in database units, found to one unit from above."""
    box = active.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (active - grow(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def holes(ties):
    """The holes of the merged ties, each as a polygon of its own."""
    inside = db.Region()
    for polygon in ties.merged(True, 0).each():
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return inside


def check(kit, gds_path):
    """Returns (ok, one-line message, largest tie distance in um or None)."""
    try:
        kit = get_kit(kit)
        name, regions = read_layers(gds_path, kit)
        return judge(name, kit, regions)
    except KitError as error:
        return False, f"rings: FAIL {error}", None
    except Failure as failure:
        return False, f"rings: FAIL {failure}", None


def judge(name, kit, regions):
    um = kit.dbu

    def at(polygon):
        box = polygon.bbox()
        return f"({(box.left + box.right) * um / 2:g}, {(box.bottom + box.top) * um / 2:g}) um"

    def places(found):
        return sorted(found.each(), key=lambda polygon: (polygon.bbox().center().x, polygon.bbox().center().y))

    nwell, diff, tap, poly, pimplant = (regions[layer].merged() for layer in ("nwell", "diff", "tap", "poly", "pimplant"))
    gates = poly & diff
    bodies = regions["resistor"].merged()
    if gates.is_empty() and bodies.is_empty():
        raise Failure(f"{name}: nothing to judge, no MOS gate (poly over diff) and no resistor body")

    # A tie is an active area without a gate, of p-type outside a well or n-type inside one,
    # whether the kit draws ties on a layer of their own or not. Every other active area is judged.
    every = (diff + tap).merged()
    ties = every.not_interacting(gates)
    p_type = pimplant
    if kit.layer("nimplant") is None:
        n_type = every - pimplant
    else:
        n_type = regions["nimplant"].merged()
        bare = every - n_type - p_type
        if not bare.is_empty():
            raise Failure(f"{name}: active at {at(places(bare.merged())[0])} has neither implant, so its type is unknown")
    ptap = (ties & p_type) - nwell
    ntap = ties & n_type & nwell
    active = every - ptap - ntap
    problems = []

    # NMOS in a p-tap ring
    nmos = diff.interacting(gates - nwell)
    for polygon in places(nmos.not_inside(holes(ptap))):
        problems.append(f"NMOS at {at(polygon)} lies in no p-tap ring")

    # PMOS in an n-tap ring of its own well
    pmos = db.Region()
    unringed = db.Region()
    for well in nwell.each():
        inside = db.Region(well)
        found = diff.interacting(gates & inside)
        pmos += found
        unringed += found.not_inside(holes(ntap & inside))
    for polygon in places(unringed.merged()):
        problems.append(f"PMOS at {at(polygon)} lies in no n-tap ring of its well")

    # resistor bodies on the substrate in a p-tap ring, those in a well in an n-tap ring of it
    for polygon in places(bodies.outside(nwell).not_inside(holes(ptap))):
        problems.append(f"resistor at {at(polygon)} lies in no p-tap ring")
    for well in nwell.each():
        inside = db.Region(well)
        for polygon in places(bodies.inside(inside).not_inside(holes(ntap & inside))):
            problems.append(f"resistor at {at(polygon)} lies in no n-tap ring of its well")

    # latch-up distance, by type of active area
    largest, rules = 0.0, []
    for (kind, tie, rule), area, ties in zip(LATCHUP, (active & n_type, active & p_type), (ptap, ntap)):
        area = area.merged()
        if area.is_empty():
            continue
        limit, rule_name = kit.rule(rule), kit.rule_name(rule)
        rules.append((rule_name, limit))
        if ties.is_empty():
            problems.append(f"{kind} at {at(places(area)[0])} has no {tie} at all ({rule_name})")
            largest = math.inf
            continue
        ties = ties.merged()
        # Half a unit short of the limit, so an area exactly at the limit fails, as the rule asks for less.
        far = area - grow(ties, round(limit / um) - 0.5)
        for polygon in places(area.interacting(far)):
            problems.append(f"{kind} at {at(polygon)} lies {limit:g} um or more from any {tie} ({rule_name})")
        largest = max(largest, reach(area, ties) * um)

    if not rules and not gates.is_empty():
        raise Failure(f"{name}: nothing to judge, every diff lies under tap")
    if problems:
        distance = f"{largest:.3f} um" if math.isfinite(largest) else "unbounded"
        return False, f"rings: FAIL {name}: {'; '.join(problems)}; largest tie distance {distance}", largest
    resistors = f"{bodies.count()} resistor bod{'y' if bodies.count() == 1 else 'ies'}"
    if not rules:
        return True, f"rings: pass {name}: {resistors} in a ring of their own ties, no active area besides the ties", None
    if len({limit for _, limit in rules}) == 1:
        bound = f"under the {rules[0][1]:g} um of {' and '.join(rule_name for rule_name, _ in rules)}"
    else:
        bound = "under " + " and ".join(f"the {limit:g} um of {rule_name}" for rule_name, limit in rules)
    devices = f"{nmos.count()} NMOS and {pmos.merged().count()} PMOS active areas"
    if not bodies.is_empty():
        devices = f"{nmos.count()} NMOS and {pmos.merged().count()} PMOS active areas, {resistors}"
    return True, (f"rings: pass {name}: {devices} each in a ring of their own ties, "
                  f"largest tie distance {largest:.3f} um, {bound}"), largest


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        kit = get_kit(argv[0])
    except KitError as error:
        print(f"rings: FAIL {error}", file=sys.stderr)
        return 1
    status = 0
    for path in argv[1:]:
        ok, message, _ = check(kit, path)
        print(message, file=sys.stdout if ok else sys.stderr)
        status = status if ok else 1
    return status


if __name__ == "__main__":
    sys.exit(main())
