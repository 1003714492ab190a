from .errors import BadArgument
from .amplifiers import ota
from .prims import mirror, pair

__all__ = ["BadArgument", "mirror", "ota", "pair"]
