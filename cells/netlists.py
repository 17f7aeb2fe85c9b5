"""Types out the primitive schematics cells/<kit>/<cell>.spice from the cell table cells/<kit>.toml.

The layout code never writes these. Each device finger is its own instance, since LVS merges
parallel fingers and a mismatch sample then draws each finger apart.

    python3 cells/netlists.py KIT [OUT]     (OUT defaults to cells/KIT)
"""

import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from tandemcells.kits import KitError, get_kit  # noqa: E402


class TableError(ValueError):
    pass


def need(name, entry, key, kind):
    if key not in entry:
        raise TableError(f"{name}: the table gives no {key}")
    if not isinstance(entry[key], kind) or isinstance(entry[key], bool):
        raise TableError(f"{name}: {key} = {entry[key]!r} is not a {kind.__name__}")
    return entry[key]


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


def mirror(kit, name, entry):
    """Mirror units xr and xo under their cascodes; the mirror gates are the input, as in a low-voltage cascode."""
    kind, ratio, units = entry["mos"], need(name, entry, "ratio", int), need(name, entry, "units", int)
    diode = entry.get("diode", False)
    bulk = kit.device(kind)["bulk"]
    ports, net = ties(name, entry, ["in", "out", "vc", "s"] + (["bd"] if diode else []), bulk)
    w, l = entry["w"], entry["l"]
    lines = [f".subckt {name} {' '.join(ports)} {bulk}"]
    for owner, count, drain, output in (("r", units, "xr", "in"), ("o", ratio * units, "xo", "out")):
        for index in range(1, count + 1):
            lines.append(kit.spice_mos(f"{owner}{index}", drain, net["in"], net["s"], bulk, kind, w, l))
        for index in range(1, count + 1):
            lines.append(kit.spice_mos(f"{owner}c{index}", net[output], net["vc"], drain, bulk, kind, w, l))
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


WRITERS = {"pair": pair, "ring": ring, "mirror": mirror, "resarray": resarray, "bias": bias}


def netlist(kit, name, entry):
    primitive = entry.get("primitive")
    if primitive not in WRITERS:
        raise TableError(f"{name}: unknown primitive '{primitive}'")
    if primitive != "resarray" and entry.get("mos") not in ("nmos", "pmos"):
        raise TableError(f"{name}: mos must be nmos or pmos, not {entry.get('mos')!r}")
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
