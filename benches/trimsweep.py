import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from brucell import trimsweep  # noqa: E402
from brucell.errors import BadArgument  # noqa: E402
from brucell.ngspice import NgspiceError  # noqa: E402

try:
    trimsweep.main(os.environ, sys.stdout)
except (BadArgument, NgspiceError) as problem:
    sys.stderr.write(f"trimsweep: {problem}\n")
    sys.exit(1)
