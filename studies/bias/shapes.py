"""Schematic probe of the tracking bias at other unit shapes, currents and resistor models, over the spread set.

    python3 studies/bias/shapes.py KIT W L SEGMENTS SEGMENT_L [RESISTOR_MODEL]

It takes the model lines of each corner from the bias runs of the last signoff run of prims_KIT.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gm_id  # noqa: E402
from gm_id import ROOT, ProbeError, get_kit  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
NOMINAL = {"sky130": 1.8, "sg13g2": 1.2}


def deck(kit, lines, temp, w, l, segments, length, model):
    facts = get_kit(kit)
    resistor = facts.spice_resistor("r0", "a", "b", "0", facts.resistor["w_min"], length).split()
    nets = ["sup", *(f"n{index}" for index in range(1, segments)), "ref"]
    body = [re.sub(r"^\.temp\s.*$", f".temp {temp}", line) for line in lines]
    body += [f"vsup sup 0 {NOMINAL[kit]}"]
    for index, (plus, minus) in enumerate(zip(nets, nets[1:])):
        body.append(" ".join([f"Xr{index}", plus, minus, "0", model or resistor[4], *resistor[5:]]))
    body += [facts.spice_mos("d", "ref", "ref", "0", "0", "nmos", w, l), facts.spice_mos("c", "out", "ref", "0", "0", "nmos", w, l),
             f"vout out 0 {NOMINAL[kit] - gm_id.FOLD[kit]}", "iac 0 ref dc 0 ac 1u",
             ".control", "op", "let iout = -i(vout)*1e6", "echo iout = $&iout",
             "ac lin 1 1k 1k", "let gm = mag(i(vout))/mag(v(ref))*1e6", "echo gm = $&gm", ".endc", ".end", ""]
    return "\n".join(body)


def run(kit, text):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "shape.sp").write_text(text)
        if kit == "sg13g2":
            gm_id.osdi(folder)
        done = subprocess.run(["ngspice", "-b", "shape.sp"], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"^(iout|gm) = (\S+)$", done.stdout, re.M))
    if done.returncode or set(found) != {"iout", "gm"}:
        raise ProbeError(f"ngspice failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return float(found["iout"]), float(found["gm"])


def main(argv):
    if len(argv) not in (6, 7):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    kit, w, l, segments, length = argv[1], float(argv[2]), float(argv[3]), int(argv[4]), float(argv[5])
    model = argv[6] if len(argv) == 7 else None
    runs = ROOT / "build" / "signoff" / f"prims_{kit}" / "spec" / "bias"
    found = {}
    try:
        for process in PROCESSES:
            lines = gm_id.header(runs / f"{process}_temp_27_vdd_{NOMINAL[kit]:g}" / "run.sp")
            for temp in TEMPERATURES:
                found[(process, temp)] = run(kit, deck(kit, lines, temp, w, l, segments, length, model))
    except ProbeError as error:
        print(f"shapes: {error}", file=sys.stderr)
        return 1
    current, gm = found[("tt", 27)]
    currents = [value[0] / current for value in found.values()]
    gms = [value[1] / gm for value in found.values()]
    print(f"copy_ua = {current:.4g}")
    print(f"gm_us = {gm:.4g}")
    print(f"gm_per_amp = {gm / current:.3g}")
    print(f"current_low = {min(currents):.3f}")
    print(f"current_high = {max(currents):.3f}")
    print(f"gm_low = {min(gms):.3f}")
    print(f"gm_high = {max(gms):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
