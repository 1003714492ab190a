"""Runs the freq bench on a stand-in deck in a process of its own, since libngspice holds one circuit a process."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from brucell import freq, trim  # noqa: E402
from brucell.ngspice import Ngspice  # noqa: E402

header, netlist, osdi = sys.argv[1], sys.argv[2], sys.argv[3]
simulator = Ngspice()
simulator.command("set num_threads=1")
if osdi:
    simulator.command(f"osdi {osdi}")
simulator.load(freq.deck(header, netlist, 1.8, trim.MID))
result = freq.run(simulator, 1.8)
for note in result.notes:
    print(f"note: {note}")
for name, value in result.figures():
    print(f"{name} = {value:.9g}")
