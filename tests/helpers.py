# Shared test helpers

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_tool(module, *arguments):
    """Run python3 -m module, return (status, figures, stdout, stderr)."""
    done = subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line:
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return done.returncode, figures, done.stdout, done.stderr


def close(value, expected, tolerance=1e-9):
    if math.isnan(expected):
        return math.isnan(value)
    return abs(value - expected) <= tolerance
