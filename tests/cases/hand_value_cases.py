"""Bench logs for the segment_value and cap_value checks, and the prims bench run on a copy of the project."""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from tandemcells import table

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "cells"))

import netlists  # noqa: E402

NOISE = ["Circuit: prims: matching of the layout primitives", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
         "No. of Data Rows : 1", "pair_imbalance_pct = 4.3201E-05", "res_ratio_error_pct = 0"]


def log(folder, values, name="run.log"):
    """A log with 'name = value' for each item of values; a list gives the name once for each of its values."""
    lines = list(NOISE)
    for figure, value in values.items():
        for each in value if isinstance(value, list) else [value]:
            lines.append(f"{figure} = {each}")
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def hand_values(figure, kit, scale=None):
    """Each array's hand value, as the bench would print it, with one cell's scaled by (name, factor)."""
    values = {}
    for name, entry in table.read(kit).items():
        if entry["primitive"] == figure.primitive:
            factor = scale[1] if scale and scale[0] == name else 1.0
            values[f"{name}_{figure.suffix}"] = f"{figure.hand(kit, entry) * factor:.6e}"
    return values


def simulate(folder, kit, drawn_table, figure, row):
    """The prims bench at tt in a copy of the project whose arrays are drawn, and typed in its schematics, from drawn_table."""
    for part in ("benches", "cells"):
        shutil.copytree(ROOT / part / kit.name, folder / part / kit.name)
    (folder / "signoff").mkdir()
    for name in (f"prims_{kit.name}.toml", f"prims_{kit.name}.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    drawn = folder / "drawn.toml"
    drawn.write_text(drawn_table)
    for name, entry in tomllib.loads(drawn_table)["cell"].items():
        if entry["primitive"] == figure.primitive:
            (folder / "cells" / kit.name / f"{name}.spice").write_text(netlists.netlist(kit, name, entry))
    built = subprocess.run([sys.executable, "-m", "tandemcells", "build", "--kit", kit.name, "--out", str(folder / "build"),
                            "--table", str(drawn)], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["signoff", "sim", f"signoff/prims_{kit.name}.toml", "prims", "--corner", "tt"],
                         cwd=folder, capture_output=True, text=True)
    logs = list(folder.glob("build/signoff/*/spec/prims/tt/run.log"))
    assert len(logs) == 1 and f"row {row}, met" in run.stdout, run.stdout + run.stderr
    return logs[0]
