"""brucell: SKY130 layout primitives on klayout.db, and the blocks built from them."""

from .errors import BadArgument
from .prims import mirror, pair

__all__ = ["BadArgument", "mirror", "pair"]
