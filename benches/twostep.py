"""Runs an OTA bench deck in two steps, so that its operating point starts from the end of a supply ramp.

With --circuit, DECK holds its measurement block alone and runs on the circuit and ramp of BENCH.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# a run whose node lies further outside the rails, or whose vod ends further from its target, prints nothing
RAIL_MARGIN = 0.3
VOD_TOLERANCE_MV = 3.0

# A ramp can step the res_xhigh_po model into its false state, a body more than 100 V across. The run is
# made again with the ramps' largest time step scaled down, and one that lands there every time prints nothing.
STEP_SCALES = (1.0, 0.4, 0.16)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

IC_LINE = re.compile(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$")
FIGURE = re.compile(r"^(figure|check):\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


class OutsideRails(BenchError):
    pass


def split(deck, count=2):
    """Title, circuit lines, and the count control blocks (ramp, measurement) of a deck."""
    lines = deck.split("\n")
    title, circuit, blocks, block = lines[0], [], [], None
    for line in lines[1:]:
        word = line.strip().lower()
        if word == ".control":
            if block is not None:
                raise BenchError("a .control block opens inside another")
            block = []
        elif word == ".endc":
            if block is None:
                raise BenchError(".endc without .control")
            blocks.append(block)
            block = None
        elif block is not None:
            block.append(line)
        elif word != ".end":
            circuit.append(line)
    if block is not None:
        raise BenchError("a .control block is not closed")
    if len(blocks) != count:
        wanted = "the ramp and the measurement" if count == 2 else "its measurement alone"
        raise BenchError(f"the deck has {len(blocks)} control blocks, not {wanted}")
    return title, circuit, blocks


def borrowed(base, deck):
    """A deck of its own title and measurement block on the circuit and ramp of the deck base. The
    measurement deck holds nothing else but comments."""
    _, circuit, (ramp, _) = split(base)
    title, own, (measure,) = split(deck, 1)
    if extra := [line for line in own if line.strip() and not line.lstrip().startswith("*")]:
        raise BenchError(f"a measurement deck holds only its control block, not '{extra[0].strip()}'")
    return "\n".join([title, *circuit, ".control", *ramp, ".endc", ".control", *measure, ".endc", ".end", ""])


def number(text, line):
    """A finite value, or BenchError naming the line."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"unreadable value in '{line.strip()}'") from None
    if not math.isfinite(value):
        raise BenchError(f"a value that is not finite in '{line.strip()}'")
    return value


def solution(text):
    """Node voltages from a file that wrnodev wrote."""
    values = {}
    for line in text.split("\n"):
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unreadable line in a node file: {line}")
        values[match[1]] = number(match[2], line)
    if not values:
        raise BenchError("the node file holds no node")
    return values


def dut_nodes(circuit):
    """The port nets of the instance xdut, the block under test."""
    lines = [line.split() for line in circuit if line.split()[:1] and line.split()[0].lower() == "xdut"]
    if len(lines) != 1 or len(lines[0]) < 3:
        raise BenchError("the deck has no single instance xdut of the block under test")
    return {net.lower() for net in lines[0][1:-1]}


def outside(values, vdd, ports=None):
    """Nodes of the block more than RAIL_MARGIN outside 0 to vdd, worst first; the bench's own nodes
    (the servo, its target) are left out when the block's ports are given."""
    def ours(node):
        return ports is None or node.lower().startswith("xdut.") or node.lower() in ports

    far = [(max(-value, value - vdd), node, value) for node, value in values.items()
           if ours(node) and (value < -RAIL_MARGIN or value > vdd + RAIL_MARGIN)]
    return [(node, value) for _, node, value in sorted(far, reverse=True)]


def figures(output):
    """Figures and checks that the measurement block echoed."""
    found = {"figure": {}, "check": {}}
    for line in output.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]][match[2]] = number(match[3], line)
    return found["figure"], found["check"]


# a transient that gives up prints no Error line, only these
FAILED = re.compile(r"^\s*(Error|error:|Fatal)|simulation\(s\) aborted|Timestep too small")


def failures(log):
    """The lines of an ngspice log that say a run failed."""
    return [line for line in log.split("\n") if FAILED.search(line)]


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = failures(log)
    if done.returncode or failed:
        raise BenchError(f"ngspice failed on {name}: {failed[0].strip() if failed else done.returncode}")
    return log


def params(words):
    """.param lines from NAME=VALUE words."""
    lines = []
    for word in words:
        name, _, value = word.partition("=")
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or not value or any(c.isspace() for c in value):
            raise BenchError(f"'{word}' is not NAME=VALUE")
        lines.append(f".param {name}={value}")
    return lines


def seconds(text):
    """A SPICE time such as 50n, in seconds."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a time")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def finer(block, scale):
    """The block with the largest time step of each tran line that gives one scaled by scale."""
    lines = []
    for line in block:
        words = line.split()
        if scale != 1.0 and len(words) >= 5 and words[0].lower() == "tran":
            words[4] = f"{seconds(words[4]) * scale:.4g}"
            line = " ".join(words)
        lines.append(line)
    return lines


def run(deck, header, netlist, folder, vdd, given=()):
    """Ramp, then measurement from the ramp's end; returns the figures. given are NAME=VALUE
    parameters that the deck reads and that the header does not set."""
    title, circuit, (ramp, measure) = split(deck)
    for index, scale in enumerate(STEP_SCALES):
        try:
            return attempt(title, circuit, ramp, measure, header, netlist, folder, vdd, given, scale)
        except OutsideRails as error:
            if index + 1 == len(STEP_SCALES):
                raise
            print(f"twostep: {error}; again with the ramps' time steps at {STEP_SCALES[index + 1]:g} of the deck's",
                  file=sys.stderr)


def attempt(title, circuit, ramp, measure, header, netlist, folder, vdd, given, scale):
    ports = dut_nodes(circuit)
    head = [f'.include "{header}"', *params(given), f'.include "{netlist}"', *circuit]
    for name in ("ramp.ic", "op.ic", "end.ic"):
        (folder / name).unlink(missing_ok=True)
    ramp, measure = finer(ramp, scale), finer(measure, scale)

    # one thread, so a run repeats exactly
    ngspice(folder, "ramp.sp", "\n".join([title, *head, ".control", "set num_threads=1", *ramp, "wrnodev ramp.ic", ".endc", ".end", ""]))
    start = solution((folder / "ramp.ic").read_text())
    nodesets = [f".nodeset v({node})={value:.9g}" for node, value in start.items()]

    log = ngspice(folder, "measure.sp", "\n".join([title, *head, *nodesets, ".control", "set num_threads=1", *measure, ".endc", ".end", ""]))
    for name in ("op.ic", "end.ic"):
        path = folder / name
        if not path.exists():
            raise BenchError(f"the measurement block wrote no {name}")
        if far := outside(solution(path.read_text()), vdd, ports):
            node, value = far[0]
            raise OutsideRails(f"{len(far)} nodes lie more than {RAIL_MARGIN} V outside the rails in {name}, "
                               f"worst {node} at {value:.3f} V")
    found, checks = figures(log)
    if "vod_error_mv" not in checks:
        raise BenchError("the measurement block printed no vod_error_mv")
    if abs(checks["vod_error_mv"]) > VOD_TOLERANCE_MV:
        raise BenchError(f"vod ends {checks['vod_error_mv']:.2f} mV from its target, more than {VOD_TOLERANCE_MV} mV")
    if not found:
        raise BenchError("the measurement block printed no figure")
    return found


def arguments(argv):
    """The deck and the --param NAME=VALUE words of a command line, or None."""
    words, given = list(argv[1:]), []
    while len(words) > 1 and words[0] == "--param":
        given.append(words[1])
        words = words[2:]
    if len(words) != 1 or words[0].startswith("-"):
        return None
    return words[0], given


def circuit_arguments(argv):
    """The --circuit BENCH (or None), the deck and the --param words of a command line, or None."""
    words, base = list(argv), None
    if len(words) > 2 and words[1] == "--circuit":
        base, words = words[2], [words[0], *words[3:]]
    parsed = arguments(words)
    return None if parsed is None else (base, *parsed)


def main(argv):
    parsed = circuit_arguments(argv)
    if parsed is None:
        print("usage: python3 benches/twostep.py [--circuit BENCH] [--param NAME=VALUE]... DECK", file=sys.stderr)
        return 2
    base, deck, given = parsed
    try:
        text = Path(deck).read_text()
        if base is not None:
            text = borrowed(Path(base).read_text(), text)
        found = run(text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), given)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"twostep: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
