# Two-tone spectrum tests

import math

import numpy as np
import pytest

from akasha.rawfile import write_raw
from akasha.spectrum import SpectrumError, two_tone
from tests.helpers import CASES, run_tool
from tests.make_cases import TWO_TONE, two_tone_record


def dbc(spur, carrier):
    return 20 * math.log10(spur / carrier)


# Wanted tones, spur, and a larger tone at or above 50 kHz in every record
@pytest.mark.parametrize("case, carrier_khz, carrier_v, spur_khz, spur_v", [
    ("two_tone_low", 17.5, 0.1, 2.5, 0.001),
    ("two_tone_high", 22.5, 0.12, 2.5, 0.0006),
    ("two_tone_feedthrough", 17.5, 0.1, 20.0, 0.002),
])
def test_two_tone_records(case, carrier_khz, carrier_v, spur_khz, spur_v):
    assert TWO_TONE[case][carrier_khz * 1e3] == carrier_v
    status, figures, _, _ = run_tool("akasha.intermod",
                                     CASES / f"{case}.raw")
    assert status == 0
    assert figures["carrier_khz"] == carrier_khz
    assert figures["carrier_v"] == pytest.approx(carrier_v, rel=0.01)
    assert figures["spur_khz"] == spur_khz
    assert figures["spur_dbc"] == pytest.approx(dbc(spur_v, carrier_v),
                                                abs=0.1)


def test_outputs_are_differenced():
    record = two_tone_record({17.5e3: 0.1, 22.5e3: 0.05, 5e3: 0.01})
    single = two_tone(record["time"], record["v(outp)"])
    double = two_tone(record["time"], record["v(outp)"] - record["v(outn)"])
    assert single.carrier_v == pytest.approx(0.05, rel=0.01)
    assert double.carrier_v == pytest.approx(0.1, rel=0.01)
    assert double.spur_hz == 5e3
    assert double.spur_dbc == pytest.approx(-20, abs=0.1)


def test_short_or_sparse_record_fails(tmp_path):
    record = two_tone_record({17.5e3: 0.1, 22.5e3: 0.05}, duration=390e-6)
    with pytest.raises(SpectrumError, match="spans"):
        two_tone(record["time"], record["v(outp)"])

    sparse = two_tone_record({17.5e3: 0.1, 22.5e3: 0.05}, points=600)
    with pytest.raises(SpectrumError, match="points"):
        two_tone(sparse["time"], sparse["v(outp)"])

    # Check the tool exits non-zero on the sparse record
    path = tmp_path / "sparse.raw"
    write_raw(path, sparse, title="sparse two-tone record")
    status, figures, _, errors = run_tool("akasha.intermod", path)
    assert status != 0 and figures == {} and "points" in errors


def test_exact_period_is_kept():
    time = np.linspace(0, 400e-6, 2001)
    signal = np.sin(2 * np.pi * 17.5e3 * time) + 0.01 * np.sin(
        2 * np.pi * 7.5e3 * time)
    result = two_tone(time, signal)
    assert result.spur_hz == 7.5e3
    assert result.spur_dbc == pytest.approx(-40, abs=0.01)
