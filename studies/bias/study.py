"""The tracking bias against its divider peer over the corners, from the values of two signoff runs.

    python3 studies/bias/study.py --label sky130=TEXT --label sg13g2=TEXT [--sky130 CSV] [--sg13g2 CSV] [--out MD] [--plot SVG]
"""

import argparse
import csv
import dataclasses
import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))

import gm_id  # noqa: E402
from tandemcells.kits import get_kit  # noqa: E402

NOMINAL = {"sky130": 1.8, "sg13g2": 1.2}
CONFIG = {"sky130": "prims_sky130", "sg13g2": "prims_sg13g2"}
HEADER = ["row", "where", "value", "unit", "netlist"]
CELLS = ("track", "divider")
QUANTITIES = ("iout", "gm")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# the configurations run these two at every temperature and supply, so they stand for the passive corners
PASSIVES = {"ss_hot": "ss_rhigh", "ff_cold": "ff_rlow"}
ORDER = (*PROCESSES, *PASSIVES)
TEMPERATURES = (-40, 27, 125)
WINDOW = (0.7, 1.3)
# the bench's gm at tt may differ this much from the current times the bare unit's gm/Id
HAND_TOLERANCE = 0.15


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{PASSIVES.get(self.corner, self.corner)}, {self.temp:g} C, {self.vdd:g} V"


def read_values(path):
    """{row: {Point: value}} of the rows whose where names a corner, a temperature and a supply."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"can't read {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != HEADER:
        raise StudyError(f"{path} is no values file of signoff: its first line must be {','.join(HEADER)}")
    found = {}
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(HEADER):
            raise StudyError(f"{path} line {number} has {len(fields)} fields, not {len(HEADER)}")
        row, where, value = fields[:3]
        try:
            value = float(value)
        except ValueError:
            raise StudyError(f"{path} line {number}: the value '{value}' is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{path} line {number}: the value of {row} is {value}")
        point = parse_where(where)
        if point is None:
            continue
        if point in found.setdefault(row, {}):
            raise StudyError(f"{path} line {number}: {row} at {where} is given twice")
        found[row][point] = value
    return found


def parse_where(where):
    """The Point of 'corner temp=T vdd=V', or None for a where without both conditions."""
    corner, *changes = where.split()
    conditions = {}
    for change in changes:
        name, _, value = change.partition("=")
        try:
            conditions[name] = float(value)
        except ValueError:
            return None
    if set(conditions) != {"temp", "vdd"}:
        return None
    return Point(corner, conditions["temp"], conditions["vdd"])


def figure(values, kit, row):
    """The row's values at every corner, temperature and supply, with its value at tt, 27 C, nominal supply."""
    if row not in values:
        raise StudyError(f"the {kit} values have no row {row}")
    points = values[row]
    typical = Point("tt", 27, NOMINAL[kit])
    if typical not in points:
        raise StudyError(f"the {kit} row {row} has no value at {typical}")
    supplies = [round(NOMINAL[kit] * scale, 6) for scale in (0.9, 1.0, 1.1)]
    wanted = [Point(corner, temp, vdd) for corner in ORDER for temp in TEMPERATURES for vdd in supplies]
    if missing := [str(point) for point in wanted if point not in points]:
        raise StudyError(f"the {kit} row {row} lacks {len(missing)} of its {len(wanted)} points, first {missing[0]}")
    return {point: points[point] for point in wanted}, points[typical]


def extremes(points, typical, chosen=None):
    """(smallest, where), (largest, where) of the values over typical, among the points that chosen admits."""
    ratios = [(value / typical, point) for point, value in points.items() if chosen is None or chosen(point)]
    if not ratios:
        raise StudyError("no point to compare")
    smallest = min(ratios, key=lambda pair: pair[0])
    largest = max(ratios, key=lambda pair: pair[0])
    return smallest, largest


def in_spread_set(kit):
    """The points of the UGB spread: the five transistor corners with typical passives, over temperature, at the nominal supply."""
    return lambda point: point.corner in PROCESSES and point.vdd == NOMINAL[kit]


@dataclasses.dataclass
class Kit:
    name: str
    label: str  # "RUN, what was run"
    shape: dict
    plain: dict  # (cell, quantity) -> (points, typical)
    reference: tuple = None  # (points, typical) of the array's current into the diode
    tc: dict = dataclasses.field(default_factory=dict)
    hand: tuple = None  # (gate volts, gm/Id, hand gm in uS)

    @property
    def run(self):
        return self.label.split(",")[0].strip()


def load(kit, path, label, hand=True):
    values = read_values(path)
    plain = {(cell, quantity): figure(values, kit, f"{cell}_{quantity}") for cell in CELLS for quantity in QUANTITIES}
    tc = {}
    if kit == "sky130":
        tc = {(cell, quantity): figure(values, kit, f"{cell}_{quantity}_tc") for cell in CELLS for quantity in QUANTITIES}
    found = Kit(kit, label, unit_shape(kit), plain, figure(values, kit, "track_ref"), tc)
    if hand:
        deck = Path(path).parent / "bias" / f"tt_temp_27_vdd_{NOMINAL[kit]:g}" / "run.sp"
        current = plain[("track", "iout")][1]
        try:
            gate, gm_per_amp = gm_id.at_current(gm_id.sweep(kit, gm_id.header(deck), found.shape["w"], found.shape["l"]), current * 1e-6)
        except gm_id.ProbeError as error:
            raise StudyError(f"{kit}: {error}") from None
        found.hand = (gate, gm_per_amp, hand_check(kit, current, plain[("track", "gm")][1], gm_per_amp))
    return found


def hand_check(kit, current, gm, gm_per_amp):
    """The hand gm in uS, current in uA times gm/Id; fails where the bench's gm is further off than HAND_TOLERANCE."""
    hand = current * gm_per_amp
    if not abs(gm / hand - 1) <= HAND_TOLERANCE:
        raise StudyError(f"{kit}: the bench's gm at tt, {gm:.4g} uS, is {gm / hand:.3f} of the hand figure {hand:.4g} uS "
                         f"({current:.4g} uA at {gm_per_amp:.4g} per V)")
    return hand


def unit_shape(kit):
    """Finger width, length and the resistor of bias_track from the cell table."""
    path = ROOT / "cells" / f"{kit}.toml"
    try:
        entry = tomllib.loads(path.read_text())["cell"]["bias_track"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path} gives no bias_track: {error}") from None
    return entry


def ratio(value):
    return f"{value:.3f}"


def summary(kit, table):
    lines = [f"| cell | figure | at tt, 27 C | smallest / tt | largest / tt | spread set, smallest / tt | spread set, largest / tt | in {WINDOW[0]} to {WINDOW[1]} |",
             "|---|---|---|---|---|---|---|---|"]
    for cell in CELLS:
        for quantity in QUANTITIES:
            points, typical = table[(cell, quantity)]
            (low, low_at), (high, high_at) = extremes(points, typical)
            (set_low, set_low_at), (set_high, set_high_at) = extremes(points, typical, in_spread_set(kit.name))
            unit = "uA" if quantity == "iout" else "uS"
            window = WINDOW[0] <= set_low and set_high <= WINDOW[1]
            lines.append(f"| {cell} | {'current' if quantity == 'iout' else 'gm'} | {typical:.3g} {unit} | {ratio(low)} ({low_at}) | {ratio(high)} ({high_at}) "
                         f"| {ratio(set_low)} ({set_low_at}) | {ratio(set_high)} ({set_high_at}) | {'yes' if window else 'no'} |")
    return lines


def full_table(kit, table):
    lines = ["| corner | temp (C) | vdd (V) | track current (uA) | / tt | track gm (uS) | / tt | divider current (uA) | / tt | divider gm (uS) | / tt |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in table[("track", "iout")][0]:
        cells = []
        for cell in CELLS:
            for quantity in QUANTITIES:
                points, typical = table[(cell, quantity)]
                cells += [f"{points[point]:.3g}", ratio(points[point] / typical)]
        lines.append(f"| {PASSIVES.get(point.corner, point.corner)} | {point.temp:g} | {point.vdd:g} | " + " | ".join(cells) + " |")
    return lines


def verdict(kit, table):
    """Whether each cell keeps gm inside the window over the spread set, in a sentence."""
    kept = {}
    for cell in CELLS:
        points, typical = table[(cell, "gm")]
        (low, _), (high, _) = extremes(points, typical, in_spread_set(kit.name))
        kept[cell] = (WINDOW[0] <= low and high <= WINDOW[1], low, high)
    words = []
    for cell in CELLS:
        ok, low, high = kept[cell]
        name = "tracking cell" if cell == "track" else "divider"
        words.append(f"the {name} {'keeps' if ok else 'does not keep'} gm within the window ({low:.3f} to {high:.3f} of typical)")
    return words[0][0].upper() + words[0][1:] + ", and " + words[1] + "."


def document(kits, plot):
    lines = [
        "# Bias study", "",
        "Every current of the OTA is a copy of one reference, a resistor array from `vdd` into a diode-connected NMOS unit of the OTA's own "
        "unit shape (Bias That Follows the Process, section Hints). The diode's gate voltage moves with the threshold voltage, so the reference "
        "holds the unit near one current density at every corner and the gm of each copy follows the process. The cell `bias_track` holds that "
        "array and diode and one copy unit, whose drain is the pin `iout`. Its peer `bias_divider` is where the same document starts (section "
        "Examples): the same array and copy unit, with the diode replaced by a second array to `vss`, so the copy's gate sits at a fixed fraction "
        "of the supply. The divider is tuned so that both cells deliver the same current at tt, 27 C and the nominal supply.",
        "",
        "## Unit shape and reference current",
        "",
        "| kit | unit W x L (um) | array from vdd | diode current at tt (uA) | copy current at tt (uA) | copy gm at tt (uS) | gm/Id (1/V) | units for 500 uS |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for kit in kits:
        current, gm = kit.plain[("track", "iout")][1], kit.plain[("track", "gm")][1]
        resistor = kit.shape["resistor"]
        lines.append(f"| {kit.name} | {kit.shape['w']:g} x {kit.shape['l']:g} | {resistor['segments']} x {resistor['w']:g} x {resistor['l']:g} um, "
                     f"{array_kohm(kit.name, resistor):.0f} kohm by hand | {kit.reference[1]:.3g} | {current:.3g} | {gm:.3g} | {gm / current:.1f} "
                     f"| {units_for(gm, 500)} |")
    lines += [
        "",
        "The currents and gm are from " + " and ".join(f"run {kit.run} on {kit.name}" for kit in kits) + ".",
        "",
        "Both kits use W = 2.5 um, the finger of the mirrors, which is wide enough for the five straps of a mirror row with its bias "
        "diode (2.01 um on sky130, 2.29 um on sg13g2). The length is the one at which the plan's folded-cascode probes met their gain rows, 1 um on sky130 (single-finger units, "
        "which the sky130 models simulate where some multi-finger shapes stop) and 2 um on sg13g2. Every NMOS unit of the OTA takes this shape.",
        "",
        "The reference is one unit's current, so every current of the OTA is a whole number of units and the reference branch costs one unit. "
        "The unit then runs in moderate inversion, where gm per current is high and the gate voltage low. An input device of 500 uS "
        "(35 MHz into 2.3 pF) takes the number of units in the last column.",
        "",
        "The copy's drain sits higher than the diode's, so the copy carries more than the diode: "
        + " and ".join(f"{kit.plain[('track', 'iout')][1] / kit.reference[1]:.2f} times at tt on {kit.name} (run {kit.run})" for kit in kits)
        + ". A copy in the OTA carries the diode's current only where a cascode holds its drain near the diode's gate voltage.",
        "",
        "The `bias` bench holds the copy drain at the OTA's folding-node voltage (0.3 V under `vdd` on sky130, 0.25 V on sg13g2) and prints the "
        "copy current, and its gm from a small-signal run with an AC current into the gate node. Its stretch rows run at the five transistor "
        "corners with typical passives and at the two passive corners, each at -40, 27 and 125 C and at the nominal supply and 10 % either side. "
        "The passive corners are the configurations' `ss_hot` and `ff_cold` with the temperature and supply that each row sets, so they stand "
        "for ss_rhigh and ff_rlow here.",
        "",
        "## Results",
        "",
        "The spread set is that of the OTA's UGB spread goal: the five transistor corners with typical passives over temperature, at the "
        f"nominal supply. The goal holds the UGB within {WINDOW[0]} and {WINDOW[1]} of its typical value, and the UGB follows the gm of the "
        "input devices, which run at the current density of the copy. The tables give the smallest and largest value of each figure over "
        "its value at tt, 27 C and the nominal supply, over all 63 points and over the spread set.",
        "",
    ]
    for kit in kits:
        lines += [f"On {kit.name} (run {kit.run}), {lower_first(verdict(kit, kit.plain))} {cause(kit, kit.plain)}", ""]
        lines += summary(kit, kit.plain) + [""]
        if kit.tc:
            lines += [f"With the res_xhigh_po coefficient applied (run {kit.run}), {lower_first(verdict(kit, kit.tc))} {cause(kit, kit.tc)}", ""]
            lines += summary(kit, kit.tc) + [""]
    lines += [f"![gm over the corners, both cells and kits]({plot})", "",
              "The plot gives the gm of both cells over its typical value at every point, grouped by corner, with the window of the UGB spread "
              "shaded. On sky130 the tracking cell is also shown with the resistor coefficient applied.", ""]
    lines += [
        "## Hand check of gm", "",
        "One bare unit of the copy's shape, with its drain at the bench's voltage, is swept in gate voltage with the models of the tt run. "
        "Where it carries the copy's current, its gm/Id is the slope of ln Id over 10 mV, and the current times that gm/Id is the hand "
        f"figure of gm. The study fails where the bench's gm differs from it by more than {HAND_TOLERANCE * 100:.0f} %.", "",
        "| kit | copy current at tt (uA) | unit's gate voltage (V) | gm/Id (1/V) | hand gm (uS) | bench gm (uS) | bench / hand |",
        "|---|---|---|---|---|---|---|",
    ]
    for kit in kits:
        current, gm = kit.plain[("track", "iout")][1], kit.plain[("track", "gm")][1]
        gate, gm_per_amp, hand = kit.hand
        lines.append(f"| {kit.name} | {current:.4g} | {gate:.4f} | {gm_per_amp:.2f} | {hand:.4g} | {gm:.4g} | {gm / hand:.3f} |")
    lines += ["", "## Every corner", ""]
    for kit in kits:
        lines += [f"### {kit.name}", "", f"From run {kit.run}.", ""] + full_table(kit, kit.plain) + [""]
        if kit.tc:
            lines += [f"### {kit.name} with the res_xhigh_po coefficient", "",
                      "ngspice drops the temperature coefficient of the res_xhigh_po body, so the `bias_tc` bench reruns the `bias` deck on a copy "
                      "of the extracted cells in which every body carries tc1 = -1.47e-3 - 5e-7 x rs per K (rs the corner's sheet resistance) and "
                      "tc2 = 2.7e-6 per K2 about 25 C, applied by scaling each body's length at the run's temperature. The divider keeps its "
                      "ratio, so its copy current hardly moves, while the tracking cell's array falls with temperature and its current rises.",
                      "", f"From run {kit.run}.", ""] + full_table(kit, kit.tc) + [""]
    lines += ["## Runs", "", "| run | what was run |", "|---|---|"]
    for kit in kits:
        lines.append(f"| {kit.run} | {kit.label.partition(',')[2].strip() or kit.name} |")
    lines += ["", "This file is written by `studies/bias/study.py` from the values of the signoff runs above."]
    return "\n".join(lines) + "\n"


def lower_first(text):
    return text[0].lower() + text[1:]


def cause(kit, table):
    """Whether the tracking cell's gm spread comes from its current or from gm/Id, over the spread set."""
    chosen = in_spread_set(kit.name)
    (current_low, _), (current_high, _) = extremes(*table[("track", "iout")], chosen)
    (gm_low, _), (gm_high, _) = extremes(*table[("track", "gm")], chosen)
    return (f"Over the spread set the tracking cell's current stays within {current_low:.3f} to {current_high:.3f} of typical "
            f"while its gm spans {gm_low:.3f} to {gm_high:.3f}.")


def array_kohm(kit, resistor):
    return resistor["segments"] * get_kit(kit).segment_ohm(resistor["w"], resistor["l"]) / 1000


def units_for(gm, target):
    return math.ceil(target / gm)


def svg(kits, path):
    """gm over typical at every point, one panel for each kit."""
    width, panel, top, left, right = 860, 260, 30, 50, 230
    height = top + len(kits) * (panel + 40)
    per_group = len(TEMPERATURES) * 3
    count = len(ORDER) * per_group
    scale_x = (width - left - right) / count
    ceiling = max(2.0, *(value / typical for kit in kits for table in (kit.plain, kit.tc) for key, (points, typical) in table.items()
                        if key[1] == "gm" for value in points.values()))
    ceiling = math.ceil(ceiling * 2) / 2
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
             "<!-- written by studies/bias/study.py from the values of the signoff runs -->",
             f'<rect width="{width}" height="{height}" fill="white"/>']
    series = [("track", "plain", "#1f4e9c", "circle", "tracking"), ("divider", "plain", "#c0392b", "square", "divider"),
              ("track", "tc", "#2e8b57", "triangle", "tracking, res_xhigh_po coefficient")]
    for index, kit in enumerate(kits):
        y0 = top + index * (panel + 40)

        def y(value):
            return y0 + panel - value / ceiling * panel

        parts.append(f'<text x="{left}" y="{y0 - 10}" font-size="13">{kit.name}: copy gm over its value at tt, 27 C, {NOMINAL[kit.name]:g} V</text>')
        parts.append(f'<rect x="{left}" y="{y(WINDOW[1]):.1f}" width="{count * scale_x:.1f}" height="{y(WINDOW[0]) - y(WINDOW[1]):.1f}" fill="#e8f0e8"/>')
        for tick in [step / 2 for step in range(int(ceiling * 2) + 1)]:
            parts.append(f'<line x1="{left}" x2="{left + count * scale_x:.1f}" y1="{y(tick):.1f}" y2="{y(tick):.1f}" stroke="#ddd"/>')
            parts.append(f'<text x="{left - 6}" y="{y(tick) + 4:.1f}" text-anchor="end">{tick:g}</text>')
        for group, corner in enumerate(ORDER):
            x = left + group * per_group * scale_x
            parts.append(f'<line x1="{x:.1f}" x2="{x:.1f}" y1="{y0}" y2="{y0 + panel}" stroke="#999"/>')
            parts.append(f'<text x="{x + per_group * scale_x / 2:.1f}" y="{y0 + panel + 14}" text-anchor="middle">{PASSIVES.get(corner, corner)}</text>')
        parts.append(f'<rect x="{left}" y="{y0}" width="{count * scale_x:.1f}" height="{panel}" fill="none" stroke="black"/>')
        for cell, which, colour, shape, name in series:
            table = kit.plain if which == "plain" else kit.tc
            if not table:
                continue
            points, typical = table[(cell, "gm")]
            for position, (point, value) in enumerate(points.items()):
                x = left + (position + 0.5) * scale_x
                parts.append(marker(shape, x, y(min(value / typical, ceiling)), colour))
        legend = [entry for entry in series if entry[1] == "plain" or kit.tc]
        for row, (cell, which, colour, shape, name) in enumerate(legend):
            x, ly = width - right + 12, y0 + 14 + row * 18
            parts.append(marker(shape, x, ly - 4, colour))
            parts.append(f'<text x="{x + 10}" y="{ly}">{name}</text>')
        below = y0 + 14 + len(legend) * 18
        parts.append(f'<rect x="{width - right + 8}" y="{below - 8}" width="9" height="9" fill="#e8f0e8"/>')
        parts.append(f'<text x="{width - right + 22}" y="{below}">UGB spread window</text>')
        parts.append(f'<text x="{width - right + 12}" y="{below + 24}">within each corner:</text>')
        parts.append(f'<text x="{width - right + 12}" y="{below + 38}">-40, 27, 125 C,</text>')
        parts.append(f'<text x="{width - right + 12}" y="{below + 52}">each at 0.9, 1, 1.1 vdd</text>')
    parts.append("</svg>")
    Path(path).write_text("\n".join(parts) + "\n")


def marker(shape, x, y, colour):
    if shape == "circle":
        return f'<circle cx="{x:.1f}" cy="{y:.1f}" r="2.6" fill="{colour}"/>'
    if shape == "square":
        return f'<rect x="{x - 2.4:.1f}" y="{y - 2.4:.1f}" width="4.8" height="4.8" fill="{colour}"/>'
    return f'<path d="M{x:.1f} {y - 3:.1f} L{x + 3:.1f} {y + 2.5:.1f} L{x - 3:.1f} {y + 2.5:.1f} Z" fill="{colour}"/>'


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.py", description="the tracking bias against its divider peer")
    for kit in NOMINAL:
        parser.add_argument(f"--{kit}", default=str(ROOT / "build" / "signoff" / CONFIG[kit] / "spec" / "values.csv"),
                            help=f"values.csv of the signoff run of {CONFIG[kit]}")
    parser.add_argument("--label", action="append", default=[], metavar="KIT=TEXT", help="the run that made each kit's values: its name, a comma and what was run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "bias-study.md"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "bias-study-gm.svg"))
    args = parser.parse_args(argv)
    labels = dict(entry.split("=", 1) for entry in args.label if "=" in entry)
    try:
        if missing := [kit for kit in NOMINAL if not labels.get(kit, "").strip()]:
            raise StudyError(f"give the run of each kit's values: --label {missing[0]}=TEXT")
        kits = [load(kit, getattr(args, kit), labels[kit]) for kit in NOMINAL]
        out, plot = Path(args.out), Path(args.plot)
        svg(kits, plot)
        out.write_text(document(kits, Path(os.path.relpath(plot.resolve(), out.resolve().parent)).as_posix()))
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print(f"study: wrote {args.out} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
