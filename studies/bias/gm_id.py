"""gm/Id of one bare unit of the bias copy's shape at the copy's current, by a DC sweep of its gate.

    python3 studies/bias/gm_id.py KIT CURRENT_UA RUN_DECK
"""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tandemcells import table  # noqa: E402
from tandemcells.kits import get_kit  # noqa: E402

# drain of the copy under the supply, as in benches/<kit>/bias.sp
FOLD = {"sky130": 0.3, "sg13g2": 0.25}
STEP = 0.001
HALF = 0.005


class ProbeError(Exception):
    pass


def header(run_deck):
    """The model and condition lines of a signoff run deck, down to its cells."""
    try:
        lines = Path(run_deck).read_text().split("\n")
    except OSError as error:
        raise ProbeError(f"can't read {run_deck}: {error.strerror}") from None
    for number, line in enumerate(lines):
        if line.strip().lower().startswith(".include") and line.split()[-1].strip('"') == "cells.spice":
            return lines[:number]
    raise ProbeError(f"{run_deck} includes no cells.spice, so it is no signoff run deck")


def supply(lines):
    for line in lines:
        if match := re.match(r"\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", line):
            return float(match[1])
    raise ProbeError("the run deck sets no .param vdd")


def sweep(kit, lines, w, l):
    """[(gate volts, drain amps)] of one unit with its drain FOLD under the supply."""
    device = get_kit(kit).spice_mos("unit", "d", "g", "0", "0", "nmos", w, l)
    vdd = supply(lines)
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "gm_id.sp"
        deck.write_text("\n".join(lines + [
            device, f"vd d 0 {vdd - FOLD[kit]}", "vg g 0 0",
            ".control", f"dc vg 0 {vdd} {STEP}", "wrdata sweep.txt -i(vd)", ".endc", ".end", ""]))
        if kit == "sg13g2":
            osdi(folder)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        data = Path(folder) / "sweep.txt"
        if done.returncode or not data.exists():
            raise ProbeError(f"ngspice failed on the sweep: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
        return parse(data.read_text())


def osdi(folder):
    """The kit's own .spiceinit, which loads the PSP and resistor models."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ProbeError("PDK_ROOT is not set, so the kit's .spiceinit can't be found")
    source = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = source.read_text()
    except OSError as error:
        raise ProbeError(f"can't read {source}: {error.strerror}") from None
    text = text.replace("$PDK_ROOT/$PDK", f"{pdk_root}/ihp-sg13g2").replace("$PDK_ROOT", pdk_root)
    (Path(folder) / ".spiceinit").write_text(text)


def parse(text):
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            gate, current = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise ProbeError(f"sweep line {number} is not two numbers: {line!r}") from None
        points.append((gate, current))
    if len(points) < 3:
        raise ProbeError(f"the sweep has {len(points)} points")
    return points


def at_current(points, current):
    """Gate voltage where the drain current first reaches current, and gm/Id there from ln(Id) at +-HALF."""
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if i0 < current <= i1:
            gate = v0 + (current - i0) / (i1 - i0) * (v1 - v0)
            break
    else:
        raise ProbeError(f"the unit never carries {current * 1e6:.4g} uA in the sweep")
    below, above = drain(points, gate - HALF), drain(points, gate + HALF)
    if below <= 0:
        raise ProbeError(f"the unit carries no current {HALF * 1e3:g} mV under {gate:.4f} V")
    return gate, (math.log(above) - math.log(below)) / (2 * HALF)


def drain(points, gate):
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if v0 <= gate <= v1:
            return i0 + (gate - v0) / (v1 - v0) * (i1 - i0)
    raise ProbeError(f"{gate:.4f} V is outside the sweep")


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    kit, current, run_deck = argv[1], float(argv[2]) * 1e-6, argv[3]
    try:
        entry = table.read(kit)["bias_track"]
        gate, gm_per_amp = at_current(sweep(kit, header(run_deck), entry["w"], entry["l"]), current)
    except ProbeError as error:
        print(f"gm_id: {error}", file=sys.stderr)
        return 1
    print(f"gate_v = {gate:.5f}")
    print(f"gm_per_amp = {gm_per_amp:.4f}")
    print(f"gm_hand_us = {current * gm_per_amp * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
