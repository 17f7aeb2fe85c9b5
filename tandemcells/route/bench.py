"""Channel router benchmark: fixed-seed random channels of 16, 64 and 256 nets on each kit."""

import random
import statistics
import sys
import time

from ..kits import KITS, KitError, get_kit
from .channel import RouteError, route

SEED = 12
SIZES = (16, 64, 256)
RUNS = 5
USAGE = "usage: python3 -m tandemcells.route.bench [KIT ...]"


def random_channel(kit, nets, seed=SEED):
    """Pins (top, bottom) of nets nets, each with 2 to 4 pins on free columns and sides picked at random.

    The channel has two columns a net, so about three quarters of its pin places are taken.
    """
    generator = random.Random(seed * 1000 + nets)
    slots = [(side, column) for column in range(2 * nets) for side in ("top", "bottom")]
    generator.shuffle(slots)
    pitch = kit.routing["branch_pitch"]
    top, bottom = [], []
    for index in range(nets):
        for _ in range(generator.randint(2, 4)):
            side, column = slots.pop()
            (top if side == "top" else bottom).append((f"n{index}", round(column * pitch, 4)))
    return top, bottom


def measure(kit, nets):
    top, bottom = random_channel(kit, nets)
    times = []
    for _ in range(RUNS):
        start = time.perf_counter()
        plan = route(kit, top, bottom)
        times.append(time.perf_counter() - start)
    return plan, len(top) + len(bottom), statistics.median(times)


def main(argv):
    if any(argument.startswith("-") for argument in argv):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        kits = [get_kit(name) for name in argv or KITS]
    except KitError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2

    print(f"channel router, seed {SEED}, median of {RUNS} runs")
    failed = 0
    for kit in kits:
        for nets in SIZES:
            try:
                plan, pins, median = measure(kit, nets)
            except RouteError as error:
                print(f"{kit.name:7} {nets:4} nets  refused: {error}")
                failed += 1
                continue
            print(f"{kit.name:7} {nets:4} nets {pins:5} pins  tracks {plan.tracks:4}  density {plan.density:4}  "
                  f"tracks/density {plan.tracks / plan.density:.3f}  doglegs {len(plan.doglegs):3}  "
                  f"median {median * 1000:9.2f} ms")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
