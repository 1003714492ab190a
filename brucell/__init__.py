from .errors import BadArgument
from .amplifiers import ota
from .cells import Cell
from .prims import mirror, pair

__all__ = ["BadArgument", "Cell", "mirror", "ota", "pair"]
