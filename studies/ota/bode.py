"""Bode plot of the sky130 OTA at three points of a signoff run."""

import argparse
import html
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# ngspice writes 181 rows from 1 Hz to 1 GHz, so a file this short was cut off
MINIMUM_ROWS = 5
COLUMNS = 4
COLOURS = ("#1f4e9c", "#c0392b", "#2e8b57")
PREFIXES = {0: "", 3: "k", 6: "M", 9: "G", 12: "T"}
MOST_TICKS = 9


class BodeError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    bench: str
    corner: str
    temp: float
    vdd: float
    note: str = ""

    def __str__(self):
        text = f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"
        return f"{text}, {self.note}" if self.note else text

    def folders(self):
        """Run folder names; signoff run writes the temperature as 27, signoff sim as 27.0."""
        return [f"{self.corner}_temp_{temp}_vdd_{self.vdd:g}" for temp in dict.fromkeys((f"{self.temp:g}", f"{self.temp:.1f}"))]


@dataclass(frozen=True)
class Figure:
    file: str
    quantity: str
    points: tuple


FIGURES = {
    "ac": Figure("bode.txt", "differential gain", (
        Point("ac", "tt", 27, 1.8),
        Point("ac_tc", "ff_rlow", 125, 1.98, "with the res_xhigh_po coefficient"),
        Point("ac", "ss_rhigh", 125, 1.62))),
    "cmloop": Figure("cmloop.txt", "CM loop gain", (
        Point("cmloop", "tt", 27, 1.8),
        Point("cmloop", "ff_rlow", 125, 1.98),
        Point("cmloop", "ss_rhigh", 125, 1.62))),
}


@dataclass
class Curve:
    point: Point
    frequency: list
    magnitude: list
    phase: list
    crossover: float
    crossover_phase: float

    @property
    def margin(self):
        return 180 + self.crossover_phase


def read_bode(path):
    """Frequency, magnitude in dB and phase in degrees of a wrdata file, by rising frequency."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BodeError(f"can't read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != COLUMNS:
            raise BodeError(f"{path} line {number} has {len(fields)} fields, not {COLUMNS}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BodeError(f"{path} line {number}: '{line.strip()}' is not four numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BodeError(f"{path} line {number} holds a value that is not finite")
        frequency, magnitude, again, phase = values
        if frequency <= 0:
            raise BodeError(f"{path} line {number}: the frequency {frequency:g} Hz is not positive")
        if not math.isclose(frequency, again, rel_tol=1e-9):
            raise BodeError(f"{path} line {number}: the frequencies {frequency:g} and {again:g} differ")
        rows.append((frequency, magnitude, phase))

    if len(rows) < MINIMUM_ROWS:
        raise BodeError(f"{path} holds {len(rows)} rows, fewer than {MINIMUM_ROWS}")
    rows.sort()
    for (frequency, *_), (following, *_) in zip(rows, rows[1:]):
        if frequency == following:
            raise BodeError(f"{path} gives {frequency:g} Hz twice")
    frequency, magnitude, phase = (list(column) for column in zip(*rows))
    return frequency, magnitude, phase


def crossover(frequency, magnitude, phase):
    """Frequency and phase where the magnitude first falls through 0 dB, interpolated over log frequency."""
    for index in range(len(frequency) - 1):
        above, below = magnitude[index], magnitude[index + 1]
        if above > 0 >= below:
            fraction = above / (above - below)
            low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
            return 10 ** (low + fraction * (high - low)), phase[index] + fraction * (phase[index + 1] - phase[index])
    raise BodeError("never falls through 0 dB")


def locate(specs, point, name):
    """The file of a point in the one spec folder that holds its run folder."""
    found = [spec / point.bench / folder for spec in specs for folder in point.folders() if (spec / point.bench / folder).is_dir()]
    if not found:
        where = " or ".join(str(spec / point.bench / point.folders()[0]) for spec in specs)
        raise BodeError(f"no run folder of {point}: {where}")
    if len(found) > 1:
        raise BodeError(f"{point} has {len(found)} run folders: {', '.join(str(folder) for folder in found)}")
    return found[0] / name


def load(specs, figure):
    curves = []
    for point in figure.points:
        path = locate(specs, point, figure.file)
        frequency, magnitude, phase = read_bode(path)
        try:
            at, phase_at = crossover(frequency, magnitude, phase)
        except BodeError as error:
            raise BodeError(f"{path} {error}") from None
        curves.append(Curve(point, frequency, magnitude, phase, at, phase_at))
    return curves


def decade_label(exponent):
    prefix = PREFIXES.get(exponent - exponent % 3)
    if prefix is None:
        return f"1e{exponent} Hz"
    return f"{10 ** (exponent % 3)} {prefix}Hz"


def frequency_text(value):
    exponent = min(max(math.floor(math.log10(value) / 3) * 3, 0), 12)
    return f"{value / 10 ** exponent:.3g} {PREFIXES[exponent]}Hz"


def axis(values, include, steps):
    """Limits and tick step around the values and the included level, on the first step that gives at most MOST_TICKS ticks."""
    for step in steps:
        low = math.floor(min(*values, include) / step) * step
        high = math.ceil(max(*values, include) / step) * step
        if (high - low) / step < MOST_TICKS:
            break
    return low, max(high, low + step), step


def svg(curves, figure, run):
    """The two panels, magnitude over phase, as SVG text."""
    width, left, plot_width, legend = 940, 64, 560, 650
    top, panel, gap = 54, 240, 56
    height = top + 2 * panel + gap + 46

    frequencies = [value for curve in curves for value in curve.frequency]
    first, last = math.floor(math.log10(min(frequencies))), math.ceil(math.log10(max(frequencies)))
    last = max(last, first + 1)

    def x(frequency):
        return left + (math.log10(frequency) - first) / (last - first) * plot_width

    magnitudes = [value for curve in curves for value in curve.magnitude]
    phases = [value for curve in curves for value in curve.phase]
    panels = [("magnitude", "dB", top, axis(magnitudes, 0, (20, 40, 100)), 0),
              ("phase", "deg", top + panel + gap, axis(phases, -180, (45, 90, 180)), -180)]

    def scale(y0, limits):
        low, high = limits
        return lambda value: y0 + panel - (value - low) / (high - low) * panel

    benches = list(dict.fromkeys(point.bench for point in figure.points))
    source = f"the {figure.file} of the {' and '.join(benches)} bench{'es' if len(benches) > 1 else ''}"
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
             f"<!-- written by studies/ota/bode.py from {source} -->",
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{left}" y="24" font-size="14">sky130 OTA {figure.quantity}, run {html.escape(run)}</text>']

    for quantity, unit, y0, (*limits, step), level in panels:
        y = scale(y0, limits)

        # grid
        for tick in range(int(limits[0]), int(limits[1]) + 1, step):
            parts.append(f'<line x1="{left}" x2="{left + plot_width}" y1="{y(tick):.1f}" y2="{y(tick):.1f}" stroke="#ddd"/>')
            parts.append(f'<text x="{left - 6}" y="{y(tick) + 4:.1f}" text-anchor="end">{tick}</text>')
        for exponent in range(first, last + 1):
            parts.append(f'<line x1="{x(10 ** exponent):.1f}" x2="{x(10 ** exponent):.1f}" y1="{y0}" y2="{y0 + panel}" stroke="#ddd"/>')
            parts.append(f'<text x="{x(10 ** exponent):.1f}" y="{y0 + panel + 15}" text-anchor="middle">{decade_label(exponent)}</text>')
            if exponent < last:
                for multiple in range(2, 10):
                    at = x(multiple * 10 ** exponent)
                    parts.append(f'<line x1="{at:.1f}" x2="{at:.1f}" y1="{y0 + panel - 4}" y2="{y0 + panel}" stroke="#999"/>')
        parts.append(f'<rect x="{left}" y="{y0}" width="{plot_width}" height="{panel}" fill="none" stroke="black"/>')
        parts.append(f'<text x="16" y="{y0 + panel / 2:.1f}" text-anchor="middle" transform="rotate(-90 16 {y0 + panel / 2:.1f})">{quantity} ({unit})</text>')

        # reference level
        parts.append(f'<line x1="{left}" x2="{left + plot_width}" y1="{y(level):.1f}" y2="{y(level):.1f}" stroke="#555" stroke-dasharray="5 3"/>')
        parts.append(f'<text x="{left + 4}" y="{y(level) - 4:.1f}" fill="#555">{level} {unit}</text>')

        # curves and their crossovers
        for curve, colour in zip(curves, COLOURS):
            points = " ".join(f"{x(f):.1f},{y(v):.1f}" for f, v in zip(curve.frequency, getattr(curve, quantity)))
            parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
            marked = 0 if quantity == "magnitude" else curve.crossover_phase
            parts.append(f'<circle cx="{x(curve.crossover):.1f}" cy="{y(marked):.1f}" r="3.5" fill="white" stroke="{colour}" stroke-width="1.5"/>')

    parts.append(f'<text x="{left + plot_width / 2}" y="{height - 8}" text-anchor="middle">frequency</text>')

    # legend
    for row, (curve, colour) in enumerate(zip(curves, COLOURS)):
        y = top + 12 + row * 60
        point = curve.point
        parts.append(f'<line x1="{legend}" x2="{legend + 22}" y1="{y - 4}" y2="{y - 4}" stroke="{colour}" stroke-width="2"/>')
        parts.append(f'<text x="{legend + 30}" y="{y}">{point.corner}, {point.temp:g} C, {point.vdd:g} V</text>')
        parts.append(f'<text x="{legend + 30}" y="{y + 15}" fill="#555">{", ".join(filter(None, (point.bench, point.note)))}</text>')
        parts.append(f'<text x="{legend + 30}" y="{y + 30}" fill="#555">0 dB at {frequency_text(curve.crossover)}, PM {curve.margin:.1f} deg</text>')
    below = top + 12 + len(curves) * 60
    parts.append(f'<circle cx="{legend + 11}" cy="{below - 4}" r="3.5" fill="white" stroke="black" stroke-width="1.5"/>')
    parts.append(f'<text x="{legend + 30}" y="{below}">crossover</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bode.py", description="Bode plot of the sky130 OTA at three points of a signoff run")
    parser.add_argument("--bench", choices=sorted(FIGURES), required=True, help="ac for the differential gain, cmloop for the CM loop")
    parser.add_argument("--spec", action="append", type=Path, metavar="FOLDER",
                        help="spec folder of the run, given again for each signoff sim (default build/signoff/ota_sky130/spec)")
    parser.add_argument("--run", required=True, help="name of the run, for the title")
    parser.add_argument("--out", required=True, type=Path, help="SVG to write")
    args = parser.parse_args(argv)
    specs = args.spec or [ROOT / "build" / "signoff" / "ota_sky130" / "spec"]
    figure = FIGURES[args.bench]

    try:
        if not args.run.strip():
            raise BodeError("give the run's name with --run")
        text = svg(load(specs, figure), figure, args.run)
        args.out.write_text(text)
    except BodeError as error:
        print(f"bode: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"bode: can't write {args.out}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"bode: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
