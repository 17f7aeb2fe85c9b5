"""Own check: the A resistance of each resistor array, as the prims bench prints it at tt, against the hand value of its segments.

LVS does not compare resistor bodies, so this is what holds a segment to its drawn length.
"""

import math
import re
import sys
from pathlib import Path

from .. import table
from ..draw import ParameterError
from ..kits import KitError, get_kit
from .centroid import Failure, first_line

USAGE = "usage: python3 -m tandemcells.checks.segment_value KIT BENCH_LOG [CELL_TABLE]"
TOLERANCE_PCT = 5.0
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def hand_ohm(kit, entry):
    """A holds half the segments in series."""
    return entry["segments"] // 2 * kit.segment_ohm(entry["w"], entry["l"])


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


def judge(kit, name, entry, printed):
    """Returns (ok, message) for one cell, printed being the texts printed under its figure."""
    figure = f"{name}_a_ohm"
    if not printed:
        return False, f"segment_value: FAIL {name}: the log has no {figure}"
    if len(printed) > 1:
        return False, f"segment_value: FAIL {name}: the log has {len(printed)} values of {figure}, one expected"
    try:
        measured = float(printed[0])
    except ValueError:
        measured = math.nan
    if not math.isfinite(measured) or measured <= 0:
        return False, f"segment_value: FAIL {name}: {figure} = {printed[0]} is not a resistance"
    try:
        hand = hand_ohm(kit, entry)
    except (KeyError, TypeError, ValueError, ZeroDivisionError):
        return False, f"segment_value: FAIL {name}: the table entry {entry} gives no segment size"
    error = 100 * (measured / hand - 1)
    words = (f"{name}: A {measured:.5g} ohm, hand {hand:.5g} ohm for {entry['segments'] // 2} segment(s) "
             f"of {entry['w']:g} x {entry['l']:g} um, {error:+.2f} %")
    if abs(error) > TOLERANCE_PCT:
        return False, f"segment_value: FAIL {words}, beyond {TOLERANCE_PCT:g} %"
    return True, f"segment_value: pass {words}"


def check(kit, log_path, table_path=None):
    """Returns (ok, lines), a line for each resistor array of the kit's table."""
    try:
        kit = get_kit(kit)
        cells = {name: entry for name, entry in table.read(kit, table_path).items() if entry.get("primitive") == "resarray"}
        if not cells:
            raise Failure(f"nothing to judge, the {kit.name} table has no resistor array")
        values = read_values(log_path)
    except (KitError, ParameterError, Failure) as error:
        return False, [f"segment_value: FAIL {error}"]
    results = [judge(kit, name, entry, values.get(f"{name}_a_ohm", [])) for name, entry in cells.items()]
    return all(ok for ok, _ in results), [message for _, message in results]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    ok, lines = check(*argv)
    for line in lines:
        print(line, file=sys.stdout if line.startswith("segment_value: pass") else sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
