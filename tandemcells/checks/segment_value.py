"""Own check: the A resistance of each resistor array, as the prims bench prints it at tt, against the hand value of its segments.

LVS does not compare resistor bodies, so this is what holds a segment to its drawn length.
"""

import sys

from . import hand_value


def hand_ohm(kit, entry):
    """A holds half the segments in series."""
    return entry["segments"] // 2 * kit.segment_ohm(entry["w"], entry["l"])


SEGMENTS = hand_value.Figure(
    check="segment_value", primitive="resarray", array="resistor array", suffix="a_ohm", unit="ohm",
    quantity="resistance", size="segment size", hand=hand_ohm,
    parts=lambda entry: f"{entry['segments'] // 2} segment(s) of {entry['w']:g} x {entry['l']:g} um")


def check(kit, log_path, table_path=None):
    return hand_value.check(SEGMENTS, kit, log_path, table_path)


if __name__ == "__main__":
    sys.exit(hand_value.main(SEGMENTS))
