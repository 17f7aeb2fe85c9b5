"""Hand offset sigma of the sky130 OTA at tt from the current mismatch of its units held alone, against the mc bench.

    python3 studies/ota/offset_hand.py VALUES_CSV
"""

import csv
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import units  # noqa: E402

ugb_hand = units.ugb_hand
HandError = units.HandError

FIGURE = "mc.offset_mv"

# Every kind goes into one deck, because decks of the same seed give the pair and the sinks, both nfet_01v8
# of one size, the same draws. ngspice's set-up time grows with the square of the instance count, which keeps
# the deck to a few hundred units.
UNITS_PER_KIND = 200

# The bench's sigma of 20 samples has a standard error near 16 %, the hand's of 200 units per kind near 5 %,
# so the bench is measured against the hand figure. 40 % is 2.5 of the bench's errors either way, while a
# factor of 2 either way fails. Fewer samples would widen the bench's error past that, so they fail.
TOLERANCE = 0.40
SAMPLES = 20

STATISTIC = re.compile(r"sigma of (\d+) samples")


# bench figure
def table(path):
    """The rows of a values.csv; a file that can't be read, or a line that doesn't fit its header, fails."""
    try:
        with open(path, newline="") as handle:
            entries = list(csv.DictReader(handle))
    except OSError as error:
        raise HandError(f"can't read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise HandError(f"{path} is no CSV: {error}") from None
    if not entries:
        raise HandError(f"{path} has no row")
    if missing := {"row", "where", "value", "netlist"} - set(entries[0]):
        raise HandError(f"{path} has no column {', '.join(sorted(missing))}")
    for line_number, entry in enumerate(entries, start=2):
        if None in entry or None in entry.values():
            raise HandError(f"line {line_number} of {path} has {'more' if None in entry else 'fewer'} fields than its header")
    return entries


# signoff writes a row of samples at "PLACE, STATISTIC of N samples", and its PLACE as ugb_hand reads it
def bench_sigma(path, rows, defaults):
    """(value in mV, row names, samples) of the schematic's offset sigma at CORNER, TEMP and VDD in a values.csv."""
    found = {}
    for entry in table(path):
        place, _, statistic = entry["where"].partition(", ")
        counted = STATISTIC.fullmatch(statistic)
        if entry["row"] in rows and entry["netlist"] == "schematic" and counted and ugb_hand.at_point(place, defaults):
            value = ugb_hand.finite(entry["value"], f"{entry['row']} at {entry['where']} in {path}")
            found[entry["row"]] = (value, int(counted[1]))
    if not found:
        raise HandError(f"{path} has no sigma of {' or '.join(sorted(rows))} at {ugb_hand.CORNER} "
                        f"{ugb_hand.TEMP:g} C {ugb_hand.VDD:g} V on the schematic")
    if len(set(found.values())) > 1:
        raise HandError(f"{path} gives the sigma of {FIGURE} at {ugb_hand.CORNER} as "
                        + ", ".join(f"{value:g} of {count} samples ({row})" for row, (value, count) in found.items()))
    value, count = next(iter(found.values()))
    if not value > 0:
        raise HandError(f"{path} gives the sigma of {FIGURE} as {value:g}")
    if count < SAMPLES:
        raise HandError(f"{path} gives the sigma of {count} samples, and its tolerance needs {SAMPLES} or more")
    return value, sorted(found), count


# unit mismatch
def spreads(found):
    """{kind: sigma of the drain current in A} over UNITS_PER_KIND instances of each unit with mismatch on."""
    circuit, control, probes = [], ["op"], []
    for unit in found:
        circuit += units.held(unit, unit.kind, UNITS_PER_KIND)
        for index in range(1, UNITS_PER_KIND + 1):
            probes.append(units.drain(unit.kind, index))
            control.append(f"print {probes[-1]}")
    values = units.simulate("mismatch of the OTA's units", units.mismatch(ugb_hand.header()), circuit, control, probes)

    result = {}
    for unit in found:
        currents = [values[units.drain(unit.kind, index)] for index in range(1, UNITS_PER_KIND + 1)]
        units.same_point(unit, statistics.fmean(currents))
        result[unit.kind] = statistics.stdev(currents)
        if not result[unit.kind] > 0:
            raise HandError(f"all {UNITS_PER_KIND} {unit.kind} units draw the same current, so mismatch is off")
    return result


def report(found, sigmas, hand_mv, bench_mv, rows, count):
    lines = [f"unit   count   id uA   gm uS   sigma_I nA   sigma_I/gm mV   ({UNITS_PER_KIND} instances each)"]
    lines += [f"{unit.kind:<6}{unit.count:6d}{1e6 * unit.current:8.3f}{1e6 * unit.gm:8.2f}"
              f"{1e9 * sigmas[unit.kind]:13.3f}{1e3 * sigmas[unit.kind] / unit.gm:16.3f}" for unit in found]
    lines += [f"gm_side     {1e6 * units.side_gm(found):9.2f} uS  (gate {ugb_hand.SIDE})",
              f"hand sigma  {hand_mv:9.4f} mV",
              f"bench sigma {bench_mv:9.4f} mV  ({', '.join(rows)}, {count} samples)",
              f"ratio       {bench_mv / hand_mv:9.3f}  (bench / hand, {TOLERANCE:.0%} allowed)"]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        rows, defaults = ugb_hand.configuration(figure=FIGURE)
        bench_mv, found_rows, count = bench_sigma(argv[1], rows, defaults)
        found = units.operating_point()
        sigmas = spreads(found)
        parts = [(unit.count, sigmas[unit.kind] ** 2) for unit in found]
        hand_mv = 1e3 * units.input_referred(units.side_gm(found), parts)
        print(report(found, sigmas, hand_mv, bench_mv, found_rows, count))
        units.compare(bench_mv, hand_mv, TOLERANCE, ("the bench's sigma", "the hand's"), "mV")
    except HandError as error:
        print(f"offset_hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
