"""CM loop margin of the sky130 OTA at tt from the overshoot of a common-mode step, against the cmloop bench.

    python3 studies/ota/cm_step.py VALUES_CSV
"""

import math
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BENCH = ROOT / "benches" / "sky130" / "ota_ac.sp"
FIGURE = "cmloop.pm_deg"


sys.path.insert(0, str(HERE))
import ugb_hand  # noqa: E402

twostep = ugb_hand.bench_steps()
StepError = ugb_hand.HandError

# The step enters at vcm, the loop's own reference, so the output common mode follows T/(1+T) of the loop
# gain that the bench measures. A current stepped into both outputs reaches them through the output
# impedance over 1+T instead, where the loop's poles past the outputs act as zeros: at tt it overshoots
# 49 % against the 27 % of this step, which would read some 25 deg in place of the bench's 42.
STEP = 5e-3
START = 1e-6
EDGE = 1e-9
LATE = 3e-6
STOP = 4e-6
STEPPED = "vcm_stepped"

# The second-order reading lies within 0.5 deg of the bench at tt (42 deg) and with 1 pF added on rep (34 deg).
# 10 deg leaves room for loops whose poles past the crossover spread further, and stays below half of the
# 45 deg floor, so a margin off by half fails.
TOLERANCE_DEG = 10.0

# a response still moving by more than this part of the step between LATE and STOP has not settled,
# and one that ends outside this range of the step has run away or never followed
SETTLING = 0.02
FOLLOWING = (0.5, 1.5)


# second-order relation
def damping(overshoot):
    """Damping ratio of a second-order step with this overshoot (0.16 for 16 %); none reads as 1."""
    if not math.isfinite(overshoot) or overshoot < 0:
        raise StepError(f"an overshoot of {overshoot:g}")
    if overshoot >= 1:
        raise StepError(f"an overshoot of {overshoot:.0%} is beyond any damped second-order loop")
    if overshoot == 0:
        return 1.0
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def margin_deg(overshoot):
    """Phase margin of the loop w0^2/(s(s + 2 zeta w0)) whose closed-loop step overshoots by overshoot."""
    # overshoot = exp(-pi zeta / sqrt(1 - zeta^2)), PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))
    zeta = damping(overshoot)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def compare(step_deg, bench_deg, overshoot):
    """step less bench; more than TOLERANCE_DEG either way fails. A step without overshoot gives only a floor."""
    difference = step_deg - bench_deg
    if overshoot == 0 and difference < 0:
        return difference
    if abs(difference) > TOLERANCE_DEG:
        raise StepError(f"the step reads a margin of {step_deg:.1f} deg, {abs(difference):.1f} deg "
                        f"{'above' if difference > 0 else 'below'} the bench's {bench_deg:.1f} deg, "
                        f"more than {TOLERANCE_DEG:g} deg")
    return difference


# response
def response(rise_mv, peak_mv, late_mv):
    """Overshoot of a response that rose by rise_mv at its end, peaked at peak_mv and stood at late_mv at LATE."""
    step_mv = 1e3 * STEP
    low, high = FOLLOWING
    if not low * step_mv <= rise_mv <= high * step_mv:
        raise StepError(f"the output common mode moved {rise_mv:.3g} mV for a {step_mv:g} mV step, "
                        "so the loop ran away or never followed")
    if abs(rise_mv - late_mv) > SETTLING * step_mv:
        raise StepError(f"the output common mode still moved {abs(rise_mv - late_mv):.3g} mV after "
                        f"{1e6 * (LATE - START):g} us, so the loop did not settle")
    return max(peak_mv - rise_mv, 0.0) / rise_mv


# simulation
def stepped(circuit):
    """The bench's circuit lines with the OTA's vcm behind a step source."""
    lines, found = [], 0
    for line in circuit:
        words = line.split()
        if words[:1] and words[0].lower() == "xdut":
            nets = [word.lower() for word in words[1:-1]]
            if nets.count("vcm") != 1:
                raise StepError(f"the bench's xdut has {nets.count('vcm')} nets vcm, not 1")
            words[1 + nets.index("vcm")] = STEPPED
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != 1:
        raise StepError(f"the bench has {found} instances xdut, not 1")
    edge = START + EDGE
    return lines + [f"vstep {STEPPED} vcm dc 0 pwl(0 0 {START:g} 0 {edge:g} {STEP:g})"]


def deck():
    title, circuit, (ramp, _) = twostep.split(BENCH.read_text())
    measure = [
        "op",
        "wrnodev op.ic",
        "let held = v(integ)",
        "alter vheld dc = $&held",
        "alter vsel dc = 0",
        "alter vmode dc = 1",
        f"tran 0.5n {STOP:g} 0 1n",
        "wrnodev end.ic",
        "let output_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))",
        f"meas tran before find output_mv at={START:g}",
        f"meas tran peak max output_mv from={START:g} to={STOP:g}",
        f"meas tran late find output_mv at={LATE:g}",
        f"meas tran final find output_mv at={STOP:g}",
        "let rise_mv = final - before",
        "let peak_mv = peak - before",
        "let late_mv = late - before",
        "echo figure: rise_mv = $&rise_mv",
        "echo figure: peak_mv = $&peak_mv",
        "echo figure: late_mv = $&late_mv",
        "let vodend = 1000*(v(outp)-v(outn))",
        f"meas tran vod_end find vodend at={STOP:g}",
        "let vod_error_mv = vod_end - 1000*op1.v(target)",
        "echo check: vod_error_mv = $&vod_error_mv",
    ]
    return "\n".join([f"{title}, vcm stepped by {1e3 * STEP:g} mV", *stepped(circuit),
                      ".control", *ramp, ".endc", ".control", *measure, ".endc", ".end", ""])


def simulate():
    """(rise, peak, late) of the output common mode in mV, at tt, 27 C and 1.8 V, on the schematic."""
    text, header = deck(), ugb_hand.header()
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text("\n".join(ugb_hand.SPICEINIT) + "\n")
        (folder / "header.spice").write_text("\n".join(header) + "\n")
        try:
            found = twostep.run(text, str(folder / "header.spice"), str(ugb_hand.SCHEMATIC), folder, ugb_hand.VDD, ["vod=0"])
        except (twostep.BenchError, OSError) as error:
            raise StepError(f"the step failed: {error}") from None
    missing = [name for name in ("rise_mv", "peak_mv", "late_mv") if name not in found]
    if missing:
        raise StepError(f"the step printed no {', '.join(missing)}")
    return found["rise_mv"], found["peak_mv"], found["late_mv"]


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        rows, defaults = ugb_hand.configuration(figure=FIGURE)
        bench_deg, found = ugb_hand.bench_ugb(argv[1], rows, defaults, FIGURE)
        rise_mv, peak_mv, late_mv = simulate()
        overshoot = response(rise_mv, peak_mv, late_mv)
        step_deg = margin_deg(overshoot)
        print(f"step        {1e3 * STEP:8.2f} mV at vcm\n"
              f"rise        {rise_mv:8.3f} mV  (peak {peak_mv:.3f} mV)\n"
              f"overshoot   {100 * overshoot:8.1f} %\n"
              f"step margin {step_deg:8.1f} deg\n"
              f"bench       {bench_deg:8.1f} deg  ({', '.join(found)})")
        compare(step_deg, bench_deg, overshoot)
    except StepError as error:
        print(f"cm_step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
