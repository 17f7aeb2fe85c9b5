"""Units of the sky130 OTA's input pair, PMOS tops and main sinks, held alone at the ac bench's operating point."""

import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ugb_hand  # noqa: E402

twostep = ugb_hand.bench_steps()
HandError = ugb_hand.HandError

# The cascodes, the bias and the CMFB add under 1 % of the differential noise and only common-mode errors,
# so the hand figures count the input pair, the PMOS tops and the main sinks alone.
KINDS = (("pair", "xpair", r"xa\d+", r"xb\d+"),
         ("top", "xptop", r"xta\d+", r"xtb\d+"),
         ("sink", "xsink", r"xa\d+", r"xb\d+"))

BOLTZMANN = 1.380649e-23

# a unit held at the OTA's terminal voltages must draw the OTA's own unit current to this part
HELD_CURRENT = 0.01

SWITCH = re.compile(r"\.param\s+mc_mm_switch\s*=\s*0", re.I)


@dataclass
class Unit:
    kind: str
    device: object
    parameters: list
    count: int
    voltages: dict
    current: float
    gm: float


# schematic
def parameters(library, cell, path):
    """The name=value words of the instance at path under cell, each value a plain number."""
    words = None
    for name in path:
        if cell not in library:
            raise HandError(f"{'.'.join(path)} runs through {cell}, which is no subcircuit of the schematic")
        words = next((line for line in library[cell][1] if line[0].lower() == name), None)
        if words is None:
            raise HandError(f"{cell} has no instance {name}")
        cell = [word for word in words[1:] if "=" not in word][-1].lower()
    found = [word for word in words[1:] if "=" in word]
    for word in found:
        key, _, value = word.partition("=")
        if not key or not value:
            raise HandError(f"{'.'.join(path)} has the parameter '{word}', and only name=value is read")
        ugb_hand.number(value)
    return found


def fingers(devices, instance, pattern):
    return [device for device in devices
            if len(device.path) == 2 and device.path[0] == instance and re.fullmatch(pattern, device.path[1])]


def kinds(library, devices):
    """[(kind, side units, their parameters)] of KINDS; sides of unequal size or units that differ fail."""
    found = []
    for kind, instance, side, other in KINDS:
        ours, theirs = fingers(devices, instance, side), fingers(devices, instance, other)
        if not ours:
            raise HandError(f"the schematic has no {kind} units {instance}.{side}")
        if len(ours) != len(theirs):
            raise HandError(f"the {kind} has {len(ours)} units on one side and {len(theirs)} on the other")
        first = parameters(library, ugb_hand.CELL, ours[0].path)
        for unit in ours[1:]:
            if unit.model != ours[0].model or unit.nets != ours[0].nets or parameters(library, ugb_hand.CELL, unit.path) != first:
                raise HandError(f"{unit.name} differs from {ours[0].name} in its model, nets or parameters")
        found.append((kind, ours, first))
    return found


def net_probe(net):
    return f"v({net})" if net in ugb_hand.PORTS else f"v(xdut.{net})"


# operating point
def operating_point():
    """The units of KINDS at the ac bench's balanced point, at tt, 27 C and 1.8 V."""
    library = ugb_hand.subcircuits(ugb_hand.cards(ugb_hand.SCHEMATIC))
    devices = ugb_hand.flatten(library, ugb_hand.CELL, ugb_hand.PORTS)
    found = kinds(library, devices)
    pair = next(units for kind, units, _ in found if kind == "pair")
    if {unit.name for unit in pair} != {unit.name for unit in ugb_hand.side_units(devices)}:
        raise HandError(f"the pair units on one side are not those with their gate on {ugb_hand.SIDE}")

    balance = ["v(outp)", "v(outn)", "v(vcm)", "v(target)"]
    probes = list(balance)
    for _, units, _ in found:
        probes += [net_probe(net) for net in units[0].nets.values()] + [units[0].probe("id"), units[0].probe("gm")]
    values = ugb_hand.simulate(list(dict.fromkeys(probes)))

    balanced(*(values[probe] for probe in balance))

    result = []
    for kind, units, words in found:
        device = units[0]
        voltages = {terminal: values[net_probe(net)] for terminal, net in device.nets.items()}
        current, gm = abs(values[device.probe("id")]), values[device.probe("gm")]
        if not current > 0 or not gm > 0:
            raise HandError(f"{device.name} draws {current:g} A with gm {gm:g} S, so it is off")
        result.append(Unit(kind, device, words, len(units), voltages, current, gm))
    return result


def balanced(outp, outn, vcm, target):
    """Outputs off vcm, or apart by other than the servo's target, fail."""
    ugb_hand.balanced((outp, outn), vcm)
    error_mv = 1e3 * (outp - outn - target)
    if abs(error_mv) > twostep.VOD_TOLERANCE_MV:
        raise HandError(f"the outputs sit {error_mv:+.2f} mV off the servo's target, "
                        f"more than {twostep.VOD_TOLERANCE_MV:g} mV")


def side_gm(units):
    pair = next(unit for unit in units if unit.kind == "pair")
    return pair.count * pair.gm


# unit decks
def held(unit, tag, copies=1, gate_ac=False):
    """Lines for copies of the unit, each its own instance and drain source, the terminals held at its voltages."""
    volts = {terminal: f"{value:.9g}" for terminal, value in unit.voltages.items()}
    lines = [f"vg_{tag} g_{tag} 0 dc {volts['g']}" + " ac 1" * gate_ac,
             f"vs_{tag} s_{tag} 0 dc {volts['s']}",
             f"vb_{tag} b_{tag} 0 dc {volts['b']}"]
    for index in range(1, copies + 1):
        lines += [f"vd_{tag}_{index} d_{tag}_{index} 0 dc {volts['d']}",
                  f"x_{tag}_{index} d_{tag}_{index} g_{tag} s_{tag} b_{tag} {unit.device.model} {' '.join(unit.parameters)}"]
    return lines


def drain(tag, index=1):
    return f"i(vd_{tag}_{index})"


def mismatch(header):
    """The kit's header with its mismatch switch turned on."""
    switches = [index for index, line in enumerate(header) if SWITCH.fullmatch(line.strip())]
    if len(switches) != 1:
        raise HandError(f"the kit's {ugb_hand.CORNER} section sets MC_MM_SWITCH=0 {len(switches)} times, not once")
    lines = list(header)
    lines[switches[0]] = ".param MC_MM_SWITCH=1"
    return lines


def simulate(title, header, circuit, control, probes):
    """Values of probes printed by one deck run in a folder of its own."""
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text("\n".join(ugb_hand.SPICEINIT) + "\n")
        (folder / "header.spice").write_text("\n".join(header) + "\n")
        text = "\n".join([title, '.include "header.spice"', *circuit, ".control", *control, ".endc", ".end", ""])
        try:
            log = twostep.ngspice(folder, "unit.sp", text)
        except (twostep.BenchError, OSError) as error:
            raise HandError(f"the unit deck failed: {error}") from None
    return ugb_hand.readings(log, probes)


def same_point(unit, current):
    """A held unit that draws another current than the OTA's unit fails."""
    if not math.isfinite(current) or abs(abs(current) / unit.current - 1) > HELD_CURRENT:
        raise HandError(f"the held {unit.kind} unit draws {abs(current):.4g} A, the OTA's {unit.device.name} "
                        f"{unit.current:.4g} A, more than {HELD_CURRENT:.0%} apart")


# hand combination
def input_referred(gm_side, parts):
    """Input-referred deviation of two equal sides, each with count units of variance per unit in parts."""
    if not gm_side > 0:
        raise HandError(f"gm of the {ugb_hand.SIDE} side is {gm_side:g} S")
    for count, variance in parts:
        if count < 1 or not math.isfinite(variance) or variance < 0:
            raise HandError(f"a part of {count} units of variance {variance:g}")
    return math.sqrt(2 * sum(count * variance for count, variance in parts)) / gm_side


def thermal_gamma(density, gm):
    """S_I / (4 k T gm) at the bench's temperature."""
    return density / (4 * BOLTZMANN * (ugb_hand.TEMP + 273.15) * gm)


def compare(value, reference, tolerance, names, unit):
    """value / reference; value further than tolerance of the reference fails. names are the two figures' names."""
    ratio = value / reference
    if abs(ratio - 1) > tolerance:
        raise HandError(f"{names[0]} {value:.4g} {unit} is {abs(ratio - 1):.1%} {'above' if ratio > 1 else 'below'} "
                        f"{names[1]} {reference:.4g} {unit}, more than {tolerance:.0%}")
    return ratio
