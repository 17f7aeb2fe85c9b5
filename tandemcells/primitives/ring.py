"""The ring test cells: one device inside a single or a double guard ring."""

from ..devices.mos import Finger
from ..draw import ParameterError
from . import stack


def ring(kit, name, kind, w, l, fingers, rings=1, ties=None, straps=(), layout=None):
    """One device of fingers inside a single ring (its own tie type) or a double ring.

    The double ring puts an n-tap ring in an n-well ring around the p-tap ring of an NMOS.
    """
    if rings not in (1, 2):
        raise ParameterError(f"a guard ring is single or double, not {rings}")
    if rings == 2 and kind != "nmos":
        raise ParameterError("the double ring is drawn around an NMOS")
    if fingers < 1:
        raise ParameterError(f"a ring cell needs at least one finger, not {fingers}")
    rail = kit.device(kind)["bulk"]
    row = [Finger(None, rail, rail, rail)]
    for index in range(fingers):
        row.append(Finger("m", "g", "s", "d") if index % 2 == 0 else Finger("m", "g", "d", "s"))
    row.append(Finger(None, rail, rail, rail))
    return stack.build(kit, name, kind, [(w, l)], [row], ["d", "g", "s"], rings, layout, ties=ties, straps=straps)
