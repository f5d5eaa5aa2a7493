"""March C- controller benches in Icarus: python3 -m habsram.bist bench|reset.

Run by signoff as command benches from the project's root. The simulator's output is echoed,
then the figure is printed as `name = number`; a failed compile or run, or a log that does not
read as expected, exits non-zero.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = ["rtl/march_controller.sv", "model/habsram16.sv"]
PARAMETERS = "tests/cases/habsram16_params_stated.txt"

# bench name: top module, testbench file, figure
BENCHES = {
    "bench": ("march_bench", "tb/march_bench.sv", "failures"),
    "reset": ("march_reset", "tb/march_reset.sv", "unknown_outputs"),
}

CASE = re.compile(r"^fault ([A-Za-z0-9_]+): reference (.+), controller (.+), (agree|disagree)$")
COUNT = re.compile(r"^([a-z_]+) = ([0-9]+)$")
MISSED = re.compile(r"^missed faults: (none|[A-Za-z0-9_]+(?:, [A-Za-z0-9_]+)*)$")
RESET_RUN = re.compile(r"^test (passed|failed) after ([0-9]+) cycles, ([0-9]+) output checks$")
UNKNOWN = re.compile(r"^unknown at [a-z0-9 ]+:( [a-z_]+)+$")

# A line that starts like one of ours must read in full.
BENCH_PREFIXES = ("fault", "missed", "failures")
RESET_PREFIXES = ("unknown", "test ")


class BenchError(RuntimeError):
    """A compile or run that failed, or a log that does not read as expected."""


def counts(line, names, found):
    match = COUNT.match(line)
    if not match or match.group(1) not in names:
        raise BenchError(f"unreadable line: {line!r}")
    if match.group(1) in found:
        raise BenchError(f"{match.group(1)} printed twice")
    found[match.group(1)] = int(match.group(2))


def parse_bench(text):
    """failures from march_bench's log, checked against its case lines."""
    cases = []
    totals = {}
    missed_names = None
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("fault "):
            match = CASE.match(line)
            if not match:
                raise BenchError(f"unreadable line: {line!r}")
            cases.append((match.group(1), match.group(4)))
        elif line.startswith("missed faults"):
            match = MISSED.match(line)
            if not match or missed_names is not None:
                raise BenchError(f"unreadable line: {line!r}")
            missed_names = [] if match.group(1) == "none" else match.group(1).split(", ")
        elif line.startswith(BENCH_PREFIXES):
            counts(line, ("faults_found", "faults_missed", "failures"), totals)

    for name in ("faults_found", "faults_missed", "failures"):
        if name not in totals:
            raise BenchError(f"no {name} line")
    if missed_names is None:
        raise BenchError("no missed faults line")
    names = [name for name, _ in cases]
    if "clean" not in names:
        raise BenchError("no clean case")
    if len(set(names)) != len(names):
        raise BenchError("a case is printed twice")
    if len(cases) != totals["faults_found"] + totals["faults_missed"] + 1:
        raise BenchError(f"{len(cases)} cases against {totals['faults_found']} found and "
                         f"{totals['faults_missed']} missed faults and the clean case")
    if len(missed_names) != totals["faults_missed"] or not set(missed_names) <= set(names):
        raise BenchError("the missed faults do not match faults_missed")
    disagreements = sum(1 for _, result in cases if result == "disagree")
    if disagreements != totals["failures"]:
        raise BenchError(f"failures = {totals['failures']} against {disagreements} disagreeing cases")
    return totals["failures"]


def parse_reset(text):
    """unknown_outputs from march_reset's log, checked against its unknown lines."""
    totals = {}
    runs = 0
    unknown_lines = 0
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("unknown at"):
            if not UNKNOWN.match(line):
                raise BenchError(f"unreadable line: {line!r}")
            unknown_lines += 1
        elif line.startswith("test "):
            if not RESET_RUN.match(line):
                raise BenchError(f"unreadable line: {line!r}")
            runs += 1
        elif line.startswith(RESET_PREFIXES):
            counts(line, ("unknown_outputs",), totals)

    if "unknown_outputs" not in totals:
        raise BenchError("no unknown_outputs line")
    if runs != 1:
        raise BenchError(f"{runs} test lines, 1 expected")
    if (unknown_lines == 0) != (totals["unknown_outputs"] == 0):
        raise BenchError(f"unknown_outputs = {totals['unknown_outputs']} against {unknown_lines} unknown lines")
    return totals["unknown_outputs"]


PARSERS = {"bench": parse_bench, "reset": parse_reset}


def run(command, folder, log_name):
    """Run one tool in folder, echo its output and keep it in log_name."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, errors="replace",
                                timeout=600)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise BenchError(f"{command[0]}: {exc}") from exc
    output = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(output)
    sys.stdout.write(output)
    sys.stdout.flush()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def simulate(bench, folder):
    top, testbench, _ = BENCHES[bench]
    paths = [os.path.join(ROOT, path) for path in SOURCES + [testbench]]
    parameters = os.path.join(ROOT, PARAMETERS)
    for path in paths + [parameters]:
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")

    image = os.path.join(folder, f"{top}.vvp")
    run(["iverilog", "-g2012", "-s", top, "-o", image] + paths, folder, f"{top}.compile.log")
    return run(["vvp", "-n", image, f"+habsram16_params={parameters}"], folder, f"{top}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habsram.bist")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        os.makedirs(folder, exist_ok=True)
    else:
        folder = tempfile.mkdtemp(prefix="bist_")

    try:
        figure = PARSERS[args.bench](simulate(args.bench, folder))
    except BenchError as exc:
        print(f"bist {args.bench}: {exc}", file=sys.stderr)
        return 1
    print(f"{BENCHES[args.bench][2]} = {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
