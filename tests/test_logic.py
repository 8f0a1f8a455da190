# Logic bench report tests

import pytest

from akasha.logic import BenchError, echo, read_report, totals

FINISH = "benches/logic/column_ctrl_tb.sv:547: $finish called at 13335751000 (1ps)"


def report(*lines):
    return [*lines, FINISH]


def test_report_with_no_failures():
    lines = report("case positions: pass", "case steady: pass", "failures = 0")
    assert read_report(lines, "failures") == 0


def test_report_with_three_failures():
    lines = report(
        "case positions: FAIL frame 3 phase 95: code -1, expected 0",
        "case late_trip: pass",
        "case short_pulse: FAIL frame 4 phase 95: valid 0, expected 1",
        "case steady: FAIL frame 9 phase 1: trim -4, expected -3, and 7 more mismatches",
        "failures = 3")
    assert read_report(lines, "failures") == 3


def test_truncated_report_fails():
    lines = ["case positions: pass", "case high_before_window: pass"]
    with pytest.raises(BenchError, match="no failures line"):
        read_report(lines, "failures")


def test_count_against_failed_cases():
    lines = report("case positions: FAIL frame 3 phase 95: code -1, expected 0",
                   "failures = 0")
    with pytest.raises(BenchError, match="1 cases failed"):
        read_report(lines, "failures")


def test_reset_report():
    lines = ["reset released at 5000 ns, checking 3 frames", "unknown_outputs = 2"]
    assert read_report(lines, "unknown_outputs") == 2
    with pytest.raises(BenchError, match="not a count"):
        read_report(["unknown_outputs = x"], "unknown_outputs")


def test_echo_hides_figures(capsys):
    echo("failures = 0", "failures")
    echo("stray = 1", "failures")
    echo("case steady: pass", "failures")
    assert capsys.readouterr().out.splitlines() == ["| stray = 1", "case steady: pass"]


def test_row_report():
    print("reading a row testbench report")
    lines = report("case row_positions: pass",
                   "case row_extremes: FAIL frame 9 phase 95: code0 -16, expected 15",
                   "model codes of sum 4.0: 12 12 12 12",
                   "case row_steady: pass", "failures = 1")
    assert read_report(lines, "failures") == 1


def test_totals_over_testbenches():
    print("summing the counts of the column and row testbenches")
    counts = [("failures", 2), ("failures", 1), ("unknown_outputs", 0)]
    assert totals(counts) == {"failures": 3, "unknown_outputs": 0}


def test_totals_leave_out_a_testbench_that_did_not_report():
    counts = [("failures", 0), ("failures", None), ("unknown_outputs", 0)]
    assert totals(counts) == {"unknown_outputs": 0}
    assert totals([("unknown_outputs", None)]) == {}
