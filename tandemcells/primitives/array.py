"""Matched MOS devices of one unit shape, interleaved in rows with a dummy at each row end."""

import re
from fractions import Fraction

from ..devices.mos import Finger
from ..draw import ParameterError
from . import stack

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def read_devices(name, devices, rows):
    """The devices as {device: (drain, gate, source, units)}, in the order of the table."""
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ParameterError(f"{name}: rows = {rows!r} is not a count of one or more")
    if not isinstance(devices, dict) or not devices:
        raise ParameterError(f"{name}: devices = {devices!r} is not a table of device = [drain, gate, source, units]")
    found = {}
    for device, value in devices.items():
        if not isinstance(device, str) or not IDENTIFIER.fullmatch(device):
            raise ParameterError(f"{name}: device name {device!r} is not an identifier")
        if device == "dummy":
            raise ParameterError(f"{name}: dummy names the units at the row ends in the placement, so no device can take it")
        nets, units = (value[:3], value[3]) if isinstance(value, list) and len(value) == 4 else ([], None)
        named = len(nets) == 3 and all(isinstance(net, str) and net and not any(c.isspace() for c in net) for net in nets)
        if not named or isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise ParameterError(f"{name}: device {device} = {value!r} is not [drain, gate, source, units] "
                                 f"with net names and a unit count of one or more")
        if units % rows:
            raise ParameterError(f"{name}: device {device} has {units} units, which {rows} rows can't share evenly")
        found[device] = (*nets, units)
    if len(found) < 2:
        raise ParameterError(f"{name}: an array matches two or more devices, the table gives {len(found)}")
    return found


def spread(counts):
    """Owners along half a row, from the row end inwards, each device's units spread evenly over it."""
    places = []
    for rank, (device, count) in enumerate(counts.items()):
        places += [(Fraction(2 * k + 1, 2 * count), rank, device) for k in range(count)]
    return [device for _, _, device in sorted(places)]


def arrange(name, counts, nets):
    """Owners along a row, the same read from either end; the device with an odd count takes the middle.

    nets gives each device's (drain, source). The unit next to the middle is swapped for one that
    can break its diffusion on the middle's side, when the spread puts one there that can't.
    """
    odd = [device for device, count in counts.items() if count % 2]
    if len(odd) > 1:
        listed = ", ".join(f"{device} {counts[device]}" for device in odd)
        raise ParameterError(f"{name}: devices {', '.join(odd)} have an odd unit count in a row ({listed}), "
                             f"and only one of them can take the middle")
    half = spread({device: count // 2 for device, count in counts.items() if count > 1})
    if odd and half and not facing(nets[half[-1]], nets[odd[0]]):
        suited = [index for index, device in enumerate(half) if facing(nets[device], nets[odd[0]])]
        if not suited:
            raise ParameterError(f"{name}: the middle unit of {odd[0]} has no neighbour that can break the diffusion "
                                 f"on both its sides; give {odd[0]} an even unit count in a row")
        half[suited[-1]], half[-1] = half[-1], half[suited[-1]]
    return half + odd + half[::-1]


def facing(outer, middle):
    """Whether a unit of nets outer can stand on either side of a middle unit of nets middle and leave it centred."""
    return middle[0] == middle[1] or any(net not in middle for net in outer)


def orient(owners, nets, rail):
    """(left, right) nets of each unit, with as few diffusion breaks as the mirrored halves allow.

    A unit in the middle must see the diffusion shared on both sides or broken on both, or its gate
    moves off the middle of the row by half the difference of the two gaps.
    """
    half = len(owners) // 2
    middle = nets[owners[half]] if len(owners) % 2 else None

    def turns(device):
        drain, source = nets[device]
        return [(drain, source)] if drain == source else [(drain, source), (source, drain)]

    # fewest breaks from the row end up to each unit of the left half, by its turn
    best = []
    for device in owners[:half]:
        before = best[-1] if best else {None: (0, None)}
        here = {}
        for turn in turns(device):
            for last, (breaks, _) in before.items():
                total = breaks + ((rail if last is None else last[1]) != turn[0])
                if turn not in here or total < here[turn][0]:
                    here[turn] = (total, last)
        best.append(here)

    # the turn next to the middle, then back to the row end
    choices = []
    for turn, (breaks, _) in best[-1].items():
        if middle is not None:
            if middle[0] != middle[1] and turn[1] in middle:
                continue
            breaks += (turn[1] != middle[0]) + (turn[1] != middle[1])
        choices.append((breaks, turn))
    turn = min(choices, key=lambda choice: choice[0])[1]
    left = []
    for here in reversed(best):
        left.append(turn)
        turn = here[turn][1]
    left.reverse()
    centre = [middle] if middle is not None else []
    return left + centre + [(right, inner) for inner, right in reversed(left)]


def array(kit, name, kind, w, l, devices, rows=1, rings=1, layout=None):
    """Devices of one unit shape w by l, each [drain, gate, source, units], in rows between dummies.

    Every device has the same share of its units in every row, and each row reads the same from
    both ends, so all devices have one centroid. A net on the bulk rail of kind is drawn onto the
    rail strap; every other net is a pin on a met2 trunk.
    """
    if rings not in (0, 1):
        raise ParameterError(f"{name}: an array has no ring or a single ring, not {rings}")
    devices = read_devices(name, devices, rows)
    rail = kit.device(kind)["bulk"]

    # gate contacts above the row for the first gate net, below it for the second
    gates = list(dict.fromkeys(gate for _, gate, _, _ in devices.values()))
    if rail in gates:
        on_rail = [device for device, (_, gate, _, _) in devices.items() if gate == rail]
        raise ParameterError(f"{name}: device {', '.join(on_rail)} has its gate on the {rail} rail, which makes it a dummy")
    if len(gates) > 2:
        raise ParameterError(f"{name}: a row has gate contacts above and below it only, so it takes two gate nets, "
                             f"not {len(gates)} ({', '.join(gates)})")
    pads = dict(zip(gates, ("top", "bottom")))

    nets = {device: (drain, source) for device, (drain, _, source, _) in devices.items()}
    counts = {device: units // rows for device, (_, _, _, units) in devices.items()}
    owners = arrange(name, counts, nets)
    turns = orient(owners, nets, rail)

    dummy = Finger(None, rail, rail, rail)
    row = [dummy]
    for owner, (left, right) in zip(owners, turns):
        gate = devices[owner][1]
        row.append(Finger(owner, gate, left, right, pads[gate]))
    row.append(dummy)

    pins = list(dict.fromkeys(net for drain, gate, source, _ in devices.values() for net in (drain, gate, source) if net != rail))
    built = stack.build(kit, name, kind, [(w, l)] * rows, [list(row) for _ in range(rows)], pins, rings, layout)
    built.groups = [{device: units for device, (_, _, _, units) in devices.items()}]
    return built
