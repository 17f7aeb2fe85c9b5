"""Own check: the A capacitance of each MIM array, as the prims bench prints it at tt, against the hand value of its units.

The hand value takes the kit's area, perimeter and corner terms over A's units as the table gives
them. The extracted wiring adds a little to the measured value, well inside the tolerance.
"""

import math
import sys

from .. import table
from ..draw import ParameterError
from ..kits import KitError, get_kit
from .centroid import Failure
from .segment_value import read_values

USAGE = "usage: python3 -m tandemcells.checks.cap_value KIT BENCH_LOG [CELL_TABLE]"
TOLERANCE_PCT = 5.0


def hand_ff(kit, entry):
    """A holds half the active units in parallel."""
    return entry["units"] ** 2 // 2 * kit.unit_ff(entry["unit"], entry["unit"])


def judge(kit, name, entry, printed):
    """Returns (ok, message) for one cell, printed being the texts printed under its figure."""
    figure = f"{name}_a_ff"
    if not printed:
        return False, f"cap_value: FAIL {name}: the log has no {figure}"
    if len(printed) > 1:
        return False, f"cap_value: FAIL {name}: the log has {len(printed)} values of {figure}, one expected"
    try:
        measured = float(printed[0])
    except ValueError:
        measured = math.nan
    if not math.isfinite(measured) or measured <= 0:
        return False, f"cap_value: FAIL {name}: {figure} = {printed[0]} is not a capacitance"
    try:
        hand = hand_ff(kit, entry)
        count = entry["units"] ** 2 // 2
    except (KeyError, TypeError, ValueError):
        return False, f"cap_value: FAIL {name}: the table entry {entry} gives no unit size"
    error = 100 * (measured / hand - 1)
    words = f"{name}: A {measured:.5g} fF, hand {hand:.5g} fF for {count} unit(s) of {entry['unit']:g} um, {error:+.2f} %"
    if abs(error) > TOLERANCE_PCT:
        return False, f"cap_value: FAIL {words}, beyond {TOLERANCE_PCT:g} %"
    return True, f"cap_value: pass {words}"


def check(kit, log_path, table_path=None):
    """Returns (ok, lines), a line for each MIM array of the kit's table."""
    try:
        kit = get_kit(kit)
        cells = {name: entry for name, entry in table.read(kit, table_path).items() if entry.get("primitive") == "caparray"}
        if not cells:
            raise Failure(f"nothing to judge, the {kit.name} table has no MIM array")
        values = read_values(log_path)
    except (KitError, ParameterError, Failure) as error:
        return False, [f"cap_value: FAIL {error}"]
    results = [judge(kit, name, entry, values.get(f"{name}_a_ff", [])) for name, entry in cells.items()]
    return all(ok for ok, _ in results), [message for _, message in results]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    ok, lines = check(*argv)
    for line in lines:
        print(line, file=sys.stdout if line.startswith("cap_value: pass") else sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
