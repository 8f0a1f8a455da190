# Row record decoder tests

import math
from pathlib import Path

import numpy as np
import pytest

from akasha.codes import DecodeError
from akasha.kernels import kernel
from akasha.rawfile import write_raw
from akasha.row import COLUMNS, SCHEDULE, decode, figures, stimulus
from tests.helpers import run_tool

START = 303.5e-6
FRAME = 100e-6
SUPPLY = 1.8
EDGE = 10e-9
HIGH, LOW = 0.97 * SUPPLY, 0.02 * SUPPLY


def step_line(points, at, level):
    points += [(at, points[-1][1]), (at + EDGE, level)]


def row_record(codes, calibration, rises, extra_valid=(), drop=()):
    """Vectors of a row record: codes[frame][column] = (code, overflow)."""
    lines = {}
    for column in range(COLUMNS):
        for bit in range(5):
            lines[f"v(code{column}_{bit})"] = [(0.0, LOW)]
            lines[f"v(trim{column}_{bit})"] = [(0.0, LOW)]
        lines[f"v(overflow{column})"] = [(0.0, LOW)]
    valid = [(0.0, LOW)]
    cmp_held = [(0.0, LOW)]

    # Calibration frame: codes and trims in phase 95, valid low
    for number, frame_codes in enumerate([calibration] + codes):
        begin = START + number * FRAME
        change = begin + 95e-6
        for column, (code, clipped) in enumerate(frame_codes):
            for bit in range(5):
                step_line(lines[f"v(code{column}_{bit})"], change, HIGH if (code & 0x1F) >> bit & 1 else LOW)
            step_line(lines[f"v(overflow{column})"], change, HIGH if clipped else LOW)
            if number == 0:
                for bit in range(5):
                    step_line(lines[f"v(trim{column}_{bit})"], change, HIGH if (code & 0x1F) >> bit & 1 else LOW)
        if number > 0:
            step_line(valid, change, HIGH)
            step_line(valid, change + 1e-6, LOW)

        # The held column's comparator falls in the down phases and rises once
        if number in rises:
            step_line(cmp_held, begin + 20e-6, LOW)
            step_line(cmp_held, begin + rises[number], HIGH)
            step_line(cmp_held, begin + 98e-6, LOW)
    for at in extra_valid:
        step_line(valid, at, HIGH)
        step_line(valid, at + 1e-6, LOW)

    end = START + (len(codes) + 1) * FRAME + 2e-6
    time = np.unique(np.concatenate([[0.0, end], *[np.array(points)[:, 0] for points in lines.values()],
                                     np.array(valid)[:, 0], np.array(cmp_held)[:, 0],
                                     np.arange(0.0, end, 0.25e-6)]))
    vectors = {"time": time, "v(vdd)": np.full(len(time), SUPPLY)}

    def sample(points):
        points = sorted(points)
        return np.interp(time, [p[0] for p in points], [p[1] for p in points])

    vectors.update({name: sample(points) for name, points in lines.items()})
    vectors["v(valid)"] = sample(valid)
    vectors["v(cmp_0)"] = sample(cmp_held)
    for name in drop:
        del vectors[name]
    return vectors


def scheduled_codes(zero, gains, clipped=()):
    """Codes of the schedule for each column's zero and full-scale gain."""
    codes = []
    for frame_number, names in enumerate(SCHEDULE, 1):
        frame_codes = []
        for column, name in enumerate(names):
            code = round(zero[column] + gains[column] * kernel(name).total / 4)
            frame_codes.append((max(-16, min(15, code)), (frame_number, column) in clipped))
        codes.append(frame_codes)
    return codes


def as_dict(results):
    return dict(results)


def quiet(_):
    return None


def test_row_figures_known_answer():
    # Column gains 12, 13, 11 and 14 codes at +4, zeros 0, 1, 0 and -1
    codes = scheduled_codes([0, 1, 0, -1], [12, 13, 11, 14])
    vectors = row_record(codes, [(-3, False), (2, False), (0, False), (12, False)],
                         {1: 64.40e-6, 2: 64.70e-6})
    result = as_dict(figures(decode(vectors, START, FRAME, report=quiet)))
    assert result["span_codes_0"] == 24
    assert result["span_codes_1"] == 26
    assert result["span_codes_2"] == 22
    assert result["span_codes_3"] == 28
    assert result["span_min_codes"] == 22
    assert result["span_max_codes"] == 28
    assert result["trim_code_0"] == -3
    assert result["trim_code_3"] == 12
    assert result["zero_code_1"] == 1
    assert result["zero_code_3"] == 1
    assert result["zero_code_abs"] == 1
    assert result["overflows"] == 0
    assert result["crosstalk_lsb"] == pytest.approx(0.30, abs=1e-3)

    # Sobel on column 0: code round(-12 * 1.7 / 4) = -5 against -5.1
    assert result["kernel_error_lsb_0"] == pytest.approx(0.1, abs=1e-9)


def test_worst_picks_in_both_orders():
    low_first = as_dict(figures(decode(row_record(
        scheduled_codes([0, 0, 0, 0], [10, 14, 12, 12]), [(0, False)] * 4,
        {1: 65e-6, 2: 64e-6}), START, FRAME, report=quiet)))
    low_last = as_dict(figures(decode(row_record(
        scheduled_codes([0, 0, 0, 0], [14, 12, 12, 10]), [(0, False)] * 4,
        {1: 64e-6, 2: 65e-6}), START, FRAME, report=quiet)))
    for result in (low_first, low_last):
        assert result["span_min_codes"] == 20
        assert result["span_max_codes"] == 28
        assert result["crosstalk_lsb"] == pytest.approx(1.0, abs=1e-3)


def test_overflow_makes_figures_nan():
    # Column 2's positive full scale (frame 1) overflows
    codes = scheduled_codes([0, 0, 0, 0], [12, 12, 12, 12], clipped={(1, 2)})
    result = as_dict(figures(decode(row_record(codes, [(0, False)] * 4, {1: 64e-6, 2: 64e-6}),
                                    START, FRAME, report=quiet)))
    assert result["overflows"] == 1
    assert math.isnan(result["span_codes_2"])
    assert math.isnan(result["span_min_codes"])
    assert math.isnan(result["kernel_error_lsb"])


def test_valid_in_calibration_frame_fails():
    codes = scheduled_codes([0, 0, 0, 0], [12, 12, 12, 12])
    vectors = row_record(codes, [(0, False)] * 4, {1: 64e-6, 2: 64e-6},
                         extra_valid=(START + 50e-6,))
    with pytest.raises(DecodeError, match="calibration frame"):
        decode(vectors, START, FRAME, report=quiet)


def test_missing_vector_fails():
    codes = scheduled_codes([0, 0, 0, 0], [12, 12, 12, 12])
    vectors = row_record(codes, [(0, False)] * 4, {1: 64e-6, 2: 64e-6}, drop=("v(trim2_3)",))
    with pytest.raises(DecodeError, match="trim2_3"):
        decode(vectors, START, FRAME, report=quiet)


def test_truncated_record_fails(tmp_path):
    codes = scheduled_codes([0, 0, 0, 0], [12, 12, 12, 12])
    vectors = row_record(codes[:3], [(0, False)] * 4, {1: 64e-6, 2: 64e-6})
    path = tmp_path / "row.raw"
    write_raw(path, vectors, title="truncated row record")
    status, figures_read, _, error = run_tool("akasha.row", "codes", path, "--start", START)
    assert status != 0
    assert "frame 4 holds 0 valid pulses" in error
    assert not figures_read


def test_committed_stimulus_is_current():
    path = Path(__file__).resolve().parent.parent / "benches" / "row_stimulus.spice"
    assert path.read_text() == stimulus(start=START)
