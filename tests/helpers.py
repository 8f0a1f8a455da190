# Shared test helpers

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "tests" / "cases"
CASES = ROOT / "build" / "test_cases"


def write_cases():
    """Write every raw-file case into CASES, from its generator or deck."""
    from tests.make_cases import main

    CASES.mkdir(parents=True, exist_ok=True)
    main(["--into", str(CASES)])

    # Run the deck that makes ngspice write a binary and an ascii file
    deck = CASES / "rc_raw.cir"
    deck.write_bytes((SOURCES / "rc_raw.cir").read_bytes())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=CASES,
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}:\n{done.stdout}{done.stderr}")
    for name in ("rc_binary.raw", "rc_ascii.raw"):
        if not (CASES / name).is_file():
            raise RuntimeError(f"ngspice wrote no {name} from {deck}")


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
