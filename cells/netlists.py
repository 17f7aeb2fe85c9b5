"""Types out the primitive schematics cells/<kit>/<cell>.spice from the cell table cells/<kit>.toml.

The layout code never writes these. Each device finger is its own instance, since LVS merges
parallel fingers and a mismatch sample then draws each finger apart.

    python3 cells/netlists.py KIT [OUT]     (OUT defaults to cells/KIT)
"""

import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from tandemcells.kits import KitError, get_kit  # noqa: E402


IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class TableError(ValueError):
    pass


def need(name, entry, key, kind):
    if key not in entry:
        raise TableError(f"{name}: the table gives no {key}")
    value = entry[key]
    accepted = (int, float) if kind is float else kind
    if not isinstance(value, accepted) or isinstance(value, bool):
        raise TableError(f"{name}: {key} = {value!r} is not a {kind.__name__}")
    return float(value) if kind is float else value


def ties(name, entry, pins, bulk):
    """The pins that stay ports, and the net of each pin after its rail tie."""
    tied = entry.get("ties", {})
    straps = entry.get("straps", [])
    if not isinstance(tied, dict) or not isinstance(straps, list):
        raise TableError(f"{name}: ties must be a table and straps a list")
    for pin, rail in tied.items():
        if pin not in straps:
            raise TableError(f"{name}: pin {pin} is tied to {rail} but the table marks no strap on it")
        if rail != bulk:
            raise TableError(f"{name}: pin {pin} can be tied only to the {bulk} rail, not {rail}")
    return [pin for pin in pins if pin not in tied], {pin: tied.get(pin, pin) for pin in pins}


def pair(kit, name, entry):
    kind, units = entry["mos"], need(name, entry, "units", int)
    bulk = kit.device(kind)["bulk"]
    ports, net = ties(name, entry, ["da", "db", "ga", "gb", "s"], bulk)
    lines = [f".subckt {name} {' '.join(ports)} {bulk}"]
    for side in "ab":
        for index in range(1, units + 1):
            lines.append(kit.spice_mos(f"{side}{index}", net[f"d{side}"], net[f"g{side}"], net["s"], bulk, kind, entry["w"], entry["l"]))
    return lines


def ring(kit, name, entry):
    kind, fingers, rings = entry["mos"], need(name, entry, "fingers", int), entry.get("rings", 1)
    bulk = kit.device(kind)["bulk"]
    ports, net = ties(name, entry, ["d", "g", "s"], bulk)
    ports += [bulk] + (["vdd"] if rings == 2 else [])
    lines = [f".subckt {name} {' '.join(ports)}"]
    for index in range(1, fingers + 1):
        lines.append(kit.spice_mos(f"m{index}", net["d"], net["g"], net["s"], bulk, kind, entry["w"], entry["l"]))
    return lines


def cascode_unit(kit, name, entry, kind):
    """The cascodes' own w and l where the table gives them, else the mirror unit's."""
    if "cascode" not in entry:
        return entry["w"], entry["l"]
    cascode = need(name, entry, "cascode", dict)
    if extra := sorted(set(cascode) - {"w", "l"}):
        raise TableError(f"{name}: the cascode unit takes only w and l, not {', '.join(extra)}")
    w, l = need(f"{name} cascode", cascode, "w", float), need(f"{name} cascode", cascode, "l", float)
    device = kit.device(kind)
    if w < device["w_min"] - 1e-9 or l < device["l_min"] - 1e-9:
        raise TableError(f"{name}: cascode w = {w:g}, l = {l:g} is under the {kit.name} minimum of "
                         f"w = {device['w_min']:g}, l = {device['l_min']:g} for {kind}")
    return w, l


def mirror(kit, name, entry):
    """Mirror units xr and xo under their cascodes; the mirror gates are the input, as in a low-voltage cascode."""
    kind, ratio, units = entry["mos"], need(name, entry, "ratio", int), need(name, entry, "units", int)
    diode = entry.get("diode", False)
    bulk = kit.device(kind)["bulk"]
    ports, net = ties(name, entry, ["in", "out", "vc", "s"] + (["bd"] if diode else []), bulk)
    w, l = entry["w"], entry["l"]
    cascode_w, cascode_l = cascode_unit(kit, name, entry, kind)
    lines = [f".subckt {name} {' '.join(ports)} {bulk}"]
    for owner, count, drain, output in (("r", units, "xr", "in"), ("o", ratio * units, "xo", "out")):
        for index in range(1, count + 1):
            lines.append(kit.spice_mos(f"{owner}{index}", drain, net["in"], net["s"], bulk, kind, w, l))
        for index in range(1, count + 1):
            lines.append(kit.spice_mos(f"{owner}c{index}", net[output], net["vc"], drain, bulk, kind, cascode_w, cascode_l))
    if diode:
        lines.append(kit.spice_mos("d1", net["bd"], net["bd"], net["s"], bulk, kind, w, l))
    return lines


def resarray(kit, name, entry):
    """Resistors A and B, each half the segments in series; the dummies are tied off and left out."""
    segments = need(name, entry, "segments", int)
    if segments < 2 or segments % 2:
        raise TableError(f"{name}: a resistor array needs an even number of segments, 2 or more, not {segments}")
    bulk = kit.resistor["bulk"]
    lines = [f".subckt {name} a1 a2 b1 b2 {bulk}"]
    for side in "ab":
        nets = [f"{side}1", *(f"x{side}{index}" for index in range(1, segments // 2)), f"{side}2"]
        for index, (plus, minus) in enumerate(zip(nets, nets[1:]), 1):
            lines.append(kit.spice_resistor(f"r{side}{index}", plus, minus, bulk, entry["w"], entry["l"]))
    return lines


def caparray(kit, name, entry):
    """Capacitors A and B, each half the active units in parallel, top plate first; the dummies are shorted to vss and left out."""
    units, unit = need(name, entry, "units", int), need(name, entry, "unit", float)
    if units < 2 or units % 2:
        raise TableError(f"{name}: a common-centroid MIM array needs an even number of units a side, not {units}")
    lines = [f".subckt {name} ta ba tb bb vss"]
    for side in "ab":
        for index in range(1, units * units // 2 + 1):
            lines.append(kit.spice_mim(f"c{side}{index}", f"t{side}", f"b{side}", unit, unit))
    return lines


def channel(kit, name, entry):
    """NMOS devices below and PMOS devices above, each [drain, gate, source]; the nets in order of first use."""
    fingers = entry.get("fingers", 1)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise TableError(f"{name}: fingers = {fingers!r} is not a count of one or more")
    rows = []
    for side, kind, prefix in (("below", "nmos", "n"), ("above", "pmos", "p")):
        devices = entry.get(side)
        if not isinstance(devices, list) or not devices or not all(
                isinstance(nets, list) and len(nets) == 3 and all(isinstance(net, str) for net in nets) for nets in devices):
            raise TableError(f"{name}: {side} must be a list of [drain, gate, source] net names")
        rows.append((kind, prefix, devices))
    nets = list(dict.fromkeys(net for _, _, devices in rows for nets in devices for net in nets))
    bulks = [kit.device(kind)["bulk"] for kind, _, _ in rows]
    lines = [f".subckt {name} {' '.join(nets + bulks)}"]
    for (kind, prefix, devices), bulk in zip(rows, bulks):
        for index, (drain, gate, source) in enumerate(devices, 1):
            for finger in range(1, fingers + 1):
                lines.append(kit.spice_mos(f"{prefix}{index}_{finger}", drain, gate, source, bulk, kind, entry["w"], entry["l"]))
    return lines


def series(kit, name, prefix, top, bottom, bulk, w, l, segments):
    """segments resistors in series from top to bottom, as one array joins its A and B."""
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 2 or segments % 2:
        raise TableError(f"{name}: a resistor array needs an even number of segments, 2 or more, not {segments!r}")
    nets = [top, *(f"x{prefix}{index}" for index in range(1, segments)), bottom]
    return [kit.spice_resistor(f"{prefix}{index}", plus, minus, bulk, w, l) for index, (plus, minus) in enumerate(zip(nets, nets[1:]), 1)]


def bias(kit, name, entry):
    """The array from vdd to ref into a diode unit, or a divider with a second array to the rail; the copy unit gives iout."""
    kind, w, l = entry["mos"], entry["w"], entry["l"]
    if kind != "nmos":
        raise TableError(f"{name}: the bias reference is an NMOS diode fed from vdd, not {kind}")
    upper = need(name, entry, "resistor", dict)
    bulk = kit.device(kind)["bulk"]
    lines = [f".subckt {name} vdd ref iout {bulk}"]
    lines += series(kit, name, "ru", "vdd", "ref", bulk, need(name, upper, "w", float), need(name, upper, "l", float), upper.get("segments"))
    if "divider" in entry:
        lower = need(name, entry, "divider", dict)
        lines += series(kit, name, "rl", "ref", bulk, bulk, upper["w"], need(name, lower, "l", float), lower.get("segments"))
    else:
        lines.append(kit.spice_mos("d", "ref", "ref", bulk, bulk, kind, w, l))
    lines.append(kit.spice_mos("c", "iout", "ref", bulk, bulk, kind, w, l))
    return lines


def array(kit, name, entry):
    """Units of several devices of one shape, each device [drain, gate, source, units]; a net on the bulk rail is no port."""
    kind = entry["mos"]
    bulk = kit.device(kind)["bulk"]
    rows = entry.get("rows", 1)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise TableError(f"{name}: rows = {rows!r} is not a count of one or more")
    if "devices" not in entry:
        raise TableError(f"{name}: the table gives no devices")
    devices = entry["devices"]
    if not isinstance(devices, dict) or not devices:
        raise TableError(f"{name}: devices = {devices!r} is not a table of device = [drain, gate, source, units]")
    for device, value in devices.items():
        if not IDENTIFIER.fullmatch(device):
            raise TableError(f"{name}: device name {device!r} is not an identifier")
        nets, units = (value[:3], value[3]) if isinstance(value, list) and len(value) == 4 else ([], None)
        named = len(nets) == 3 and all(isinstance(net, str) and net and not any(c.isspace() for c in net) for net in nets)
        if not named or isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise TableError(f"{name}: device {device} = {value!r} is not [drain, gate, source, units] "
                             f"with net names and a unit count of one or more")
        if units % rows:
            raise TableError(f"{name}: device {device} has {units} units, which {rows} rows can't share evenly")

    # SPICE names are not case sensitive, so d with 11 units and d1 with one would both give xd11
    instances = {}
    for device, value in devices.items():
        for index in range(1, value[3] + 1):
            other = instances.setdefault(f"{device}{index}".lower(), device)
            if other != device:
                raise TableError(f"{name}: devices {other} and {device} both give the instance X{device}{index}")

    nets = list(dict.fromkeys(net for value in devices.values() for net in value[:3] if net != bulk))
    lines = [f".subckt {name} {' '.join(nets + [bulk])}"]
    for device, (drain, gate, source, units) in devices.items():
        for index in range(1, units + 1):
            lines.append(kit.spice_mos(f"{device}{index}", drain, gate, source, bulk, kind, entry["w"], entry["l"]))
    return lines


WRITERS = {"pair": pair, "ring": ring, "mirror": mirror, "resarray": resarray, "caparray": caparray, "channel": channel,
           "bias": bias, "array": array}


def netlist(kit, name, entry):
    primitive = entry.get("primitive")
    if primitive not in WRITERS:
        raise TableError(f"{name}: unknown primitive '{primitive}'")
    if primitive not in ("resarray", "caparray", "channel") and entry.get("mos") not in ("nmos", "pmos"):
        raise TableError(f"{name}: mos must be nmos or pmos, not {entry.get('mos')!r}")
    if primitive != "caparray":
        need(name, entry, "w", float)
        need(name, entry, "l", float)
    lines = WRITERS[primitive](kit, name, entry)
    head = f"* {name}: generated by cells/netlists.py from cells/{kit.name}.toml, do not edit"
    return "\n".join([head, *lines, ".ends", ""])


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        kit = get_kit(argv[1])
        table = tomllib.loads((HERE / f"{kit.name}.toml").read_text())
        out = Path(argv[2]) if len(argv) == 3 else HERE / kit.name
        texts = {name: netlist(kit, name, entry) for name, entry in table["cell"].items()}
    except (KitError, TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"netlists: {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
