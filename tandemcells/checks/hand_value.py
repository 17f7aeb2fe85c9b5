"""Own checks that hold the A value of each array, as the prims bench prints it at tt, to its hand value."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .. import table
from ..draw import ParameterError
from ..kits import KitError, get_kit
from .common import Failure, first_line

TOLERANCE_PCT = 5.0
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Figure:
    check: str                  # name of the check, first word of every line
    primitive: str              # the table's primitive whose cells are judged
    array: str                  # "resistor array", in messages
    suffix: str                 # the bench prints <cell>_<suffix>
    unit: str
    quantity: str               # "resistance", in messages
    size: str                   # what a broken table entry lacks, in messages
    hand: Callable              # hand(kit, entry) -> value in unit
    parts: Callable             # parts(entry) -> "4 segment(s) of 0.35 x 3.5 um"


def read_values(path):
    """Every 'name = value' line of a bench log, as {name: [text of each value]}."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no bench log {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{path} is not a readable log: {first_line(error)}") from None
    values = {}
    for line in text.splitlines():
        if match := LINE.match(line):
            values.setdefault(match[1], []).append(match[2])
    return values


def judge(figure, kit, name, entry, printed):
    """Returns (ok, message) for one cell, printed being the texts printed under its figure."""
    label = f"{name}_{figure.suffix}"
    if not printed:
        return False, f"{figure.check}: FAIL {name}: the log has no {label}"
    if len(printed) > 1:
        return False, f"{figure.check}: FAIL {name}: the log has {len(printed)} values of {label}, one expected"
    try:
        measured = float(printed[0])
    except ValueError:
        measured = math.nan
    if not math.isfinite(measured) or measured <= 0:
        return False, f"{figure.check}: FAIL {name}: {label} = {printed[0]} is not a {figure.quantity}"
    try:
        hand, parts = figure.hand(kit, entry), figure.parts(entry)
    except (KeyError, TypeError, ValueError, ZeroDivisionError):
        return False, f"{figure.check}: FAIL {name}: the table entry {entry} gives no {figure.size}"
    error = 100 * (measured / hand - 1)
    words = f"{name}: A {measured:.5g} {figure.unit}, hand {hand:.5g} {figure.unit} for {parts}, {error:+.2f} %"
    if abs(error) > TOLERANCE_PCT:
        return False, f"{figure.check}: FAIL {words}, beyond {TOLERANCE_PCT:g} %"
    return True, f"{figure.check}: pass {words}"


def check(figure, kit, log_path, table_path=None):
    """Returns (ok, lines), a line for each array of the figure's primitive in the kit's table."""
    try:
        kit = get_kit(kit)
        cells = {name: entry for name, entry in table.read(kit, table_path).items()
                 if entry.get("primitive") == figure.primitive and "block" not in entry}
        if not cells:
            raise Failure(f"nothing to judge, the {kit.name} table has no {figure.array}")
        values = read_values(log_path)
    except (KitError, ParameterError, Failure) as error:
        return False, [f"{figure.check}: FAIL {error}"]
    results = [judge(figure, kit, name, entry, values.get(f"{name}_{figure.suffix}", [])) for name, entry in cells.items()]
    return all(ok for ok, _ in results), [message for _, message in results]


def main(figure, argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(f"usage: python3 -m tandemcells.checks.{figure.check} KIT BENCH_LOG [CELL_TABLE]", file=sys.stderr)
        return 2
    ok, lines = check(figure, *argv)
    for line in lines:
        print(line, file=sys.stdout if line.startswith(f"{figure.check}: pass") else sys.stderr)
    return 0 if ok else 1
