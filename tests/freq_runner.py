"""Runs a bench (freq, trimsweep or loopgain) on a stand-in deck in a process of its own, since libngspice holds one
circuit a process."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from brucell import freq, loopgain, trim, trimsweep  # noqa: E402
from brucell.ngspice import Ngspice  # noqa: E402

header, netlist, osdi = sys.argv[1], sys.argv[2], sys.argv[3]
bench = sys.argv[4] if len(sys.argv) > 4 else "freq"
simulator = Ngspice()
simulator.command("set num_threads=1")
if osdi:
    simulator.command(f"osdi {osdi}")
if bench == "loopgain":
    f0 = trim.law(trim.MID)
    rows = loopgain.schedule(f0)
    simulator.load(loopgain.deck(header, netlist, 1.8, f0, rows))
    result = loopgain.run(simulator, f0, rows)
else:
    simulator.load(freq.deck(header, netlist, 1.8, trim.MID))
    result = (trimsweep if bench == "trimsweep" else freq).run(simulator, 1.8)
for note in result.notes:
    print(f"note: {note}")
for name, value in result.figures():
    print(f"{name} = {value:.9g}")
