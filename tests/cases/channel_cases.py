"""Channels for the router, pins as (net, column) above and below; pins() puts them on a kit's branch pitch."""

# no two nets share a column, so the constraint graph has no edge
SPREAD = (
    [("a", 0), ("b", 2), ("a", 4), ("c", 7), ("d", 12)],
    [("b", 5), ("c", 9), ("d", 10), ("e", 14), ("e", 16)],
)

# a textbook channel whose constraint graph is a tree (a over b over c), routed in its density
ACYCLIC = (
    [("a", 0), ("b", 3), ("a", 5), ("c", 8), ("d", 11)],
    [("b", 0), ("c", 3), ("d", 5), ("c", 12), ("d", 14)],
)

# a over b in column 0, b over a in column 2: the classic two-net cycle, no pin between
TWO_NET_CYCLE = (
    [("a", 0), ("b", 2)],
    [("b", 0), ("a", 2)],
)

# the same cycle with a pin of a in column 2, where a is split
CYCLE_AT_PIN = (
    [("a", 0), ("a", 2), ("b", 4)],
    [("b", 0), ("a", 4)],
)

# as above with c under the dogleg column, so a's jog shares column 2 with c's branch
CYCLE_OVER_BRANCH = (
    [("a", 0), ("a", 2), ("b", 4)],
    [("b", 0), ("c", 2), ("a", 4), ("c", 6)],
)

# the two-net cycle with x above column 1 and y below column 2: a's jog goes under x's branch
CYCLE_UNDER_BRANCH = (
    [("a", 0), ("x", 1), ("b", 3), ("x", 5)],
    [("b", 0), ("y", 2), ("a", 3), ("y", 6)],
)

# a over b in columns 0 and 4, b over a in column 2: the columns interleave, one dogleg is not enough
ALTERNATING = (
    [("a", 0), ("b", 2), ("a", 4)],
    [("b", 0), ("a", 2), ("b", 4)],
)

# the two-net cycle whose only column between holds x above and y below; a jog of a between
# x's and y's branches would route it in five tracks
CYCLE_BETWEEN_PINS = (
    [("a", 0), ("x", 1), ("b", 2), ("x", 4)],
    [("b", 0), ("y", 1), ("a", 2), ("y", 5)],
)

# the cycle on neighbouring columns: no column between to take a dogleg
TIGHT_CYCLE = (
    [("a", 0), ("b", 1)],
    [("b", 0), ("a", 1)],
)

# a straight through column 3 beside a routed net
STRAIGHT = (
    [("a", 0), ("s", 3), ("a", 6)],
    [("s", 3)],
)

# a's ends one track above b's in neighbouring columns; sg13g2 turns a's endcaps across and bridges them
STACKED_ENDS = (
    [("a", 1), ("a", 2)],
    [("b", 1), ("b", 2), ("b", 5)],
)

# a and b want the top track together; either one takes it
RIVALS = (
    [("a", 0), ("b", 2), ("a", 6), ("b", 8)],
    [],
)


def pins(kit, side):
    pitch = kit.routing["branch_pitch"]
    return [(net, round(column * pitch, 4)) for net, column in side]


def channel(kit, case):
    return pins(kit, case[0]), pins(kit, case[1])

