"""Hand UGB of the sky130 OTA at tt, gm of one input side over the capacitance at one output, against the ac bench.

    python3 studies/ota/ugb_hand.py VALUES_CSV
"""

import csv
import importlib.util
import math
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "ota_sky130.toml"
BENCH = ROOT / "benches" / "sky130" / "ota_ac.sp"
SCHEMATIC = ROOT / "blocks" / "ota" / "sky130" / "ota.spice"

CELL = "ota"
PORTS = ("inp", "inn", "outp", "outn", "vcm", "vdd", "vss")
CORNER = "tt"
TEMP = 27.0
VDD = 1.8
FIGURE = "ac.ugb_mhz"
SIDE = "inp"
OUTPUT = "outn"

# The folding-node pole and the others past the UGB add 90 deg less the phase margin, so they put the bench
# at least sin(PM) of gm/(2 pi C): 6 % lower at our 70 deg, 18 % at the 55 deg limit. The sense gates, counted
# whole though their sources follow outn, pull the hand figure some 5 % down. 25 % holds both, while a factor
# of 2 or a lost load (12 times the UGB) fails.
TOLERANCE = 0.25

# an output this far from vcm means the common-mode loop did not settle, so the operating point is not the bench's
BALANCE = 0.1

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
TERMINALS = ("d", "g", "s", "b")

# Capacitance at a terminal with the device's other terminals held. ngspice's BSIM4 cdd and cgg leave out
# the overlaps and the drain junction, which it reports apart (checked against an AC run of one device).
TERMINAL_CAPACITANCE = {"d": ("cdd", "capbd", "cgdo"), "g": ("cgg", "cgdo", "cgso", "cgbo")}

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|no such vector")
PRINTED = re.compile(r"^(\S+) = (\S+)$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class HandError(Exception):
    pass


@dataclass
class Device:
    path: tuple
    model: str
    nets: dict

    def probe(self, quantity):
        inner = "m" + self.model.lower()
        return f"@m.{'.'.join(('xdut',) + self.path)}.{inner}[{quantity}]"

    @property
    def name(self):
        return ".".join(self.path)


def number(text):
    """A SPICE number with its suffix (2p, 20u, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise HandError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise HandError(f"{what} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise HandError(f"{what} is {text}")
    return value


# bench load
def bench_load(text):
    """Farads from OUTPUT to ground in the ac deck, outside its control blocks."""
    load, control = 0.0, False
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() in (".control", ".endc"):
            control = words[0].lower() == ".control"
        elif not control and len(words) >= 4 and words[0][0].lower() == "c" and OUTPUT in (words[1].lower(), words[2].lower()):
            if {words[1].lower(), words[2].lower()} != {OUTPUT, "0"}:
                raise HandError(f"{words[0]} runs from {OUTPUT} to another net than ground")
            load += number(words[3])
    if load <= 0:
        raise HandError(f"the bench puts no load on {OUTPUT}")
    return load


# netlist
def cards(path, seen=()):
    """Lines of a netlist with its continuations joined and its includes read in."""
    path = Path(path).resolve()
    if path in seen:
        raise HandError(f"{path.name} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise HandError(f"can't read {path}: {error.strerror}") from None
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            found += cards(path.parent / words[1].strip("\"'"), seen + (path,))
        else:
            found.append(line)
    return found


def subcircuits(lines):
    """{name: (ports, instance lines)} of every .subckt."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def flatten(library, cell, nets, path=()):
    """Every leaf device under cell, its terminals named by top-level nets or by their path."""
    ports, lines = library[cell]
    binding = dict(zip(ports, nets))
    devices = []
    for words in lines:
        if words[0][0].lower() != "x":
            raise HandError(f"{cell} holds {words[0]}, and only subcircuit instances are read")
        positional = [word for word in words[1:] if "=" not in word]
        model, connected = positional[-1].lower(), positional[:-1]
        local = [binding.get(net.lower(), ".".join(path + (net.lower(),))) for net in connected]
        here = path + (words[0].lower(),)
        if model in library:
            if len(connected) != len(library[model][0]):
                raise HandError(f"{'.'.join(here)} gives {len(connected)} nets to {model}, which has {len(library[model][0])}")
            devices += flatten(library, model, local, here)
        elif MOS.fullmatch(model):
            if len(connected) != len(TERMINALS):
                raise HandError(f"{'.'.join(here)} gives {len(connected)} nets to the transistor {model}")
            devices.append(Device(here, model, dict(zip(TERMINALS, local))))
        else:
            devices.append(Device(here, model, dict(enumerate(local))))
    return devices


def side_units(devices):
    units = [device for device in devices if MOS.fullmatch(device.model) and device.nets["g"] == SIDE]
    if not units:
        raise HandError(f"no transistor of the {CELL} has its gate on {SIDE}")
    return units


def output_terminals(devices):
    """[(device, terminal)] on OUTPUT; a device or terminal that the figure can't count fails."""
    found = []
    for device in devices:
        terminals = [terminal for terminal, net in device.nets.items() if net == OUTPUT]
        if not terminals:
            continue
        if not MOS.fullmatch(device.model):
            raise HandError(f"{device.name} ({device.model}) meets {OUTPUT}, and only transistors are counted")
        if len(terminals) > 1:
            raise HandError(f"{device.name} meets {OUTPUT} with {len(terminals)} terminals, which the figure does not sum")
        if terminals[0] not in TERMINAL_CAPACITANCE:
            raise HandError(f"{device.name} meets {OUTPUT} with its {terminals[0]} terminal, which the figure does not count")
        found.append((device, terminals[0]))
    if not found:
        raise HandError(f"no transistor meets {OUTPUT}")
    return found


# models and run
def section(path, name):
    """The cards of a kit library's section with whole paths, the sections that it calls written out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HandError(f"can't read {path}: {error.strerror}") from None
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise HandError(f"{path} has no section {name}")
    lines = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += section(Path(path).parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {Path(path).parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def header():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise HandError("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return section(library, CORNER) + [".option seed=1", f".temp {TEMP:g}", f".param vdd={VDD:g}"]


def readings(log, probes):
    """{probe: value} from the log of the deck; an error line or a missing value fails."""
    if errors := [line.strip() for line in log.split("\n") if ERROR.search(line)]:
        raise HandError(f"ngspice failed: {errors[0][:160]}")
    printed = {}
    for line in log.split("\n"):
        if match := PRINTED.match(line.strip()):
            printed[match[1].lower()] = match[2]
    values = {}
    for probe in probes:
        if probe.lower() not in printed:
            raise HandError(f"ngspice printed no {probe}")
        values[probe] = finite(printed[probe.lower()], probe)
    return values


def bench_steps():
    spec = importlib.util.spec_from_file_location("twostep", ROOT / "benches" / "twostep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# A plain op of the OTA, run here without signoff's ngspice settings, landed where the sinks are off and
# both outputs sit near vdd, so the operating point is taken from the end of the bench's own supply ramp.
def simulate(probes):
    """Values of probes at the ac bench's balanced operating point."""
    twostep, lines = bench_steps(), header()
    try:
        title, circuit, (ramp, _) = twostep.split(BENCH.read_text())
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
            (folder / "header.spice").write_text("\n".join(lines) + "\n")
            head = [title, '.include "header.spice"', *twostep.params(["vod=0"]), f'.include "{SCHEMATIC}"', *circuit]

            twostep.ngspice(folder, "ramp.sp", "\n".join([*head, ".control", *ramp, "wrnodev ramp.ic", ".endc", ".end", ""]))
            start = twostep.solution((folder / "ramp.ic").read_text())
            nodesets = [f".nodeset v({node})={value:.9g}" for node, value in start.items()]

            prints = [f"print {probe}" for probe in probes]
            log = twostep.ngspice(folder, "op.sp", "\n".join([*head, *nodesets, ".control", "op", *prints, ".endc", ".end", ""]))
    except (twostep.BenchError, OSError) as error:
        raise HandError(f"the operating point failed: {error}") from None
    return readings(log, probes)


# hand figure
@dataclass
class Hand:
    gm: float
    units: int
    load: float
    parts: list
    outputs: tuple

    @property
    def capacitance(self):
        return self.load + sum(value for _, value in self.parts)

    @property
    def ugb_mhz(self):
        return hand_ugb(self.gm, self.capacitance) / 1e6


def hand_ugb(gm, capacitance):
    if not gm > 0:
        raise HandError(f"gm of the {SIDE} side is {gm:g} S")
    if not capacitance > 0:
        raise HandError(f"the capacitance at {OUTPUT} is {capacitance:g} F")
    return gm / (2 * math.pi * capacitance)


def balanced(outputs, vcm):
    for name, value in zip(("outp", "outn"), outputs):
        if abs(value - vcm) > BALANCE:
            raise HandError(f"{name} sits at {value:.3f} V, {1e3 * (value - vcm):+.0f} mV from vcm, "
                            f"more than {1e3 * BALANCE:.0f} mV")


def operating_point():
    try:
        load = bench_load(BENCH.read_text())
    except OSError as error:
        raise HandError(f"can't read {BENCH}: {error.strerror}") from None
    devices = flatten(subcircuits(cards(SCHEMATIC)), CELL, PORTS)
    units, terminals = side_units(devices), output_terminals(devices)

    gm_probes = [unit.probe("gm") for unit in units]
    part_probes = [[device.probe(quantity) for quantity in TERMINAL_CAPACITANCE[terminal]] for device, terminal in terminals]
    voltage_probes = ["v(outp)", "v(outn)", "v(vcm)"]
    probes = gm_probes + [probe for group in part_probes for probe in group] + voltage_probes
    values = simulate(probes)

    outputs = (values["v(outp)"], values["v(outn)"])
    balanced(outputs, values["v(vcm)"])
    parts = [(f"{device.name} {terminal}", sum(values[probe] for probe in group))
             for (device, terminal), group in zip(terminals, part_probes)]
    for name, value in parts:
        if value <= 0:
            raise HandError(f"{name} reads {value:g} F at {OUTPUT}")
    return Hand(sum(values[probe] for probe in gm_probes), len(units), load, parts, outputs)


# bench figure
def configuration(path=CONFIG, figure=FIGURE):
    """(names of the rows whose figure is figure, {key: value} of the CORNER corner)."""
    try:
        config = tomllib.loads(Path(path).read_text())
        includes = config.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            extra = tomllib.loads((ROOT / include).read_text())
            for key in ("spec", "corner"):
                config[key] = config.get(key, []) + extra.get(key, [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandError(f"can't read the signoff configuration {path}: {error}") from None
    rows = {row["name"] for row in config.get("spec", []) if row.get("figure") == figure}
    corner = next((entry for entry in config.get("corner", []) if entry.get("name") == CORNER), {})
    if not rows:
        raise HandError(f"no row of {Path(path).name} has the figure {figure}")
    if not {"temp", "vdd"} <= set(corner):
        raise HandError(f"{Path(path).name} has no corner {CORNER} with its temp and vdd")
    return rows, {"temp": float(corner["temp"]), "vdd": float(corner["vdd"])}


def at_point(where, defaults):
    """Whether a values.csv place is CORNER at TEMP and VDD, a key left out standing at the corner's own value."""
    words = where.split()
    if not words or words[0] != CORNER or "sample" in words:
        return False
    point = dict(defaults)
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or key not in point:
            return False
        point[key] = finite(value, f"{key} in '{where}'")
    return math.isclose(point["temp"], TEMP) and math.isclose(point["vdd"], VDD)


def bench_ugb(path, rows, defaults, figure=FIGURE):
    """(value, row names) of the schematic's figure at CORNER, TEMP and VDD in a values.csv."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
            columns = set(table[0]) if table else set()
    except OSError as error:
        raise HandError(f"can't read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise HandError(f"{path} is no CSV: {error}") from None
    if not table:
        raise HandError(f"{path} has no row")
    if missing := {"row", "where", "value", "netlist"} - columns:
        raise HandError(f"{path} has no column {', '.join(sorted(missing))}")

    found = {}
    for line_number, entry in enumerate(table, start=2):
        if None in entry or None in entry.values():
            raise HandError(f"line {line_number} of {path} has {'more' if None in entry else 'fewer'} fields than its header")
        if entry["row"] in rows and entry["netlist"] == "schematic" and at_point(entry["where"], defaults):
            found[entry["row"]] = finite(entry["value"], f"{entry['row']} at {entry['where']} in {path}")
    if not found:
        raise HandError(f"{path} has no {' or '.join(sorted(rows))} row at {CORNER} {TEMP:g} C {VDD:g} V on the schematic")
    if len(set(found.values())) > 1:
        raise HandError(f"{path} gives {figure} at {CORNER} as " + ", ".join(f"{value:g} ({row})" for row, value in found.items()))
    value = next(iter(found.values()))
    if value <= 0:
        raise HandError(f"{path} gives {figure} = {value:g}")
    return value, sorted(found)


def compare(hand_mhz, bench_mhz):
    """hand / bench; a difference of more than TOLERANCE of the bench fails."""
    ratio = hand_mhz / bench_mhz
    if abs(ratio - 1) > TOLERANCE:
        raise HandError(f"the hand UGB {hand_mhz:.4g} MHz is {abs(ratio - 1):.1%} {'above' if ratio > 1 else 'below'} "
                        f"the bench's {bench_mhz:.4g} MHz, more than {TOLERANCE:.0%}")
    return ratio


def report(hand, bench_mhz, rows):
    lines = [f"gm_side    {1e6 * hand.gm:10.2f} uS   ({hand.units} units, gate {SIDE})",
             f"C_out      {1e15 * hand.capacitance:10.1f} fF   (at {OUTPUT})",
             f"  load                  {1e15 * hand.load:8.1f} fF"]
    lines += [f"  {name:<22}{1e15 * value:8.2f} fF" for name, value in hand.parts]
    lines += [f"outp, outn {hand.outputs[0]:.4f} V, {hand.outputs[1]:.4f} V",
              f"hand UGB   {hand.ugb_mhz:10.3f} MHz",
              f"bench UGB  {bench_mhz:10.3f} MHz  ({', '.join(rows)})",
              f"ratio      {hand.ugb_mhz / bench_mhz:10.3f}  (hand / bench, {TOLERANCE:.0%} allowed)"]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        rows, defaults = configuration()
        bench_mhz, found = bench_ugb(argv[1], rows, defaults)
        hand = operating_point()
        print(report(hand, bench_mhz, found))
        compare(hand.ugb_mhz, bench_mhz)
    except HandError as error:
        print(f"ugb_hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
