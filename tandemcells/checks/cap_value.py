"""Own check: the A capacitance of each MIM array, as the prims bench prints it at tt, against the hand value of its units.

The hand value takes the kit's area, perimeter and corner terms over A's units as the table gives
them. The extracted wiring adds a little to the measured value, well inside the tolerance.
"""

import sys

from . import hand_value


def hand_ff(kit, entry):
    """A holds half the active units in parallel."""
    return entry["units"] ** 2 // 2 * kit.unit_ff(entry["unit"], entry["unit"])


UNITS = hand_value.Figure(
    check="cap_value", primitive="caparray", array="MIM array", suffix="a_ff", unit="fF",
    quantity="capacitance", size="unit size", hand=hand_ff,
    parts=lambda entry: f"{entry['units'] ** 2 // 2} unit(s) of {entry['unit']:g} um")


def check(kit, log_path, table_path=None):
    return hand_value.check(UNITS, kit, log_path, table_path)


if __name__ == "__main__":
    sys.exit(hand_value.main(UNITS))
