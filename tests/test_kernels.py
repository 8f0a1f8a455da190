# Conversion table tests

from pathlib import Path

import numpy as np
import pytest

from akasha.kernels import KERNELS, NAMES, change_time, stimulus

TABLE = {"zero": 0, "full": 4, "negfull": -4, "sobel": -1.7,
         "laplacian": 1.4, "steered": 1.862, "overrange": -4.4}


def parse_sources(text):
    sources = {}
    for line in text.splitlines():
        if line.startswith("V"):
            _, node, ground, _ = line.split()
            assert ground == "0"
            sources[node] = []
        elif line.startswith("+ ") and len(line.split()) == 3:
            sources[node].append(tuple(map(float, line.split()[1:])))
    return sources


def test_table_order_and_sums():
    assert NAMES == tuple(TABLE)
    for entry in KERNELS:
        assert entry.total == pytest.approx(TABLE[entry.name], abs=5e-4)


def test_change_times():
    assert change_time(0) == pytest.approx(42e-6)
    assert change_time(5) == pytest.approx(542e-6)
    assert change_time(1, start=10e-6, frame=200e-6) == pytest.approx(250e-6)


def test_stimulus_header():
    head = stimulus().splitlines()[:3]
    assert any("enerated" in line and "python3 -m akasha.kernels stimulus"
               in line for line in head)


@pytest.mark.parametrize("start, frame", [(2e-6, 100e-6), (5e-6, 150e-6)])
def test_stimulus_levels(start, frame):
    sources = parse_sources(stimulus(start, frame))
    assert len(sources) == 8

    # Sample every source settled, halfway through each edge and at the end
    for k in range(4):
        for node, operand in ((f"a_src{k}", "activations"),
                              (f"w_src{k}", "weights")):
            times, volts = zip(*sources[node])
            assert np.all(np.diff(times) > 0)
            previous = 0.0
            for index, entry in enumerate(KERNELS):
                target = 0.05 * getattr(entry, operand)[k]
                edge = change_time(index, start, frame)
                middle = np.interp(edge + 50e-9, times, volts)
                settled = np.interp(edge + 1e-6, times, volts)
                assert middle == pytest.approx((previous + target) / 2)
                assert settled == pytest.approx(target)
                previous = target
            assert volts[-1] == pytest.approx(previous)


def test_committed_stimulus_is_current():
    # Frame 0 calibrates and writes the first set, after three waiting frames
    path = Path(__file__).resolve().parent.parent / "benches" / "column_stimulus.spice"
    assert path.read_text() == stimulus(start=303.5e-6)
