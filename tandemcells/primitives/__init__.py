"""The library's primitives, by the name that the cell table gives."""

from .array import array
from .bias import bias
from .caparray import caparray
from .channel_cell import channel
from .mirror import mirror
from .pair import pair
from .resarray import resarray
from .ring import ring

PRIMITIVES = {"pair": pair, "ring": ring, "mirror": mirror, "resarray": resarray, "caparray": caparray,
              "channel": channel, "bias": bias, "array": array}
