"""Own check: the bias diode of a block has the length and finger width of its input pair and of every copy of its current."""

import importlib.util
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import table
from ..draw import ParameterError
from ..kits import KitError, get_kit
from .common import Failure, first_line

USAGE = "usage: python3 -m tandemcells.checks.tracking KIT SCHEMATIC [CELL_TABLE]"
RAILS = ("vdd", "vss")
TERMINALS = {"nmos": 4, "pmos": 4, "resistor": 3, "capacitor": 2}


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str


@dataclass(frozen=True)
class Device:
    name: str           # Xinstance/finger
    instance: str
    kind: str           # nmos, pmos, resistor or capacitor
    nets: tuple         # drain, gate, source, bulk for MOS
    w: float = math.nan
    l: float = math.nan


def statements(path, text):
    """The lines of a SPICE file with their continuations joined, as (line number, text), comments left out."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise Failure(f"{path}:{number}: a continuation line with no line before it")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:]}")
        else:
            joined.append((number, line))
    return joined


def read_schematic(path):
    """The ports of the one .subckt of a schematic and its instances."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no schematic {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{path} is not a readable schematic: {first_line(error)}") from None

    name, ports, instances, inside = None, [], [], False
    for number, line in statements(path, text):
        words = line.split()
        head, where = words[0].lower(), f"{path}:{number}"
        if head == ".include" and not inside:
            continue
        if head == ".subckt":
            if name is not None:
                raise Failure(f"{where}: a second .subckt, the check reads one")
            if len(words) < 2 or any("=" in word or word.lower() == "params:" for word in words[1:]):
                raise Failure(f"{where}: can't read the .subckt line '{line}'")
            name, ports, inside = words[1], [word.lower() for word in words[2:]], True
            continue
        if head == ".ends" and inside:
            inside = False
            continue
        if head.startswith("x") and inside and len(words) >= 2:
            if parameters := [word for word in words if "=" in word]:
                raise Failure(f"{where}: instance {words[0]} takes {' '.join(parameters)}, the check refuses instance parameters")
            instances.append(Instance(words[0], tuple(word.lower() for word in words[1:-1]), words[-1].lower()))
            continue
        if head.startswith("x") and not inside:
            raise Failure(f"{where}: instance {words[0]} outside a .subckt")
        raise Failure(f"{where}: can't read '{line}'")

    if name is None:
        raise Failure(f"{path} holds no .subckt")
    if inside:
        raise Failure(f"{path}: .subckt {name} has no .ends")
    if not instances:
        raise Failure(f"{path}: .subckt {name} holds no instances")
    seen = {}
    for instance in instances:
        if instance.name.lower() in seen:
            raise Failure(f"{path}: two instances named {seen[instance.name.lower()]} and {instance.name}")
        seen[instance.name.lower()] = instance.name
    return ports, instances


def read_cells(kit, path):
    try:
        cells = table.read(kit, path)
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{path} is not a readable cell table: {first_line(error)}") from None
    if not isinstance(cells, dict):
        raise Failure(f"{path}: cell is not a table of cells")
    return cells


def load_writer(table_path):
    """cells/netlists.py, the script beside the table that types out each cell's netlist."""
    path = Path(table_path).with_name("netlists.py")
    if not path.is_file():
        raise Failure(f"no netlist writer {path} beside the cell table")
    spec = importlib.util.spec_from_file_location("cell_netlists", path)
    module = importlib.util.module_from_spec(spec)

    # the script puts the project on sys.path for itself, which we take back once it is loaded
    saved = list(sys.path)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise Failure(f"{path} does not load: {type(error).__name__}: {first_line(error)}") from None
    finally:
        sys.path[:] = saved
    if not callable(getattr(module, "netlist", None)):
        raise Failure(f"{path} has no netlist(kit, name, entry)")
    return module


def microns(text, where):
    """A w or l value of a generated line in um, as the kits write it (4 on sky130, 4u on sg13g2)."""
    number = text[:-1] if text.lower().endswith("u") else text
    try:
        value = float(number)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise Failure(f"{where}: can't read the size {text}")
    return value


def expand(kit, writer, cells, instance, netlists):
    """The devices of one instance, its cell's ports mapped onto the instance's nets."""
    if instance.cell not in cells:
        raise Failure(f"{instance.name}: unknown cell {instance.cell}, the table has none of that name")
    if instance.cell not in netlists:
        try:
            netlists[instance.cell] = writer.netlist(kit, instance.cell, cells[instance.cell])
        except (getattr(writer, "TableError", KitError), KitError) as error:
            raise Failure(first_line(error)) from None
        except Exception as error:
            raise Failure(f"{instance.cell}: the netlist writer fails with {type(error).__name__}: {first_line(error)}") from None
    lines = [line.split() for line in netlists[instance.cell].splitlines() if line.strip() and not line.startswith("*")]
    if len(lines) < 2 or lines[0][0].lower() != ".subckt" or lines[-1][0].lower() != ".ends":
        raise Failure(f"{instance.cell}: the netlist writer gives no .subckt")

    ports = [word.lower() for word in lines[0][2:]]
    if len(instance.nets) != len(ports):
        raise Failure(f"{instance.name} gives {len(instance.nets)} nets, cell {instance.cell} has "
                      f"{len(ports)} ports ({' '.join(ports)})")
    outside = dict(zip(ports, instance.nets))

    kinds = {kit.device(kind)["model"]: kind for kind in ("nmos", "pmos")}
    kinds[kit.resistor["model"]] = "resistor"
    kinds[kit.mim["model"]] = "capacitor"
    devices = []
    for words in lines[1:-1]:
        name = f"{instance.name}/{words[0][1:]}"
        nets = [word.lower() for word in words[1:] if "=" not in word]
        model = nets.pop() if nets else None
        kind = kinds.get(model)
        if not words[0].lower().startswith("x") or kind is None or len(nets) != TERMINALS[kind]:
            raise Failure(f"{instance.cell}: can't read the generated line '{' '.join(words)}'")
        nets = tuple(outside.get(net, f"{instance.name}/{net}") for net in nets)
        if kind in ("nmos", "pmos"):
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise Failure(f"{name}: the generated line gives no w or l")
            devices.append(Device(name, instance.name, kind, nets, microns(sizes["w"], name), microns(sizes["l"], name)))
        else:
            devices.append(Device(name, instance.name, kind, nets))
    return devices


def judge(kit, ports, instances, cells, devices):
    """The pass line, or a Failure at the first fault."""
    if missing := [rail for rail in RAILS if rail not in ports]:
        raise Failure(f"the .subckt has no {' or '.join(missing)} port")
    mos = [device for device in devices if device.kind in ("nmos", "pmos")]

    # reference net
    ends = {net for device in devices if device.kind == "resistor" for net in device.nets[:2]}
    gates = {device.nets[1] for device in mos}
    joined = sorted((ends & gates) - set(RAILS))
    if not joined:
        raise Failure("no net joins a resistor to a MOS gate, so the schematic has no bias diode")
    if len(joined) > 1:
        raise Failure(f"nets {', '.join(joined)} each join a resistor to a MOS gate, the check takes one reference net")
    reference = joined[0]

    # bias diode
    diode = [device for device in mos if device.nets[0] == reference]
    if not diode:
        raise Failure(f"no MOS device draws current from the reference net {reference}, so the schematic has no bias diode")
    for device in diode:
        rail = kit.device(device.kind)["bulk"]
        if device.nets[2] != rail:
            raise Failure(f"the bias diode is cascoded: {device.name} takes {reference} to {device.nets[2]}, not to {rail}")
    for device in diode:
        if device.nets[1] != reference:
            raise Failure(f"{device.name} draws from {reference} with its gate on {device.nets[1]}, so it is no diode")
    kind = diode[0].kind
    if any(device.kind != kind for device in diode):
        raise Failure(f"the bias diode on {reference} mixes nmos and pmos devices")
    holders = list(dict.fromkeys(device.instance for device in diode))
    if len(holders) > 1:
        raise Failure(f"the bias diode is spread over {', '.join(holders)}, it must be one instance")
    holder = holders[0]
    names = {device.name for device in diode}
    if others := [device for device in devices if device.instance == holder and device.name not in names]:
        raise Failure(f"{holder} holds the bias diode and {len(others)} other devices ({others[0].name} first), "
                      f"the diode must be an instance of its own")

    # pair and copies
    pairs = [instance.name for instance in instances if cells[instance.cell].get("primitive") == "pair"]
    if not pairs:
        raise Failure('no input pair, no instance is of a cell with primitive = "pair"')
    pair = [device for device in mos if device.instance in pairs]
    if not pair:
        raise Failure(f"the input pair {', '.join(pairs)} holds no MOS device")
    copies = [device for device in mos if device.kind == kind and device.nets[1] == reference and device.name not in names]
    if not copies:
        raise Failure(f"nothing copies the bias diode {holder}, no {kind} device has its gate on {reference}")

    # A hundredth of the grid, so a size one grid step off either way fails.
    tolerance = kit.grid / 100
    first = diode[0]
    compared = [("diode finger", device) for device in diode[1:]] + [("pair device", device) for device in pair] \
        + [("copy", device) for device in copies]
    for role, device in compared:
        for size in ("l", "w"):
            ours, theirs = getattr(first, size), getattr(device, size)
            if abs(ours - theirs) > tolerance:
                raise Failure(f"bias diode {first.name} has {size} = {ours:g} um, {role} {device.name} has {size} = {theirs:g} um")

    copied = ", ".join(dict.fromkeys(device.instance for device in copies))
    return (f"tracking: pass bias diode {holder}, {len(diode)} fingers at w = {first.w:g} um, l = {first.l:g} um, "
            f"equal to the pair {', '.join(pairs)} and {len(copies)} copies ({copied})")


def check(kit, schematic, table_path=None):
    """Returns (ok, line)."""
    try:
        kit = get_kit(kit)
        table_path = Path(table_path or Path("cells") / f"{kit.name}.toml")
        cells = read_cells(kit, table_path)
        ports, instances = read_schematic(schematic)
        writer = load_writer(table_path)
        netlists = {}
        devices = [device for instance in instances for device in expand(kit, writer, cells, instance, netlists)]
        return True, judge(kit, ports, instances, cells, devices)
    except (KitError, ParameterError, Failure) as error:
        return False, f"tracking: FAIL {first_line(error)}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    ok, line = check(*argv)
    print(line, file=sys.stdout if ok else sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
