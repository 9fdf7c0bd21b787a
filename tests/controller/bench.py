"""Controller testbench over the model's parameter sets."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

RECORD_BITS = 2000
TIMEOUT_S = 600

DIRECTED_FIGURES = ("failures", "unknown_outputs")
RECORD_FIGURES = ("bits", "ones", "error_entries", "lost_bits", "tail_on_ns", "quench_share", "check_failures",
                  "unknown_outputs")
COUNTS = {"failures", "unknown_outputs", "bits", "ones", "error_entries", "lost_bits", "check_failures"}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
MESSAGE_STARTS = ("FAIL", "check:", "unknown output")


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Read "name = value" lines, each named figure exactly once and nothing else with '='."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if "=" not in line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"unreadable line: {line}")
        name, value = match.groups()
        if name not in names:
            raise BenchError(f"unexpected figure {name}")
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        try:
            number = int(value) if name in COUNTS else float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number ({value})") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite ({value})")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("no " + ", ".join(missing) + " in the output")
    return figures


def run(vvp, params, mode, names, extra=()):
    command = ["vvp", "-n", str(vvp), f"+mode={mode}", f"+params={params}", *extra]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("vvp is not on the path") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{mode} with {params.name} took longer than {TIMEOUT_S} s") from None
    for line in result.stdout.splitlines():
        if line.startswith(MESSAGE_STARTS):
            print(f"  {line}", flush=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise BenchError(f"{mode} with {params.name} stopped with exit code {result.returncode}")
    return parse_figures(result.stdout, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vvp", type=Path, help="compiled controller testbench")
    parser.add_argument("params", type=Path, nargs="+", help="model parameter files")
    args = parser.parse_args(argv)

    failures = 0
    unknown_outputs = 0
    try:
        if not args.vvp.is_file():
            raise BenchError(f"no compiled testbench at {args.vvp}")
        for params in args.params:
            if not params.is_file():
                raise BenchError(f"no parameter file at {params}")

            # Directed cases
            directed = run(args.vvp, params, "directed", DIRECTED_FIGURES)
            print(f"controller: directed cases with {params.name}, {directed['failures']} failures, "
                  f"{directed['unknown_outputs']} unknown outputs", flush=True)
            failures += directed["failures"]
            unknown_outputs += directed["unknown_outputs"]

            # Pseudo-random record
            record = run(args.vvp, params, "record", RECORD_FIGURES, [f"+bits={RECORD_BITS}"])
            if record["bits"] != RECORD_BITS:
                raise BenchError(f"the record with {params.name} sent {record['bits']} bits, not {RECORD_BITS}")
            print(f"controller: {record['bits']} bits with {params.name}, {record['ones']} ones, "
                  f"{record['error_entries']} ERROR entries, {record['lost_bits']} lost bits, "
                  f"tail on {record['tail_on_ns']:.1f} ns a one, quench share {record['quench_share']:.3f}, "
                  f"{record['check_failures']} check failures, {record['unknown_outputs']} unknown outputs",
                  flush=True)
            failures += record["check_failures"]
            unknown_outputs += record["unknown_outputs"]
    except BenchError as error:
        print(f"controller: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
