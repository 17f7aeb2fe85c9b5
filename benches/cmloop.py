"""Loop gain of the OTA's common-mode feedback, on a copy of the netlist with the loop broken at the sense drains.

    python3 benches/cmloop.py --circuit BENCH [--param NAME=VALUE]... DECK     (as the command of a [[bench]], in the signoff environment)

DECK holds the measurement block alone and runs on the circuit and ramp of the two-step deck BENCH.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twostep  # noqa: E402

CELL = "ota"
SENSE = "ota_sense"
DRAIN = "cd"
JOINED = "rt"
BROKEN = "rts"
SENSE_INSTANCES = 2

# The vcm-side sense drains are current sources into rt, which the replica top holds at a low impedance,
# so the loop opens between them. The deck switches the AC of each source on in turn.
BREAK = [f"vinject {BROKEN} {JOINED} dc 0 ac 0", f"iinject 0 {JOINED} dc 0 ac 0"]

# the deck's wrdata of loop_db and loop_phase_deg
LOOP_FILE = "cmloop.txt"
COLUMNS = 4
FIGURES = ("pm_deg", "ugf_mhz")


class LoopError(Exception):
    pass


# netlist
def ports(lines, name):
    """Port names of .subckt name, or None."""
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            return [word for word in words[2:] if "=" not in word]
    return None


def cell_span(lines, name):
    """Indexes of the .subckt line of name and of its .ends."""
    start = next((index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise LoopError(f"the netlist has no .subckt {name}")
    for index in range(start + 1, len(lines)):
        keyword = lines[index].lower().split()[:1]
        if keyword == [".subckt"]:
            break
        if keyword == [".ends"]:
            return start, index
    raise LoopError(f".subckt {name} is not closed")


def joined(lines):
    """Lines with their + continuations appended."""
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def broken(netlist):
    """The netlist with the drain of both sense instances of the ota moved from rt onto rts, behind BREAK."""
    lines = joined(netlist.split("\n"))
    sense_ports = ports(lines, SENSE)
    if sense_ports is None or DRAIN not in sense_ports:
        raise LoopError(f"the netlist has no .subckt {SENSE} with a port {DRAIN}")
    drain = sense_ports.index(DRAIN)
    start, end = cell_span(lines, CELL)

    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if BROKEN in (word.lower() for word in words[1:]):
            raise LoopError(f"the net {BROKEN} is already in .subckt {CELL}")
        positional = [word for word in words if "=" not in word]
        if not words or words[0][0].lower() != "x" or positional[-1].lower() != SENSE:
            continue
        nets = positional[1:-1]
        if len(nets) != len(sense_ports):
            raise LoopError(f"{words[0]} gives {len(nets)} nets to {SENSE}, which has {len(sense_ports)}")
        if nets[drain].lower() == JOINED:
            found.append(index)
    if len(found) != SENSE_INSTANCES:
        raise LoopError(f".subckt {CELL} has {len(found)} instances of {SENSE} with {DRAIN} on {JOINED}, "
                        f"not {SENSE_INSTANCES}")

    # nets come before any parameter on an instance line
    for index in found:
        words = lines[index].split()
        words[1 + drain] = BROKEN
        lines[index] = " ".join(words)
    return "\n".join(lines[:found[-1] + 1] + BREAK + lines[found[-1] + 1:])


# loop gain curve
def curve(text):
    """(frequency, dB, degrees) rows of the deck's LOOP_FILE, by rising frequency."""
    rows = []
    for number, line in enumerate(text.split("\n"), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != COLUMNS:
            raise LoopError(f"{LOOP_FILE} line {number} has {len(fields)} fields, not {COLUMNS}")
        try:
            frequency, level, again, phase = (float(field) for field in fields)
        except ValueError:
            raise LoopError(f"{LOOP_FILE} line {number} is not {COLUMNS} numbers") from None
        if not all(math.isfinite(value) for value in (frequency, level, phase)):
            raise LoopError(f"{LOOP_FILE} line {number} holds a value that is not finite")
        if frequency <= 0 or not math.isclose(frequency, again, rel_tol=1e-9):
            raise LoopError(f"{LOOP_FILE} line {number} gives the frequencies {frequency:g} and {again:g}")
        rows.append((frequency, level, phase))
    if len(rows) < 2:
        raise LoopError(f"{LOOP_FILE} holds {len(rows)} rows")
    return sorted(rows)


def judge(rows):
    """Refuses a loop gain that the deck's margin can't stand for."""
    frequency, level, phase = rows[0]
    if level <= 0:
        raise LoopError(f"the loop gain is {level:.1f} dB at {frequency:g} Hz, so the loop never crosses 0 dB downwards")

    # The deck's phase starts within 180 deg of zero. A start beyond 90 deg either way is a loop gain with a
    # negative real part, so the feedback is positive and the margin read from it means nothing.
    if not -90 < phase < 90:
        raise LoopError(f"the loop gain's phase is {phase:.1f} deg at {frequency:g} Hz, so the feedback is positive")

    crossings = [low[0] for low, high in zip(rows, rows[1:]) if (low[1] > 0) != (high[1] > 0)]
    if len(crossings) != 1:
        where = ", ".join(f"{value:.4g}" for value in crossings)
        raise LoopError(f"the loop gain crosses 0 dB {len(crossings)} times" + (f", after {where} Hz" if where else ""))


def main(argv):
    parsed = twostep.circuit_arguments(argv)
    if parsed is None or parsed[0] is None:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    base, deck, given = parsed
    try:
        text = twostep.borrowed(Path(base).read_text(), Path(deck).read_text())
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = folder / "cells_cmloop.spice"
        netlist.write_text(broken(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
        (folder / LOOP_FILE).unlink(missing_ok=True)
        found = twostep.run(text, os.environ["SIGNOFF_HEADER"], str(netlist), folder,
                            float(os.environ["SIGNOFF_VDD"]), given)
        judge(curve((folder / LOOP_FILE).read_text()))
        if missing := [name for name in FIGURES if name not in found]:
            raise LoopError(f"the deck printed no {', '.join(missing)}")
    except (LoopError, twostep.BenchError, OSError, ValueError) as error:
        print(f"cmloop: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"cmloop: {error.args[0]} is not set", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
