from .. import inputs
from ..errors import BadArgument
from . import wien

BLOCKS = {"wien": wien.wien}


def block(which, **keywords):
    """A block's schematic held in memory, as bru block writes it: block("wien", ratio=10, n=3, trim=4)."""
    if not isinstance(which, str) or which not in BLOCKS:
        raise BadArgument("block", f"{inputs.shown(which)} is not a block; known: {', '.join(BLOCKS)}")
    return BLOCKS[which](**keywords)
