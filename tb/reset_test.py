"""Reset test of the logic in Icarus: compiles tb/reset_test.sv against the logic's sources, runs it and
prints its one line `unknowns = N`; any failure to compile, run or report exits non-zero."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "reset_test.sv"
RESULT = re.compile(r"^unknowns = (\d+)$")


class ResetTestError(RuntimeError):
    """The reset test did not run to its result."""


def run(rtl_dir, work_dir):
    """Compile and run the reset test; return the number of output bits seen unknown."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on the path")
    if not BENCH.is_file():
        raise ResetTestError(f"no bench {BENCH}")
    sources = sorted(Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no logic sources in {rtl_dir}")
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_test.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), str(BENCH),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"compile failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "reset_test.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError(f"simulation failed (exit {simulated.returncode}):\n{simulated.stdout}{simulated.stderr}")
    results = [RESULT.match(line) for line in simulated.stdout.splitlines()]
    results = [match for match in results if match]
    if len(results) != 1:
        raise ResetTestError(f"expected one line 'unknowns = N', found {len(results)}:\n{simulated.stdout}")
    return int(results[0].group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's sources")
    parser.add_argument("--work", default=str(ROOT / "build" / "reset_test"), help="folder for the build and log")
    args = parser.parse_args(argv)
    try:
        unknowns = run(args.rtl, args.work)
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
