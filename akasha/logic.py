# Conversion control logic bench

import argparse
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

from akasha.figures import say

ROOT = Path(__file__).resolve().parents[1]
DESIGN = (ROOT / "rtl" / "row_ctrl.sv", ROOT / "rtl" / "column_ctrl.sv")
MODEL = (ROOT / "model" / "row_analog.sv", ROOT / "model" / "column_analog.sv")
BENCHES = ROOT / "benches" / "logic"

COMPILE_SECONDS = 120
RUN_SECONDS = 600

# Top module, source and the count it prints, summed over the testbenches
# that print the same count
TESTBENCHES = (
    ("column_ctrl_tb", "column_ctrl_tb.sv", "failures"),
    ("row_ctrl_tb", "row_ctrl_tb.sv", "failures"),
    ("column_ctrl_reset_tb", "reset_tb.sv", "unknown_outputs"),
)
RECORDED = "column_ctrl_tb"

# The sign-off tool takes every line that starts like this as a figure
FIGURE_LIKE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?[A-Za-z_]\w*\s*=")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*")
CASE = re.compile(r"case (\S+): (pass|FAIL)\b")


class BenchError(Exception):
    pass


def read_count(lines, name):
    """The count N of the report's only line 'name = N'."""
    values = [match[2] for match in map(FIGURE.fullmatch, lines)
              if match and match[1] == name]
    if not values:
        raise BenchError(f"the report has no {name} line")
    if len(values) > 1:
        raise BenchError(f"the report has {len(values)} {name} lines")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise BenchError(f"the {name} line reads {values[0]!r}, not a count")
    return int(values[0])


def read_report(lines, name):
    """The testbench's count, checked against its case lines."""
    count = read_count(lines, name)
    if name != "failures":
        return count

    # Match the count against the cases that report a failure
    results = [match[2] for match in map(CASE.match, lines) if match]
    if not results:
        raise BenchError("the report names no case")
    failed = results.count("FAIL")
    if failed != count:
        raise BenchError(f"the report counts {count} failures but {failed} "
                         "cases failed")
    return count


def totals(counts):
    """Sum (figure, count) pairs by figure, in order of first appearance.

    A count of None stands for a testbench that did not report, and leaves
    its figure out."""
    sums = {}
    missing = set()
    for figure, count in counts:
        if count is None:
            missing.add(figure)
        sums[figure] = sums.get(figure, 0) + (count or 0)
    return {figure: total for figure, total in sums.items() if figure not in missing}


def echo(line, figure):
    # Hold back the figure, printed once it is checked, and keep any other
    # line that looks like a figure from being read as one
    match = FIGURE.fullmatch(line)
    if match and match[1] == figure:
        return
    print(f"| {line}" if FIGURE_LIKE.match(line) else line, flush=True)


def run(command, folder, seconds, figure):
    """Run a command, echo its output, return its lines."""
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} can't start: {error}") from None
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    timer = threading.Timer(seconds, stop)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            line = line.rstrip("\n")
            lines.append(line)
            echo(line, figure)
        process.wait()
    finally:
        timer.cancel()
    if expired.is_set():
        raise BenchError(f"{command[0]} timed out after {seconds} s")
    if process.returncode != 0:
        raise BenchError(f"{command[0]} exited with status {process.returncode}")
    return lines


def run_testbench(top, source, figure, folder, plusargs=()):
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)

    sources = [BENCHES / source, *DESIGN, *MODEL]
    say(f"compiling {top} from {', '.join(path.name for path in sources)}")
    run(["iverilog", "-g2012", "-I", str(BENCHES), "-s", top, "-o", str(program),
         *map(str, sources)],
        folder, COMPILE_SECONDS, figure)

    say(f"running {top} in {folder}")
    lines = run(["vvp", "-n", str(program), *plusargs], folder, RUN_SECONDS,
                figure)
    return read_report(lines, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m akasha.logic",
        description="Run the self-checking testbenches of the column and the "
        "row and the reset test of the conversion control in Icarus, and print "
        "their failures and unknown outputs.")
    parser.add_argument("--vcd", metavar="FILE",
                        help=f"record the steady group of {RECORDED} into FILE")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    recording = Path(arguments.vcd).resolve() if arguments.vcd else None

    status = 0
    counts = []
    for top, source, figure in TESTBENCHES:
        plusargs = []
        if recording and top == RECORDED:
            recording.unlink(missing_ok=True)
            recording.parent.mkdir(parents=True, exist_ok=True)
            say(f"recording the steady group into {recording}")
            plusargs.append(f"+vcd={recording}")
        try:
            count = run_testbench(top, source, figure, folder, plusargs)
            if plusargs and not (recording.is_file() and recording.stat().st_size):
                raise BenchError(f"no recording was written into {recording}")
        except BenchError as error:
            print(f"error: {top}: {error}", file=sys.stderr, flush=True)
            counts.append((figure, None))
            status = 1
            continue
        say(f"{top}: {figure} {count}")
        counts.append((figure, count))

    for figure, total in totals(counts).items():
        print(f"{figure} = {total}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
