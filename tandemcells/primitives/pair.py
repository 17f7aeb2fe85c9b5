"""Common-centroid differential pair: two rows, ABBA over BAAB, a dummy at each row end."""

from ..devices.mos import Finger
from ..draw import ParameterError
from . import stack


def pattern(units):
    """The owners along the lower row; the upper row is its complement."""
    return ["a" if index % 4 in (0, 3) else "b" for index in range(units)]


def pair(kit, name, kind, w, l, units, rings=1, ties=None, straps=(), layout=None):
    """units devices of each side, half of them in each row."""
    if units < 2 or units % 2:
        raise ParameterError(f"a common-centroid pair needs an even number of units a side, not {units}")
    rail = kit.device(kind)["bulk"]
    lower = pattern(units)
    upper = ["b" if owner == "a" else "a" for owner in lower]
    rows = []
    for owners in (lower, upper):
        row = [Finger(None, rail, rail, rail)]
        for index, owner in enumerate(owners):
            drain = f"d{owner}"
            left, right = (drain, "s") if index % 2 == 0 else ("s", drain)
            row.append(Finger(owner, f"g{owner}", left, right, "top" if owner == "a" else "bottom"))
        row.append(Finger(None, rail, rail, rail))
        rows.append(row)
    built = stack.build(kit, name, kind, [(w, l)] * len(rows), rows, ["da", "ga", "s", "gb", "db"], rings, layout, ties=ties, straps=straps)
    built.groups = [{"a": 1, "b": 1}]
    return built
