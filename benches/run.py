import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from brucell import loopgain, osc, trimsweep  # noqa: E402
from brucell.errors import BadArgument  # noqa: E402
from brucell.ngspice import NgspiceError  # noqa: E402

BENCHES = {"osc": osc, "trimsweep": trimsweep, "loopgain": loopgain}

parser = argparse.ArgumentParser(description="A command bench of signoff/wien.toml on the cell signoff names in "
                                             "SIGNOFF_NETLIST; prints 'name = number' lines.")
parser.add_argument("bench", choices=sorted(BENCHES))
parser.add_argument("--cell", required=True, help="the subcircuit the bench drives: wien or wien_core")
options = parser.parse_args()
try:
    BENCHES[options.bench].main(os.environ, sys.stdout, cell=options.cell)
except (BadArgument, NgspiceError) as problem:
    sys.stderr.write(f"{options.bench}: {problem}\n")
    sys.exit(1)
