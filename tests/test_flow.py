# Routed flow report tests

import pytest

from akasha.flow import (RESET_BEGIN, RESET_END, FlowError, annotation, cell_counts,
                         clock_gates, count_antenna_nets, count_drc_items,
                         count_route_drc, count_violated, failure_count, read,
                         reset_slack, total_power_uw, unannotated_drivers, worst,
                         worst_slack)
from tests.helpers import run_tool

ROUTE_DRC = """\
violation type: Short
\tsrcs: net:_054_ net:_063_
\tbbox = (28.6800, 17.7800) - (28.8200, 17.9950) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_202_ net:net26
\tbbox = (18.5600, 57.9000) - (18.7000, 58.0400) on Layer met1
violation type: Short
\tsrcs: net:VSS net:clknet_2_1__leaf_clk
\tbbox = (33.7400, 18.8000) - (33.8800, 19.2800) on Layer met1
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

LYRDB_HEAD = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category>
   <name>li.1</name>
  </category>
 </categories>
"""

LYRDB_TWO = LYRDB_HEAD + """\
 <items>
  <item>
   <category>'li.1'</category>
   <values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values>
  </item>
  <item>
   <category>'met1.2'</category>
   <values><value>edge-pair: (5,0;6,0)/(5,1;6,1)</value></values>
  </item>
 </items>
</report-database>
"""

LYRDB_CLEAN = LYRDB_HEAD + """\
 <items>
 </items>
</report-database>
"""

STA = """\
No paths found.
worst slack max 8.6358
worst slack min 0.5481
"""

POWER = """\
Annotated 1008 pin activities.
vcd          1008
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.594920e-06 5.709644e-08 4.095297e-10 1.652426e-06  64.7%
Combinational        1.117225e-07 2.114262e-07 8.364585e-10 3.239851e-07  12.7%
Clock                1.329282e-07 4.444751e-07 2.076825e-11 5.774241e-07  22.6%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.839571e-06 7.129978e-07 1.266757e-09 2.553835e-06 100.0%
                            72.0%        27.9%         0.0%
"""


def test_route_drc_count():
    print("counting the router's DRC report")
    assert count_route_drc(ROUTE_DRC) == 3
    assert count_route_drc("") == 0


def test_antenna_count_takes_last_check():
    print("reading the last antenna check of the router log")
    assert count_antenna_nets(ROUTE_LOG) == 1


def test_antenna_check_missing_fails():
    with pytest.raises(FlowError):
        count_antenna_nets("[INFO DRT-0199]   Number of violations = 0.\n")


def test_klayout_markers():
    print("counting KLayout DRC markers")
    assert count_drc_items(LYRDB_TWO) == 2
    assert count_drc_items(LYRDB_CLEAN) == 0


def test_truncated_klayout_report_fails():
    with pytest.raises(FlowError):
        count_drc_items(LYRDB_HEAD)


def test_worst_slack_known_answer():
    print("reading worst setup and hold slack")
    assert worst_slack(STA, "max") == pytest.approx(8.6358)
    assert worst_slack(STA, "min") == pytest.approx(0.5481)


@pytest.mark.parametrize("text", [
    "No paths found.\n",
    "worst slack max INF\nworst slack min INF\n",
    STA.replace("worst slack min 0.5481\n", ""),
])
def test_missing_slack_fails(text):
    with pytest.raises(FlowError):
        worst_slack(text, "min")


@pytest.mark.parametrize("slow, fast, expected", [
    (8.6358, 9.495, 8.6358),
    (9.495, 8.6358, 8.6358),
    (0.5481, -0.012, -0.012),
    (-0.012, 0.5481, -0.012),
])
def test_worst_of_corners(slow, fast, expected):
    print(f"worst of {slow} and {fast}")
    assert worst([slow, fast]) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        worst([])


def test_total_power_in_microwatts():
    print("reading the total of the power report")
    assert total_power_uw(POWER) == pytest.approx(2.553835)


def test_power_without_total_fails():
    cut = "\n".join(line for line in POWER.splitlines()
                    if not line.startswith("Total"))
    with pytest.raises(FlowError):
        total_power_uw(cut)


def test_activity_annotation():
    assert annotation(POWER) == (1008, 0)
    with pytest.raises(FlowError):
        annotation(POWER.replace("unannotated     0\n", ""))


def test_cell_counts():
    metrics = {
        "finish__design__instance__count": 379,
        "finish__design__instance__count__class:fill_cell": 583,
        "finish__design__instance__count__class:tap_cell": 75,
        "finish__design__instance__count__class:sequential_cell": 38,
        "finish__design__instance__count__class:inverter": 44,
        "finish__design__instance__count__class:multi_input_combinational_cell": 189,
        "finish__design__instance__count__class:clock_buffer": 5,
        "finish__design__instance__count__class:timing_repair_buffer": 25,
        "finish__design__instance__count__class:clock_inverter": 3,
    }
    assert cell_counts(metrics) == (304, 38, 75, 583)
    with pytest.raises(FlowError):
        cell_counts({"finish__design__instance__count": 379})


def test_failure_count():
    print("reading the testbench's failure count")
    log = "case positions: pass\ncase steady: FAIL code 3, expected 2\nfailures = 1\n"
    assert failure_count(log) == 1
    assert failure_count("case steady: pass\nfailures = 0\n") == 0
    with pytest.raises(FlowError):
        failure_count("case positions: pass\n")


def test_electrical_violations():
    print("counting slew and capacitance violations")
    report = """\
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
_364_/A                                 1.50    1.62   -0.12 (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
input2/X                                0.13    0.15   -0.02 (VIOLATED)
"""
    assert count_violated(report) == 2
    assert count_violated("") == 0


def test_unannotated_drivers():
    print("reading the parasitic annotation")
    text = "Found 1 unannotated drivers.\n _465_/SUM\nFound 0 partially unannotated drivers.\n"
    assert unannotated_drivers(text) == 1
    with pytest.raises(FlowError):
        unannotated_drivers("Found 0 partially unannotated drivers.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read(tmp_path / "5_route_drc.rpt")


def test_missing_testbench_fails_without_figures(tmp_path, monkeypatch):
    print("running the flow script without its testbench")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, figures, output, _ = run_tool("akasha.flow", "--testbench",
                                          tmp_path / "absent_tb.sv")
    assert status != 0
    assert figures == {}
    assert "missing testbench" in output


def reset_path(side, check, slack):
    return f"""\
Startpoint: reset_stages[1]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: load$_DFF_PN0_ ({check} check against rising-edge clock clk)
Path Group: asynchronous
Path Type: {side}

    Delay      Time   Description
-------------------------------------------------------------
          1001.3919   data required time
            -3.6848   data arrival time
-------------------------------------------------------------
           {slack}   slack ({"MET" if not slack.startswith("-") else "VIOLATED"})

"""


RESET_REPORT = (reset_path("max", "recovery", "997.7071")
                + f"{RESET_BEGIN}\n"
                + reset_path("max", "recovery", "997.7071")
                + reset_path("min", "removal", "-0.0415")
                + f"{RESET_END}\n"
                + "worst slack max 8.2135\nworst slack min 0.4415\n")


def test_reset_recovery_and_removal():
    print("reading the recovery and removal of the synchronised reset")
    assert reset_slack(RESET_REPORT, "max") == pytest.approx(997.7071)
    assert reset_slack(RESET_REPORT, "min") == pytest.approx(-0.0415)


def test_reset_checks_missing():
    empty = f"{RESET_BEGIN}\nNo paths found.\nNo paths found.\n{RESET_END}\n"
    assert reset_slack(empty, "max") is None
    with pytest.raises(FlowError):
        reset_slack("worst slack max 8.2135\n", "max")


def test_clock_gate_count():
    print("counting the integrated clock gates of a netlist")
    netlist = """\
 sky130_fd_sc_hd__dlclkp_1 \\columns[0].count_gate.latch  (.CLK(clknet_1_0__leaf_clk),
 sky130_fd_sc_hd__dlclkp_1 publish_gate.latch (.CLK(clknet_1_1__leaf_clk),
 sky130_fd_sc_hd__dfrtp_1 \\phase[0]$_DFF_PN0_  (.CLK(clknet_1_1__leaf_clk),
"""
    assert clock_gates(netlist) == 2
    assert clock_gates("") == 0


def test_row_without_testbench_fails(tmp_path, monkeypatch):
    print("asking for a row width that no gate-level testbench runs")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, figures, output, _ = run_tool("akasha.flow", "--columns", 3)
    assert status != 0
    assert figures == {}
    assert "no gate-level testbench" in output


def test_columns_must_be_positive():
    status, figures, _, error = run_tool("akasha.flow", "--columns", 0)
    assert status != 0
    assert figures == {}
    assert "at least one column" in error
