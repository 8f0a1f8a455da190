# Code stream decoder tests

import math

import numpy as np
import pytest

from akasha.codes import DecodeError, decode, figures, find_pulses
from tests.helpers import CASES, close, run_tool
from tests.make_cases import KERNEL_OVERFLOW, code_stream

NAN = math.nan


def check(figures, expected):
    for name, value in expected.items():
        assert close(figures[name], value), (name, figures[name], value)


def test_stream_with_kernel_overflow():
    status, figures, output, _ = run_tool("akasha.codes",
                                          CASES / "code_stream.raw",
                                          "--start", 2e-6, "--frame", 100e-6)
    assert status == 0

    # Gain 13/4 per unit about the zero code 1
    check(figures, {
        "cal_code": 5, "cal_overflow": 0, "trim_code": 5,
        "code_zero": 1, "code_full": 14, "code_negfull": -11,
        "code_sobel": -5, "code_laplacian": 6, "code_steered": 15,
        "overflow_zero": 0, "overflow_full": 0, "overflow_negfull": 0,
        "overflow_sobel": 0, "overflow_laplacian": 0, "overflow_steered": 1,
        "code_overrange": -13, "overflow_overrange": 0,
        "overflow_in_range": 1,
        "span_codes": 25,
        "error_sobel_lsb": abs(-5 - (1 - 3.25 * 1.7)),
        "error_laplacian_lsb": abs(6 - (1 + 3.25 * 1.4)),
        "error_steered_lsb": NAN,
        "kernel_error_lsb": NAN,
        "nfs_asymmetry_codes": 13 - 12,
    })
    assert figures["error_sobel_lsb"] == pytest.approx(0.475)
    assert figures["error_laplacian_lsb"] == pytest.approx(0.45)
    assert "steered conversion overflowed" in output


def test_stream_with_negfull_overflow():
    status, figures, output, _ = run_tool("akasha.codes",
                                          CASES / "code_stream_negfull.raw",
                                          "--vdd", 1.8)
    assert status == 0

    # Gain 3 per unit about the zero code 0
    check(figures, {
        "cal_code": -14, "cal_overflow": 0, "trim_code": -12,
        "code_zero": 0, "code_full": 12, "code_negfull": -16,
        "code_sobel": -6, "code_laplacian": 5, "code_steered": 4,
        "overflow_negfull": 1, "overflow_steered": 0,
        "code_overrange": -16, "overflow_overrange": 1,
        "overflow_in_range": 1,
        "span_codes": NAN,
        "error_sobel_lsb": 0.9, "error_laplacian_lsb": 0.8,
        "error_steered_lsb": 5.5872 - 4,
        "kernel_error_lsb": 5.5872 - 4,
        "nfs_asymmetry_codes": NAN,
    })
    assert len(figures) == 24
    for line in output.splitlines():
        if "=" in line:
            assert line.count(" = ") == 1

    # Refuse the record without a supply vector or a --vdd option
    status, figures, _, errors = run_tool("akasha.codes",
                                          CASES / "code_stream_negfull.raw")
    assert status != 0 and figures == {} and "v(vdd)" in errors


def test_threshold_is_half_the_supply():
    vectors = code_stream(KERNEL_OVERFLOW)
    quiet = {"report": lambda text: None}
    calibration, conversions = decode(vectors, **quiet)
    codes = [item.code for item in conversions]
    assert codes == [1, 14, -11, -5, 6, 15, -13]
    assert (calibration.code, calibration.trim) == (5, 5)

    # Move the high level of bit 0 either side of 0.9 V
    bit = vectors["v(code0)"]
    high = bit > 0.9
    bit[high] = 0.95
    assert [item.code for item in decode(vectors, **quiet)[1]] == codes
    bit[high] = 0.85
    calibration, conversions = decode(vectors, **quiet)
    assert [item.code for item in conversions] == [0, 14, -12, -6, 6, 14,
                                                   -14]
    assert calibration.code == 4


def test_trim_sign_and_order():
    quiet = {"report": lambda text: None}
    for code, trim in [(-14, -12), (13, 12), (-3, -3), (7, 7)]:
        vectors = code_stream([(code, False)] + KERNEL_OVERFLOW[1:])
        calibration, _ = decode(vectors, **quiet)
        assert (calibration.code, calibration.trim) == (code, trim)


def test_valid_in_calibration_frame_fails():
    vectors = code_stream(KERNEL_OVERFLOW, extra_pulses=[50e-6])
    with pytest.raises(DecodeError, match="calibration frame"):
        decode(vectors, report=lambda text: None)


@pytest.mark.parametrize("change", ["missing", "double", "cut"])
def test_bad_pulse_count_fails(change):
    if change == "double":
        vectors = code_stream(KERNEL_OVERFLOW, extra_pulses=[390e-6])
    else:
        vectors = code_stream(KERNEL_OVERFLOW)
    time = vectors["time"]
    if change == "missing":
        vectors["v(valid)"][(time > 302e-6) & (time < 402e-6)] = 0.0
    elif change == "cut":
        vectors = {name: vector[time < 773e-6]
                   for name, vector in vectors.items()}
    with pytest.raises(DecodeError, match="frame [37]"):
        decode(vectors, report=lambda text: None)


def test_pulse_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    level = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert find_pulses(time, level, np.full(5, 0.25)) == [(1.25, 3.75, True)]


def test_overflows_in_range_are_counted():
    quiet = {"report": lambda text: None}
    stream = [(0, False), (0, False), (15, True), (-16, True), (-5, False),
              (4, False), (15, True), (-16, True)]
    calibration, conversions = decode(code_stream(stream), **quiet)
    results = dict(figures(calibration, conversions)[0])
    assert results["overflow_in_range"] == 3
    assert results["overflow_overrange"] == 1

    # Leave the overrange conversion alone to overflow
    stream = [(0, False), (0, False), (12, False), (-12, False), (-5, False),
              (4, False), (6, False), (-16, True)]
    calibration, conversions = decode(code_stream(stream), **quiet)
    results = dict(figures(calibration, conversions)[0])
    assert results["overflow_in_range"] == 0
