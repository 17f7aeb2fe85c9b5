"""Bench logs for the segment_value check, each written into a folder."""

from pathlib import Path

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
