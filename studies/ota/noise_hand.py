"""Hand input noise of the sky130 OTA at tt from the noise of its units held alone, against the noise bench.

    python3 studies/ota/noise_hand.py VALUES_CSV
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import units  # noqa: E402

ugb_hand = units.ugb_hand
HandError = units.HandError

BENCH = ugb_hand.ROOT / "benches" / "sky130" / "ota_noise.sp"
FIGURE = "noise.vn_nv"

# gamma is read here, where flicker noise adds a few percent at most
HIGH_HZ = 10e6

# The devices left out add under 1 % of the noise power, and the counted units' noise currents reach the
# outputs through the cascodes as the pair's signal current does, so the hand figure lies close to the bench
# (1.6 % below it at tt in run O6). 20 % leaves room for the small terms left out, while a noise power off by a factor
# of 2 (41 % in nV/rtHz) fails.
TOLERANCE = 0.20

SINGLE_POINT = re.compile(r"noise\s+\S+\s+\S+\s+lin\s+1\s+(\S+)\s+(\S+)", re.I)


def bench_frequency(text):
    """Hz of the bench's single-point noise run, the one that gives its figure."""
    runs = [SINGLE_POINT.fullmatch(line.strip()) for line in text.split("\n")]
    runs = [run for run in runs if run]
    if len(runs) != 1:
        raise HandError(f"the noise bench has {len(runs)} noise runs at a single frequency, not 1")
    start, stop = ugb_hand.number(runs[0][1]), ugb_hand.number(runs[0][2])
    if start != stop or not start > 0:
        raise HandError(f"the noise bench's single-point run goes from {start:g} Hz to {stop:g} Hz")
    return start


def densities(found, frequency):
    """{kind: (S_I at frequency, S_I at HIGH_HZ)} in A^2/Hz, each unit's drain current through a CCVS of 1 ohm."""
    circuit, control, probes = [], ["op"], []
    for unit in found:
        circuit += units.held(unit, unit.kind, gate_ac=True) + [f"h_{unit.kind} o_{unit.kind} 0 vd_{unit.kind}_1 1"]
        control.append(f"print {units.drain(unit.kind)}")
        probes.append(units.drain(unit.kind))
    for unit in found:
        for name, hertz in (("low", frequency), ("high", HIGH_HZ)):
            control += [f"noise v(o_{unit.kind}) vg_{unit.kind} lin 1 {hertz:g} {hertz:g}",
                        f"let {unit.kind}_{name} = onoise_spectrum", f"print {unit.kind}_{name}"]
            probes.append(f"{unit.kind}_{name}")

    values = units.simulate("noise of the OTA's units", ugb_hand.header(), circuit, control, probes)
    for unit in found:
        units.same_point(unit, values[units.drain(unit.kind)])
    return {unit.kind: (values[f"{unit.kind}_low"] ** 2, values[f"{unit.kind}_high"] ** 2) for unit in found}


def report(found, spectra, frequency, hand_nv, bench_nv, rows):
    lines = [f"unit   count   id uA   gm uS   S_I at {frequency / 1e3:g} kHz   gamma at {HIGH_HZ / 1e6:g} MHz"]
    for unit in found:
        low, high = spectra[unit.kind]
        lines.append(f"{unit.kind:<6}{unit.count:6d}{1e6 * unit.current:8.3f}{1e6 * unit.gm:8.2f}"
                     f"   {low:9.3e} A2/Hz   {units.thermal_gamma(high, unit.gm):10.2f}")
    lines += [f"gm_side     {1e6 * units.side_gm(found):9.2f} uS  (gate {ugb_hand.SIDE})",
              f"hand noise  {hand_nv:9.3f} nV/rtHz",
              f"bench noise {bench_nv:9.3f} nV/rtHz  ({', '.join(rows)})",
              f"ratio       {hand_nv / bench_nv:9.3f}  (hand / bench, {TOLERANCE:.0%} allowed)"]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        rows, defaults = ugb_hand.configuration(figure=FIGURE)
        bench_nv, found_rows = ugb_hand.bench_ugb(argv[1], rows, defaults, FIGURE)
        try:
            frequency = bench_frequency(BENCH.read_text())
        except OSError as error:
            raise HandError(f"can't read {BENCH}: {error.strerror}") from None

        found = units.operating_point()
        spectra = densities(found, frequency)
        parts = [(unit.count, spectra[unit.kind][0]) for unit in found]
        hand_nv = 1e9 * units.input_referred(units.side_gm(found), parts)
        print(report(found, spectra, frequency, hand_nv, bench_nv, found_rows))
        units.compare(hand_nv, bench_nv, TOLERANCE, ("the hand noise", "the bench's"), "nV/rtHz")
    except HandError as error:
        print(f"noise_hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
