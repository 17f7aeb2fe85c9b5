"""Runs a bench deck on a copy of the extracted cells whose res_xhigh_po bodies carry their temperature coefficient.

    python3 benches/sky130/xhigh_tc.py [--twostep [--param NAME=VALUE]...] DECK     (as the command of a [[bench]], in the signoff environment)

With --twostep the deck is an OTA bench of a ramp block and a measurement block, run by benches/twostep.py.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import twostep  # noqa: E402

# sheet resistance of the body at each resistor corner, ohm per square
SHEET = {"typ": 2000.0, "low": 1700.0, "high": 2300.0}
TC2 = 2.7e-6
TNOM = 25.0
# the model's body length is l less this, in um
LENGTH_LOSS = 0.0592

RESISTOR = re.compile(r"(?i)^(x\S*\s.*\bsky130_fd_pr__res_xhigh_po\w*\b.*?\bl\s*=\s*)([0-9.eE+-]+)(u?)(?=\s|$)")


def factor(temp, res):
    """Body resistance at temp over its value at 25 C, at the resistor corner res."""
    tc1 = -1.47e-3 - 5e-7 * SHEET[res]
    delta = temp - TNOM
    return 1 + tc1 * delta + TC2 * delta * delta


def scaled(netlist, ratio):
    """The netlist with every res_xhigh_po body length scaled by ratio; returns (text, count)."""
    lines, count = [], 0
    for line in netlist.split("\n"):
        match = RESISTOR.match(line)
        if match:
            length = float(match[2])
            if length <= LENGTH_LOSS:
                raise ValueError(f"a res_xhigh_po of l = {length:g} um has no body: {line}")
            body = (length - LENGTH_LOSS) * ratio
            line = f"{match[1]}{LENGTH_LOSS + body:.6g}{match[3]}{line[match.end():]}"
            count += 1
        lines.append(line)
    return "\n".join(lines), count


def body_of(deck):
    """The deck without its title line and its .end."""
    lines = deck.split("\n")[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def main(argv):
    staged = len(argv) > 1 and argv[1] == "--twostep"
    parsed = twostep.arguments(argv[1:]) if staged else None
    if (len(argv) != 2 or argv[1].startswith("-")) and parsed is None:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    deck, given = parsed if staged else (argv[1], [])
    deck = Path(deck)
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp, res = float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_RES"]
    if res not in SHEET:
        print(f"xhigh_tc: unknown resistor corner '{res}'", file=sys.stderr)
        return 2

    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text, count = scaled(netlist, factor(temp, res))
    if not count:
        print("xhigh_tc: the netlist holds no res_xhigh_po", file=sys.stderr)
        return 1
    (folder / "cells_tc.spice").write_text(text)
    print(f"xhigh_tc: {count} res_xhigh_po bodies scaled by {factor(temp, res):.5f}", file=sys.stderr)

    if staged:
        try:
            found = twostep.run(deck.read_text(), os.environ["SIGNOFF_HEADER"], str(folder / "cells_tc.spice"), folder,
                                float(os.environ["SIGNOFF_VDD"]), given)
        except (twostep.BenchError, OSError, KeyError, ValueError) as error:
            print(f"xhigh_tc: {error}", file=sys.stderr)
            return 1
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        return 0

    title = deck.read_text().split("\n", 1)[0]
    run = folder / "run_tc.sp"
    run.write_text("\n".join([f"{title}, res_xhigh_po bodies at {factor(temp, res):.5f} of their 25 C value",
                              f'.include "{os.environ["SIGNOFF_HEADER"]}"', '.include "cells_tc.spice"',
                              body_of(deck.read_text()), ".end", ""]))
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    (folder / "run_tc.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).split("\n") if re.match(r"\s*(Error|error:|Fatal)", line)]
    if done.returncode or failed:
        print(f"xhigh_tc: ngspice failed on {run}: {failed[0] if failed else done.returncode}", file=sys.stderr)
        return 1
    for line in done.stdout.split("\n"):
        if re.match(r"\s*\w+\s*=\s*\S", line) and not line.lstrip().startswith(("Doing", "No.")):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
