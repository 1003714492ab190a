import argparse
import io
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brucell import bench, checks, trimsweep  # noqa: E402
from brucell.errors import BadArgument  # noqa: E402
from brucell.ngspice import NgspiceError  # noqa: E402

OUT = Path("build/trimcheck")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The trim sweep at tt on the core's schematic, each bit's step held "
                                                 f"to the limits of the row {checks.ROWS['trim']}; exits 1 when a bit "
                                                 "misses them, 2 when the sweep cannot run.")
    parser.add_argument("--config", default=checks.CONFIG)
    parser.add_argument("--netlist", default="build/spice/wien_core.spice")
    options = parser.parse_args(argv)
    try:
        least, most = checks.limits(options.config, checks.ROWS["trim"])
        netlist = Path(options.netlist).resolve()
        if not netlist.is_file():
            raise checks.CheckError(f"{netlist} is missing: run make first")
        out = OUT.resolve()
        out.mkdir(parents=True, exist_ok=True)
        header = out / "header.spice"
        header.write_text("\n".join(bench.header("tt", "typical", 27, 1.8)) + "\n")
        environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8",
                       "SIGNOFF_CAP": "typ", "SIGNOFF_DIR": str(out)}
        sweep = trimsweep.main(environment, io.StringIO(), cell="wien_core")
        errors = {bit: trimsweep.bit_error_pct(sweep.f0_hz, bit, sweep.corner) for bit in range(trimsweep.BITS)}
        for bit, value in errors.items():
            print(f"bit{bit}_err_pct = {value:.9g}")
        missed = checks.judge_bits(errors, least, most)
    except (checks.CheckError, BadArgument, NgspiceError) as problem:
        print(f"trim check: {problem}", file=sys.stderr)
        return 2
    for line in missed:
        print(line)
    return 1 if missed else 0


if __name__ == "__main__":
    os.chdir(ROOT)
    sys.exit(main())
