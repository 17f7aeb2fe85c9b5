"""Low-voltage cascoded current mirror: mirror devices in one row, their cascodes in the row above."""

from ..devices.mos import Finger, check_size
from ..draw import ParameterError
from . import stack


def slots(count, start):
    """Sizes of the runs of units that share a drain, for count units whose first has its drain on the left
    (start "d") or its source (start "s"). Units alternate, so every second junction is a drain."""
    if start == "s":
        return [2] * (count // 2) + [1] * (count % 2)
    return [1] + [2] * ((count - 1) // 2) + [1] * ((count - 1) % 2)


def palindrome(sizes, counts):
    """Owners of the slots, the same read from either end, with counts units each; None if there is none."""
    half, middle = len(sizes) // 2, len(sizes) % 2
    order = sorted(counts, key=lambda owner: (-counts[owner], owner))
    chosen = []

    def fill(index, left):
        if index == half:
            if middle:
                owner = [o for o in order if left[o] == sizes[half]]
                if not owner or any(left[o] for o in order if o != owner[0]):
                    return False
                chosen.append(owner[0])
                return True
            return not any(left.values())
        for owner in order:
            need = 2 * sizes[index]
            if left[owner] >= need:
                chosen.append(owner)
                if fill(index + 1, {**left, owner: left[owner] - need}):
                    return True
                chosen.pop()
        return False

    if not fill(0, dict(counts)):
        return None
    return chosen[:half] + chosen[half:] + chosen[:half][::-1]


def arrange(counts):
    """The owner of each unit along a row, and which terminal the first unit has on its left.

    Units of one owner share each drain, so no diffusion breaks inside the array, and the owners read
    the same from both ends, so every device has its centroid in the middle of the row.
    """
    total = sum(counts.values())
    for start in ("s", "d"):
        sizes = slots(total, start)
        owners = palindrome(sizes, counts)
        if owners is not None:
            return [owner for owner, size in zip(owners, sizes) for _ in range(size)], start
    listed = ", ".join(f"{owner} {count}" for owner, count in counts.items())
    raise ParameterError(f"no symmetric order of the units ({listed}) shares every drain; give the reference an even unit count")


def cascode_shape(kit, name, kind, cascode, w, l):
    """The (w, l) of the cascode fingers: the table {w, l} of their own, or the mirror unit's."""
    if cascode is None:
        return w, l
    if not isinstance(cascode, dict):
        raise ParameterError(f"{name}: cascode = {cascode!r} is not a table of w and l")
    if extra := sorted(set(cascode) - {"w", "l"}):
        raise ParameterError(f"{name}: the cascode unit takes only w and l, not {', '.join(extra)}")
    for key in ("w", "l"):
        if key not in cascode:
            raise ParameterError(f"{name}: the cascode unit gives no {key}")
        value = cascode[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name}: cascode {key} = {value!r} is not a number of um")
    try:
        check_size(kit, kind, cascode["w"], cascode["l"])
    except ParameterError as error:
        raise ParameterError(f"{name}: cascode {error}") from None
    return float(cascode["w"]), float(cascode["l"])


def mirror(kit, name, kind, w, l, ratio, units=2, diode=False, cascode=None, rings=1, ties=None, straps=(), layout=None):
    """A 1:ratio mirror of units reference units, with a cascode on each unit.

    The mirror gates are tied to the reference input (a low-voltage cascode), and the cascode gate vc
    is a pin of its own. The cascodes take the unit cascode = {w, l} where given, else the mirror's.
    With diode, one more unit of the mirror's shape stands in the mirror row between dummies,
    diode-connected and uncascoded, with its drain and gate on the pin bd.
    """
    if not isinstance(ratio, int) or ratio < 1:
        raise ParameterError(f"{name}: a mirror ratio is a whole number of 1 or more, not {ratio}")
    if not isinstance(units, int) or units < 1:
        raise ParameterError(f"{name}: a mirror needs one or more reference units, not {units}")
    if rings not in (0, 1):
        raise ParameterError(f"{name}: a mirror has no ring or a single ring, not {rings}")
    rail = kit.device(kind)["bulk"]
    upper_shape = cascode_shape(kit, name, kind, cascode, w, l)
    owners, start = arrange({"r": units, "o": ratio * units})
    drains = {"r": "xr", "o": "xo"}
    outputs = {"r": "in", "o": "out"}

    dummy = Finger(None, rail, rail, rail)
    lower, upper = [dummy], [dummy]
    if diode:
        lower += [Finger("d", "bd", "s", "bd", "bottom"), dummy]
    for index, owner in enumerate(owners):
        drain_first = (index % 2 == 0) == (start == "d")
        low = (drains[owner], "s") if drain_first else ("s", drains[owner])
        high = (outputs[owner], drains[owner]) if drain_first else (drains[owner], outputs[owner])
        lower.append(Finger(owner, "in", *low, "top"))
        upper.append(Finger(f"{owner}c", "vc", *high, "top"))
    lower.append(dummy)
    upper.append(dummy)

    trunks = ["in", "xr", "vc", "s", "xo", "out"] + (["bd"] if diode else [])
    built = stack.build(kit, name, kind, [(w, l), upper_shape], [lower, upper], trunks, rings, layout,
                        hidden=("xr", "xo"), ties=ties, straps=straps)
    built.groups = [{"r": 1, "o": ratio}, {"rc": 1, "oc": ratio}]
    built.single = ["d"] if diode else []
    return built
