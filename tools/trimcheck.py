import argparse
import io
import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import budget  # noqa: E402
from brucell import trimsweep  # noqa: E402
from brucell.errors import BadArgument  # noqa: E402
from brucell.ngspice import NgspiceError  # noqa: E402

ROW = "trim_lsb"
OUT = Path("build/trimcheck")


class CheckError(RuntimeError):
    pass


# LIMITS

def limits(config, row=ROW):
    """(least, most) of the row in a signoff configuration, read as signoff reads it."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CheckError(f"{config}: {problem}") from None
    rows = [spec for spec in table.get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise CheckError(f"{config} holds {len(rows)} rows named {row}, expected one")
    least, most = rows[0].get("min"), rows[0].get("max")
    for name, value in (("min", least), ("max", most)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{config}: row {row} has no numeric {name}")
    return float(least), float(most)


# JUDGEMENT

def judge(figures, least, most):
    """Lines naming each bit whose step lies off the law by more than the row allows; empty when all hold."""
    missed = []
    for bit in range(trimsweep.BITS):
        name = f"bit{bit}_err_pct"
        if name not in figures:
            raise CheckError(f"the trim sweep printed no {name}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"the trim sweep printed {name} = {value!r}")
        if not least <= value <= most:
            missed.append(f"trim check: bit {bit} steps {value:+.3f} % off the trim law, outside {least:g} to {most:g}")
    return missed


# RUN

def main(argv=None):
    parser = argparse.ArgumentParser(description="The trim sweep at tt on the block's schematic, each bit's step held "
                                                 f"to the limits of the row {ROW}; exits 1 when a bit misses them.")
    parser.add_argument("--config", default="signoff/wien.toml")
    parser.add_argument("--netlist", default="build/spice/wien.spice")
    options = parser.parse_args(argv)
    try:
        least, most = limits(options.config)
        netlist = Path(options.netlist).resolve()
        if not netlist.is_file():
            raise CheckError(f"{netlist} is missing: run make first")
        out = OUT.resolve()
        out.mkdir(parents=True, exist_ok=True)
        header = out / "header.spice"
        header.write_text("\n".join(budget.header("tt", "typical", 27, 1.8)) + "\n")
        environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8",
                       "SIGNOFF_CAP": "typ", "SIGNOFF_DIR": str(out)}
        sweep = trimsweep.main(environment, io.StringIO())
        figures = dict(sweep.figures())
        for bit in range(trimsweep.BITS):
            print(f"bit{bit}_err_pct = {figures.get(f'bit{bit}_err_pct')}")
        missed = judge(figures, least, most)
    except (CheckError, BadArgument, NgspiceError, budget.BudgetError) as problem:
        print(f"trim check: {problem}", file=sys.stderr)
        return 2
    for line in missed:
        print(line)
    return 1 if missed else 0


if __name__ == "__main__":
    os.chdir(ROOT)
    sys.exit(main())
