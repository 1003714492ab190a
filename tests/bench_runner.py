"""Runs a bench (osc, trimsweep or loopgain) on a stand-in deck in a process of its own, since libngspice holds one
circuit a process."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from brucell import bench, loopgain, osc, trim, trimsweep  # noqa: E402
from brucell.ngspice import Ngspice  # noqa: E402

header, netlist, osdi = sys.argv[1], sys.argv[2], sys.argv[3]
name = sys.argv[4] if len(sys.argv) > 4 else "osc"
cell = sys.argv[5] if len(sys.argv) > 5 else "wien"
simulator = Ngspice()
simulator.command("set num_threads=1")
if osdi:
    simulator.command(f"osdi {osdi}")
if name == "loopgain":
    f0 = trim.law(trim.MID)
    rows = loopgain.schedule(f0)
    simulator.load(loopgain.deck(header, netlist, 1.8, f0, rows, cell))
    result = loopgain.run(simulator, f0, rows)
else:
    simulator.load(osc.deck(header, netlist, 1.8, cell=cell))
    result = (trimsweep if name == "trimsweep" else osc).run(simulator, 1.8, nets=bench.inner(netlist, cell))
bench.report(result, sys.stdout)
