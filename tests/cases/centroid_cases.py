"""Small placements for the centroid check, each written as a GDS and its units JSON into a folder."""

import json
from pathlib import Path

import klayout.db as db

from tandemcells.kits import get_kit

KIT = get_kit("sky130")
LENGTH, WIDTH = 0.5, 2.0
PITCH, ROW_PITCH = 1.0, 3.0


def gate(x, y=0.0):
    return [round(x, 4), round(y, 4), round(x + LENGTH, 4), round(y + WIDTH, 4)]


def row(owners, y=0.0):
    """owners as letters, d for a dummy."""
    return [("dummy" if owner == "d" else owner, gate(index * PITCH, y)) for index, owner in enumerate(owners)]


def write(folder, name, units, drawn=None, groups=None, single=None):
    """units as (device, gate box in um); drawn, the gate boxes put in the GDS, are the units' own unless given.

    The gates sit in a child cell, so the check has to read through the hierarchy.
    """
    folder = Path(folder)
    layout = db.Layout()
    layout.dbu = KIT.dbu
    top = layout.create_cell(name)
    gates = layout.create_cell(f"{name}_gates")
    poly = layout.layer(*KIT.layer("poly"))
    diff = layout.layer(*KIT.layer("diff"))
    for box in [box for _, box in units] if drawn is None else drawn:
        left, bottom, right, upper = (round(value / KIT.dbu) for value in box)
        gates.shapes(diff).insert(db.Box(left - 200, bottom, right + 200, upper))
        gates.shapes(poly).insert(db.Box(left, bottom - 150, right, upper + 150))
    top.insert(db.CellInstArray(gates.cell_index(), db.Trans()))

    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    placement = {"cell": name, "kit": KIT.name, "grid_um": KIT.grid,
                 "units": [{"device": device, "gate_um": box} for device, box in units]}
    if groups is not None:
        placement["groups"] = groups
    if single is not None:
        placement["single"] = single
    units_json = folder / f"{name}.units.json"
    units_json.write_text(json.dumps(placement, indent=1) + "\n")
    return gds, units_json


def abba(folder):
    return write(folder, "abba", row("dabbad"))


def ab_over_ba(folder):
    return write(folder, "ab_over_ba", row("ab") + row("ba", ROW_PITCH))


def moved(folder, shift, swap=False):
    """ABBA with the right A unit moved shift um to the right, so A's centroid moves shift / 2."""
    first, second = ("b", "a") if swap else ("a", "b")
    units = row([first, second, second])
    units.append((first, gate(3 * PITCH + shift)))
    return write(folder, f"moved_{'ba' if swap else 'ab'}", units)


def unequal(folder):
    return write(folder, "unequal", row("ababa"))


def undrawn(folder):
    units = row("dabbad")
    return write(folder, "undrawn", units, drawn=[box for _, box in units[:-1]])


def stray(folder):
    units = row("abba")
    return write(folder, "stray", units, drawn=[box for _, box in units] + [gate(5 * PITCH)])


def hand(folder):
    """One A gate and one B gate, 0.5 um x 2 um each, B 1.2 um right of A and 0.035 um higher."""
    return write(folder, "hand", [("a", [0.0, 0.0, 0.5, 2.0]), ("b", [1.2, 0.035, 1.7, 2.035])])


def garbled(folder, fault):
    """abba with its units JSON spoilt: syntax, missing_key, text_box or unknown_kit."""
    gds, units_json = write(folder, f"garbled_{fault}", row("abba"))
    text = units_json.read_text()
    placement = json.loads(text)
    if fault == "syntax":
        units_json.write_text(text[: len(text) // 2])
        return gds, units_json
    if fault == "missing_key":
        del placement["units"]
    elif fault == "text_box":
        placement["units"][1]["gate_um"] = ["left", 0, 1.5, 2]
    elif fault == "unknown_kit":
        placement["kit"] = "nokit"
    else:
        raise ValueError(f"no fault {fault}")
    units_json.write_text(json.dumps(placement))
    return gds, units_json


def mirror(folder, ratio=2, groups=None, single=None, diode=False):
    """A 1:2 mirror row OORROO under its cascode row, as the mirror generator draws it, with the groups given.

    With diode, a unit x stands at the right end of the lower row, outside the dummies."""
    lower = row("doorrood" + ("x" if diode else ""))
    upper = [("oc" if owner == "o" else "rc" if owner == "r" else owner, box) for owner, box in row("doorrood", ROW_PITCH)]
    if groups is None:
        groups = [{"r": 1, "o": ratio}, {"rc": 1, "oc": ratio}]
    return write(folder, f"mirror_{ratio}", lower + upper, groups=groups, single=single)


def two_groups(folder, order):
    """Pair a/b balanced in the lower row, e/f in the upper row with e's right unit moved by two grid steps."""
    units = row("abba") + row("eff", ROW_PITCH) + [("e", gate(3 * PITCH + 2 * KIT.grid, ROW_PITCH))]
    groups = [{"a": 1, "b": 1}, {"e": 1, "f": 1}]
    return write(folder, f"two_groups_{order}", units, groups=groups if order == "ab_first" else groups[::-1])


def bad_groups(folder, fault):
    """mirror() with its groups spoilt: zero_weight, text_weight, twice, lone or unknown."""
    groups = {
        "zero_weight": [{"r": 1, "o": 0}, {"rc": 1, "oc": 2}],
        "text_weight": [{"r": 1, "o": "2"}, {"rc": 1, "oc": 2}],
        "twice": [{"r": 1, "o": 2}, {"rc": 1, "oc": 2, "o": 2}],
        "lone": [{"r": 1, "o": 2}, {"rc": 1}],
        "unknown": [{"r": 1, "o": 2}, {"rc": 1, "oc": 2}, {"q": 1, "z": 1}],
        "not_list": {"r": 1, "o": 2},
    }[fault]
    return mirror(folder, groups=groups)


# MIM arrays: units on the sky130 capm layer, 8 um squares on a 10 um pitch, a ring of dummies
SIDE, CAP_PITCH = 8.0, 10.0


def mim(column, row, shift=0.0):
    x, y = column * CAP_PITCH + shift, row * CAP_PITCH
    return [round(x, 4), round(y, 4), round(x + SIDE, 4), round(y + SIDE, 4)]


def grid(rows):
    """rows from the bottom, owners as letters, d for a dummy."""
    return [("dummy" if owner == "d" else owner, mim(column, index)) for index, owners in enumerate(rows)
            for column, owner in enumerate(owners)]


def write_mim(folder, name, units, drawn=None, marker=("mim",)):
    """units as (device, unit box in um); each drawn box goes on capm, the placement names its marker."""
    folder = Path(folder)
    layout = db.Layout()
    layout.dbu = KIT.dbu
    top = layout.create_cell(name)
    capm = layout.layer(*KIT.layer("mim"))
    for box in [box for _, box in units] if drawn is None else drawn:
        top.shapes(capm).insert(db.Box(*(round(value / KIT.dbu) for value in box)))
    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    placement = {"cell": name, "kit": KIT.name, "grid_um": KIT.grid, "marker": list(marker), "groups": [{"a": 1, "b": 1}],
                 "units": [{"device": device, "box_um": box} for device, box in units]}
    units_json = folder / f"{name}.units.json"
    units_json.write_text(json.dumps(placement, indent=1) + "\n")
    return gds, units_json


def checkerboard(folder):
    return write_mim(folder, "checkerboard", grid(["dddd", "dabd", "dbad", "dddd"]))


def unit_off(folder, swap=False):
    """The checkerboard with its lower A unit (B with swap) exchanged with the dummy to its left."""
    rows = ["dddd", "adbd", "dbad", "dddd"]
    if swap:
        rows = [row.translate(str.maketrans("ab", "ba")) for row in rows]
    return write_mim(folder, f"unit_off_{'b' if swap else 'a'}", grid(rows))


def mim_moved(folder, shift):
    """The checkerboard with its upper A unit moved shift um to the right, so A's centroid moves shift / 2."""
    units = [unit for unit in grid(["dddd", "dabd", "dbad", "dddd"]) if unit[1] != mim(2, 2)] + [("a", mim(2, 2, shift))]
    return write_mim(folder, f"mim_moved_{round(shift * 1000)}", units)


def mim_garbled(folder, fault):
    """The checkerboard with its placement spoilt: marker_text, marker_empty, marker_unknown, marker_undrawn, both_boxes."""
    gds, units_json = checkerboard(folder)
    placement = json.loads(units_json.read_text())
    if fault == "marker_text":
        placement["marker"] = "mim"
    elif fault == "marker_empty":
        placement["marker"] = []
    elif fault == "marker_unknown":
        placement["marker"] = ["mim", "capm"]
    elif fault == "marker_undrawn":
        placement["kit"], placement["marker"] = "sg13g2", ["nimplant"]
    elif fault == "both_boxes":
        placement["units"][5]["gate_um"] = placement["units"][5]["box_um"]
    else:
        raise ValueError(f"no fault {fault}")
    units_json.write_text(json.dumps(placement))
    return gds, units_json
