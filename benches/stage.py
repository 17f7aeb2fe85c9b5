"""Gain and gm ratio of the stage block at a supply current of 10 uA, on either kit."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CELL = "stage"
PORTS = ("in", "out", "vdd", "vss")
CURRENT_UA = 10.0
CURRENT_TOLERANCE = 0.01
FREQUENCY = "1k"
SWEEP_STEP = 5e-3
FINE_STEP = 5e-5
RESULTS = ("idd_ua", "gm_n", "gm_p", "gain")

# extraction adds these as wiring, so they are passed over
WIRING = ("r", "c")

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such vector|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit")
RESULT = re.compile(r"^result: (\w+) = (\S+)$")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    nmos: str
    pmos: str
    letter: str

    def probe(self, device, quantity):
        return f"@{self.letter}.{'.'.join(('xdut',) + device.path)}.{self.letter}{device.model}[{quantity}]"


# Both kits wrap each MOS model in a subcircuit of the same name. In sky130 it holds the BSIM4 device
# m<model>; in sg13g2 (sg13g2_moslv_mod.lib) it holds the PSP103 device n<model> from the kit's OSDI files.
KITS = (Kit("sky130", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "m"),
        Kit("sg13g2", "sg13_lv_nmos", "sg13_lv_pmos", "n"))


@dataclass(frozen=True)
class Device:
    path: tuple
    model: str


# netlist
def cards(path, seen=()):
    """Lines of a netlist in lower case, continuations joined, comments dropped and includes read in."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path.name} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from None

    lines = []
    for line in text.lower().split("\n"):
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{path.name} begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    found = []
    for line in lines:
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        if words[0] == ".include":
            if len(words) < 2:
                raise BenchError(f"an .include in {path.name} names no file")
            found += cards(path.parent / words[1].strip("\"'"), seen + (path,))
        else:
            found.append(line)
    return found


def subcircuits(lines):
    """{name: (ports, element lines)} of every .subckt, nested definitions included."""
    found, open_cells = {}, []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise BenchError("a .subckt line names no subcircuit")
            if words[1] in found:
                raise BenchError(f"the subcircuit {words[1]} is defined twice")
            found[words[1]] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
            open_cells.append(words[1])
        elif words[0] == ".ends":
            if not open_cells:
                raise BenchError(".ends without .subckt")
            open_cells.pop()
        elif open_cells and not words[0].startswith("."):
            found[open_cells[-1]][1].append(words)
    if open_cells:
        raise BenchError(f"the subcircuit {open_cells[-1]} is not closed")
    return found


def flatten(library, cell, path=()):
    """Every device under cell, by instance path and model."""
    if len(path) > 20:
        raise BenchError(f"{cell} sits {len(path)} levels down, so the hierarchy loops")
    devices = []
    for words in library[cell][1]:
        here = path + (words[0],)
        name = ".".join(here)
        if words[0][0] in WIRING:
            continue
        if words[0][0] != "x":
            raise BenchError(f"{name} in {cell} is neither a subcircuit instance nor wiring")

        positional = [word for word in words[1:] if "=" not in word]
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) < 2:
            raise BenchError(f"{name} names no nets or no subcircuit")
        if any(settings.get(key, "1") not in ("1", "1.0") for key in ("m", "mult")):
            raise BenchError(f"{name} has a multiplier, which the gm probes would not count")

        model, nets = positional[-1], positional[:-1]
        if model in library:
            if len(nets) != len(library[model][0]):
                raise BenchError(f"{name} gives {len(nets)} nets to {model}, which has {len(library[model][0])}")
            devices += flatten(library, model, here)
        else:
            devices.append(Device(here, model))
    return devices


def transistors(path):
    """(kit, ports, NMOS devices, PMOS devices) of the stage in a netlist."""
    library = subcircuits(cards(path))
    if CELL not in library:
        raise BenchError(f"{Path(path).name} holds no .subckt {CELL}")
    ports = library[CELL][0]
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"{CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    devices = flatten(library, CELL)

    models = {device.model for device in devices}
    kits = [kit for kit in KITS if {kit.nmos, kit.pmos} & models]
    if len(kits) != 1:
        found = "transistors of both kits" if kits else "no transistor of either kit"
        raise BenchError(f"{CELL} holds {found} ({', '.join(sorted(models)) or 'no device'})")
    kit = kits[0]
    if others := sorted(models - {kit.nmos, kit.pmos}):
        raise BenchError(f"{CELL} holds {', '.join(others)} besides {kit.nmos} and {kit.pmos}")

    nmos = [device for device in devices if device.model == kit.nmos]
    pmos = [device for device in devices if device.model == kit.pmos]
    if not nmos or not pmos:
        raise BenchError(f"{CELL} holds no {kit.pmos if nmos else kit.nmos}")
    return kit, ports, nmos, pmos


# deck
def deck(kit, header, netlist, ports, nmos, pmos):
    # Dummy fingers, gate on a rail, are summed with the rest. They carry only leakage, so their gm is negligible.
    sums = []
    for name, devices in (("gm_n", nmos), ("gm_p", pmos)):
        sums.append(f"let {name} = 0")
        sums += [f"let {name} = {name} + {kit.probe(device, 'gm')}" for device in devices]

    # The input level comes from two sweeps, 5 mV steps to find where the supply current crosses the
    # target and 0.05 mV steps around that. An integrating servo in op failed to converge on the extracted
    # sky130 stage, and on sg13g2 it settled with the gate near -6 V, where the PSP model still passes 10 uA.
    return "\n".join([
        f"{CELL}: gain and gm ratio at {CURRENT_UA:g} uA supply current, {kit.name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "vsup vdd 0 dc {vdd}",
        "vgnd vss 0 dc 0",
        # the bench's nets carry the port names, so xdut follows the netlist's port order, which extraction can change
        f"xdut {' '.join(ports)} {CELL}",
        "",
        "vheld held 0 dc 0",
        "vac in held dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "let top = @vsup[dc]",
        f"dc vheld 0 $&top {SWEEP_STEP:g}",
        "let idd = -i(vsup)",
        f"meas dc start when idd={CURRENT_UA:g}u",
        f"let low = start - {SWEEP_STEP:g}",
        f"let high = start + {SWEEP_STEP:g}",
        f"dc vheld $&low $&high {FINE_STEP:g}",
        "let idd = -i(vsup)",
        f"meas dc level when idd={CURRENT_UA:g}u",
        "alter vheld dc = $&level",
        "",
        "* operating point at that level",
        "op",
        "let vin = v(in)",
        "let idd_ua = -1e6*i(vsup)",
        *sums,
        *(f"echo result: {name} = $&{name}" for name in ("vin", *RESULTS[:3])),
        "",
        "* gain, out unloaded",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let gain = mag(v(out))/mag(v(in))",
        "echo result: gain = $&gain",
        ".endc",
        ".end",
        "",
    ])


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        failed = [line.strip() for line in log.split("\n") if ERROR.search(line)]
        raise BenchError(f"ngspice ended {name} with exit code {done.returncode}"
                         + (f": {failed[0][:200]}" if failed else ""))
    return log


# figures
def results(log):
    """{name: value} of the result lines of a log; an error line, or a missing, repeated or
    non-finite value, fails."""
    if failed := [line.strip() for line in log.split("\n") if ERROR.search(line)]:
        raise BenchError(f"ngspice failed: {failed[0][:200]}")
    if "Transient op started" in log:
        raise BenchError("an operating point converged only by ngspice's transient fallback, so it may be unsettled")
    found = {}
    for line in log.split("\n"):
        if not line.startswith("result:"):
            continue
        match = RESULT.match(line.strip())
        try:
            value = float(match[2])
        except (TypeError, ValueError):
            raise BenchError(f"unreadable result line '{line.strip()}'") from None
        if match[1] in found:
            raise BenchError(f"the deck printed {match[1]} twice")
        found[match[1]] = value
    if missing := [name for name in RESULTS if name not in found]:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    if bad := [name for name in RESULTS if not math.isfinite(found[name])]:
        raise BenchError(f"{bad[0]} is {found[bad[0]]}")
    return found


def check_current(idd_ua):
    if abs(idd_ua / CURRENT_UA - 1) > CURRENT_TOLERANCE:
        raise BenchError(f"the supply current is {idd_ua:.4g} uA, more than {CURRENT_TOLERANCE:.0%} from {CURRENT_UA:g} uA")


def figures(found):
    check_current(found["idd_ua"])
    if not (found["gm_n"] > 0 and found["gm_p"] > 0):
        raise BenchError(f"gm is {found['gm_n']:.4g} S for the NMOS and {found['gm_p']:.4g} S for the PMOS")
    return {"gain": found["gain"], "gm_ratio": found["gm_n"] / found["gm_p"], "idd_ua": found["idd_ua"]}


def run(header, netlist, folder):
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    kit, ports, nmos, pmos = transistors(netlist)
    log = ngspice(Path(folder), "stage.sp", deck(kit, header, netlist, ports, nmos, pmos))
    return figures(results(log))


def main():
    try:
        found = run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"stage: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, OSError) as error:
        print(f"stage: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
