#!/usr/bin/env python3
"""The logic bench: yucsaw_ctrl around the real-number models of the core, one simulation a case.

Prints each case's PASS and FAIL lines, then `failures = N` (failed checks, assertion errors, and cases that
did not run) and `unknowns = M` from the reset test. Exits non-zero when a simulation could not run or the
reset test is missing; the figures themselves are judged by whoever reads them."""

import argparse
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast")
SIMULATIONS_AT_ONCE = 2

# name, scenario, parameter file (a corner or a file under the cases folder), N
CASES = [(f"lock_{corner}_n{n}", "calibrate", corner, n) for corner in CORNERS for n in (16, 18, 20)] + [
    ("cal_fail_unreachable", "unreachable", "rnm_unreachable.txt", 20),
    ("reference_stop", "reference_stop", "typical", 20),
    ("small_error", "small_error", "typical", 20),
    ("fb_off_3pct", "fb_off", "typical", 20),
    ("fb_coincident", "fb_coincident", "typical", 20),
    ("band_search_fast_n16", "calibrate", "fast", 16),
    ("band_search_slow_n20", "calibrate", "slow", 20),
    ("end_band_reachable", "calibrate", "rnm_end_reachable.txt", 20),
    ("stall_after_lock", "stall_after_lock", "typical", 20),
]

# these compare their calibration with a clean case's, on settled supplies at the same corner and N
LATE_CASES = [
    ("late_ring", "late_ring", "typical", 20),
    ("stall_in_search", "stall_in_search", "typical", 20),
] + [(f"power_up_{corner}", "power_up", corner, 20) for corner in CORNERS] + [
    (f"vdd12_late_{corner}", "vdd12_late", corner, 20) for corner in CORNERS]
CLEAN_CASES = {case[0]: f"lock_{case[2]}_n{case[3]}" for case in LATE_CASES}

# the power-up cases take I0's and vcm's time constants at their corner, written by tools/settling_cases.py
SETTLING_SCENARIOS = ("power_up", "vdd12_late")


class BenchError(Exception):
    pass


def parameter_file(cases, source):
    path = cases / (f"rnm_{source}.txt" if source in CORNERS else source)
    if not path.is_file():
        raise BenchError(f"parameter file {path} is missing")
    return path


def settling_file(cases, corner):
    path = cases / f"settling_{corner}.txt"
    if not path.is_file():
        raise BenchError(f"settling file {path} is missing")
    return path


def sources():
    """The bench, the models and the logic, packages first."""
    files = [ROOT / "tb" / "logic_bench.sv"]
    for folder in ("model/rnm", "rtl"):
        found = sorted((ROOT / folder).glob("*.sv"))
        if not found:
            raise BenchError(f"{folder} holds no SystemVerilog")
        files += found
    if not files[0].is_file():
        raise BenchError(f"{files[0]} is missing")
    packages = [path for path in files if re.search(r"(?m)^\s*package\s", path.read_text())]
    return packages + [path for path in files if path not in packages]


def compile_bench(build):
    build.mkdir(parents=True, exist_ok=True)
    target = build / "logic_bench.vvp"
    command = ["iverilog", "-g2012", "-s", "logic_bench", "-o", str(target)] + [str(path) for path in sources()]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog did not run: {error}") from None
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed on the logic bench:\n{result.stderr.strip()[-3000:]}")
    return target


def run_case(bench, build, case, params, extra=()):
    """One case's simulation: its log, its failed checks and whether it ran to its end."""
    name, scenario, _, n = case
    command = ["vvp", "-n", str(bench), f"+params={params}", f"+n={n}", f"+case={name}",
               f"+scenario={scenario}", *extra]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
        text = result.stdout + result.stderr
        returncode = result.returncode
    except OSError as error:
        text, returncode = f"vvp did not run: {error}\n", -1
    (build / f"{name}.log").write_text(text)
    failed = len(re.findall(r"(?m)^FAIL ", text))
    errors = len(re.findall(r"(?m)^(ERROR|FATAL)\b", text))
    finished = returncode == 0 and re.search(rf"(?m)^DONE {re.escape(name)} ", text) is not None
    return {"name": name, "text": text, "failed": failed, "errors": errors, "ran": finished}


def clean_result(outcome):
    found = re.search(rf"(?m)^RESULT {re.escape(outcome['name'])} band = (\d+) code = (\d+)$", outcome["text"])
    return (int(found.group(1)), int(found.group(2))) if found else (-1, -1)


def summary_lines(outcome):
    lines = [line for line in outcome["text"].splitlines() if re.match(r"(PASS|FAIL|ERROR|FATAL)\b", line)]
    if not outcome["ran"]:
        lines.append(f"FAIL {outcome['name']} ran: the simulation did not run to its end "
                     f"(log {outcome['name']}.log)")
    return lines


def reset_unknowns(build):
    """Unknowns counted by the reset test's own runner, or None when there is no reset test."""
    bench, runner = ROOT / "tb" / "reset_test.sv", ROOT / "tb" / "reset_test.py"
    if not bench.is_file() or not runner.is_file():
        return None
    result = subprocess.run([sys.executable, str(runner), "--work", str(build / "reset_test")], capture_output=True,
                            text=True, cwd=ROOT)
    found = re.findall(r"(?m)^unknowns = (\d+)$", result.stdout)
    if result.returncode != 0 or len(found) != 1:
        raise BenchError(f"the reset test did not give one unknowns line (exit {result.returncode}): "
                         f"{(result.stdout + result.stderr).strip()[-2000:]}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases",
                        help="folder of the parameter files")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "logic")
    parser.add_argument("--only", nargs="*", help="run only the cases of these names")
    args = parser.parse_args()

    cases = [case for case in CASES + LATE_CASES if not args.only or case[0] in args.only]
    needed = {CLEAN_CASES[case[0]] for case in cases if case in LATE_CASES}
    cases = [case for case in CASES if case[0] in needed and case not in cases] + cases
    try:
        for corner in CORNERS:
            parameter_file(args.cases, corner)
        for corner in CORNERS:
            settling_file(args.cases, corner)
        params = {case[0]: parameter_file(args.cases, case[2]) for case in cases}
        settling = {case[0]: settling_file(args.cases, case[2]) for case in cases if case[1] in SETTLING_SCENARIOS}
        bench = compile_bench(args.build)
    except BenchError as error:
        print(f"logic bench: {error}")
        return 1

    outcomes = []
    with ThreadPoolExecutor(SIMULATIONS_AT_ONCE) as pool:
        first = [case for case in cases if case not in LATE_CASES]
        outcomes += pool.map(lambda case: run_case(bench, args.build, case, params[case[0]]), first)
        clean = {outcome["name"]: clean_result(outcome) for outcome in outcomes}

        def late_case(case):
            band, code = clean[CLEAN_CASES[case[0]]]
            extra = [f"+clean_band={band}", f"+clean_code={code}"]
            if case[0] in settling:
                extra.append(f"+settling={settling[case[0]]}")
            return run_case(bench, args.build, case, params[case[0]], extra)

        outcomes += pool.map(late_case, [case for case in cases if case in LATE_CASES])

    failures = 0
    for outcome in outcomes:
        for line in summary_lines(outcome):
            print(line)
        failures += outcome["failed"] + outcome["errors"] + (0 if outcome["ran"] else 1)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(outcomes)}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"failures = {failures}")

    try:
        unknowns = reset_unknowns(args.build)
    except BenchError as error:
        print(f"logic bench: {error}")
        return 1
    if unknowns is None:
        print("logic bench: the reset test (tb/reset_test.sv and tb/reset_test.py) is missing")
        return 1
    print(f"unknowns = {unknowns}")
    return 0 if all(outcome["ran"] for outcome in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
