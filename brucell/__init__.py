from .errors import BadArgument
from .amplifiers import ota
from .blocks import block
from .capacitors import caparray
from .cells import Cell
from .guard import guard
from .prims import mirror, pair

__all__ = ["BadArgument", "Cell", "block", "caparray", "guard", "mirror", "ota", "pair"]
