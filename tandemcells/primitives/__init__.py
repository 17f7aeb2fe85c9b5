"""The library's primitives, by the name that the cell table gives."""

from .bias import bias
from .mirror import mirror
from .pair import pair
from .resarray import resarray
from .ring import ring

PRIMITIVES = {"pair": pair, "ring": ring, "mirror": mirror, "resarray": resarray, "bias": bias}
