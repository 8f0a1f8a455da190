# Routed flow of the conversion control

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from akasha.figures import print_figure, say

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "row_ctrl.sdc"
BENCHES = ROOT / "benches" / "logic"
MODEL = (ROOT / "model" / "row_analog.sv", ROOT / "model" / "column_analog.sv")
CORES = 2
CORNERS = ("slow", "fast")
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
RESULTS = "results/sky130hd/row_ctrl/base"
REPORTS = "reports/sky130hd/row_ctrl/base"
LOGS = "logs/sky130hd/row_ctrl/base"

# Testbench that runs each routed width, its top module named after the file.
# Its DUT instance is dut, and GATE_LEVEL makes it take the netlist.
TESTBENCHES = {
    1: BENCHES / "column_ctrl_tb.sv",
    4: BENCHES / "row_ctrl_tb.sv",
}
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or unreadable."""


# Report parsing

def count_route_drc(text):
    """Count the violations in a detailed router's DRC report."""
    return len(re.findall(r"^violation type:", text, re.M))


def count_antenna_nets(log):
    """Return the net count of the last antenna check in a router log."""
    found = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    if not found:
        raise FlowError("the router log holds no antenna check")
    return int(found[-1])


def count_drc_items(text):
    """Count the markers in a KLayout report database."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError("the KLayout DRC report is incomplete")
    return len(re.findall(r"<item>", text))


def worst_slack(text, side):
    """Return the worst slack in ns that report_worst_slack printed for side."""
    found = re.findall(rf"^worst slack {side} {NUMBER}\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"no single worst {side} slack in the timing report")
    return float(found[0])


def total_power_uw(text):
    """Return the total of a report_power table in uW."""
    found = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}",
                       text, re.M)
    if len(found) != 1:
        raise FlowError("no single total in the power report")
    return float(found[0][3]) * 1e6


def annotation(text):
    """Return (annotated, unannotated) pin counts of report_activity_annotation."""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not annotated or not missing:
        raise FlowError("no activity annotation in the power report")
    return int(annotated.group(1)), int(missing.group(1))


def failure_count(text):
    """Return the failure count that the testbench printed last."""
    found = re.findall(r"^failures = (\d+)\s*$", text, re.M)
    if not found:
        raise FlowError("the testbench printed no failure count")
    return int(found[-1])


def count_violated(text):
    """Count the pins that report_check_types marks as violated."""
    return len(re.findall(r"\(VIOLATED\)", text))


def unannotated_drivers(text):
    """Return the driver count that report_parasitic_annotation left bare."""
    found = re.search(r"^Found (\d+) unannotated drivers\.", text, re.M)
    if not found:
        raise FlowError("no parasitic annotation in the timing report")
    return int(found.group(1))


RESET_BEGIN = "reset recovery and removal"
RESET_END = "end of reset recovery and removal"


def reset_slack(text, side):
    """Return the slack in ns of the recovery (max) or removal (min) path
    printed between the reset markers, or None if none was timed."""
    section = re.search(rf"^{RESET_BEGIN}$(.*?)^{RESET_END}$", text, re.M | re.S)
    if not section:
        raise FlowError("no reset recovery and removal in the timing report")
    paths = re.findall(rf"^Path Group: asynchronous\s*\n^Path Type: {side}\s*\n"
                       rf".*?^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)",
                       section.group(1), re.M | re.S)
    if len(paths) > 1:
        raise FlowError(f"more than one reset {side} path in the timing report")
    return float(paths[0]) if paths else None


def worst(values):
    """Return the worst (least) slack of several corners."""
    values = list(values)
    if not values:
        raise FlowError("no corner gave a slack")
    return min(values)


def cell_counts(metrics):
    """Return (logic, registers, taps, fill) from the final metrics."""
    prefix = "finish__design__instance__count__class:"
    classes = {key[len(prefix):]: value for key, value in metrics.items()
               if key.startswith(prefix)}
    if "sequential_cell" not in classes:
        raise FlowError("the final metrics hold no cell classes")
    taps = classes.pop("tap_cell", 0)
    fill = classes.pop("fill_cell", 0)
    return sum(classes.values()), classes["sequential_cell"], taps, fill


def clock_gates(netlist):
    """Count the kit's integrated clock gates in a netlist."""
    return len(re.findall(r"^\s*sky130_fd_sc_hd__dlclkp_\d+\s", netlist, re.M))


# Tools

def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run(command, log, echo=None):
    """Run command into log, echo the lines that echo matches, fail on error."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            if echo and echo(line):
                say("  " + line.rstrip().replace("=", ":"))
        status = process.wait()
    if status != 0:
        raise FlowError(f"{command[0]} failed with status {status}, see {log}")
    return log.read_text(errors="replace")


def openroad(script, log):
    script_path = log.with_suffix(".tcl")
    script_path.write_text(script)
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                str(script_path)], log)


def make_command(orfs, columns):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={orfs}", f"NUM_CORES={CORES}", f"ROW_COLUMNS={columns}"]


def flow_variables(orfs, columns, names):
    # Ask the flow itself, so that each corner is timed with the Liberty it repaired with
    text = subprocess.run(make_command(orfs, columns) + [f"print-{name}" for name in names],
                          capture_output=True, text=True, check=True).stdout
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    if set(values) != set(names) or not all(values.values()):
        raise FlowError(f"the flow did not give {', '.join(names)}")
    return values


# Steps

def run_flow(orfs, columns, work):
    # Start clean so that a stale result is never measured
    shutil.rmtree(orfs, ignore_errors=True)
    stage = re.compile(r"^Running \S+\.tcl, stage|^\[ERROR|^Total\s+\d+\s+\d+\s*$")
    for target in ("finish", "drc"):
        say(f"flow: make {target} for row_ctrl with N {columns}")
        run(make_command(orfs, columns) + [target], work / f"flow_{target}.log",
            echo=stage.match)


def simulate(work, netlist, testbench):
    """Run the testbench on the routed netlist and return its VCD."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    binary = work / "gate_level.vvp"
    vcd = work / "activity.vcd"
    # The testbench goes first, because the cell models end in
    # default_nettype none and would bind the files after them. Registers
    # get 100 ps to their outputs, because the testbench checks them 1 ns
    # after it asserts rst_n and a delay of 1 ns would race that check.
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-DGATE_LEVEL",
         "-I", str(BENCHES), "-s", testbench.stem, "-o", str(binary), str(testbench), *(str(path) for path in MODEL),
         str(netlist),
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
        work / "gate_level_build.log")
    log = run(["vvp", "-n", str(binary), f"+vcd={vcd}"], work / "gate_level.log",
              echo=lambda line: line.strip() != "")

    # A failing case means that the routed netlist differs from the RTL
    failures = failure_count(log)
    if failures:
        raise FlowError(f"the routed netlist fails {failures} testbench cases")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError("the gate-level run wrote no VCD")
    return vcd


def load_routed(liberty, results):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_db {results / '6_final.odb'}",
        f"read_spef {results / '6_final.spef'}",
        "set ::clock_tree_built 1",
        f"read_sdc {SDC}",
    ])


def corner_slack(work, corner, liberty, results):
    """Return (setup, hold, recovery, removal, electrical, bare drivers) with
    one corner loaded."""
    script = "\n".join([
        load_routed(liberty, results),
        "report_parasitic_annotation",
        "check_setup -verbose",
        "report_checks -path_delay max -format full_clock_expanded -digits 3",
        "report_checks -path_delay min -format full_clock_expanded -digits 3",
        f"puts {{{RESET_BEGIN}}}",
        "report_checks -path_delay max -path_group asynchronous -format full_clock_expanded -digits 4",
        "report_checks -path_delay min -path_group asynchronous -format full_clock_expanded -digits 4",
        f"puts {{{RESET_END}}}",
        "report_check_types -max_slew -max_capacitance -max_fanout -violators",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]) + "\n"
    text = openroad(script, work / f"sta_{corner}.log")
    recovery = reset_slack(text, "max")
    removal = reset_slack(text, "min")
    if recovery is None or removal is None:
        raise FlowError(f"the {corner} corner times no recovery or no removal of the reset")
    return (worst_slack(text, "max"), worst_slack(text, "min"), recovery, removal,
            count_violated(text), unannotated_drivers(text))


def logic_power(work, liberty, results, vcd, scope):
    """Return (power in uW, annotated pins, unannotated pins) at typical."""
    script = "\n".join([
        load_routed(liberty, results),
        f"read_vcd -scope {scope} {vcd}",
        "report_activity_annotation",
        "report_power -digits 6",
    ]) + "\n"
    text = openroad(script, work / "power_typical.log")
    annotated, missing = annotation(text)
    return total_power_uw(text), annotated, missing


def violations(orfs):
    reports, logs = orfs / REPORTS, orfs / LOGS
    route = count_route_drc(read(reports / "5_route_drc.rpt"))

    # The antenna report is empty when clean, so take the count from the log
    read(reports / "drt_antennas.log")
    antenna = count_antenna_nets(read(logs / "5_2_route.log"))
    layout = count_drc_items(read(reports / "6_drc.lyrdb"))
    say(f"violations: {route} in 5_route_drc.rpt, {antenna} antenna nets "
        f"in 5_2_route.log, {layout} KLayout markers in 6_drc.lyrdb")
    return route + antenna + layout


def columns_argument(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("a row has at least one column")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m akasha.flow",
        description="Route row_ctrl for N columns through the stock flow and print "
        "its violations, slack and logic power.")
    parser.add_argument("--columns", type=columns_argument, default=1,
                        help="columns N of the routed row (default %(default)s)")
    parser.add_argument("--testbench", type=Path,
                        help="gate-level testbench, by default the one for N columns")
    args = parser.parse_args(argv)
    columns = args.columns
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / f"columns_{columns}"
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"
    results = orfs / RESULTS

    try:
        testbench = args.testbench or TESTBENCHES.get(columns)
        if testbench is None:
            raise FlowError(f"no gate-level testbench runs a row of {columns} columns")
        if not testbench.is_file():
            raise FlowError(f"missing testbench {testbench}")
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if name not in os.environ:
                raise FlowError(f"{name} is not set")

        # Place and route
        run_flow(orfs, columns, work)
        logic, registers, taps, fill = cell_counts(
            json.loads(read(orfs / LOGS / "6_report.json")))
        gates = clock_gates(read(results / "6_final.v"))
        say(f"cells: {logic} logic ({registers} registers, {gates} clock gates), "
            f"{taps} taps, {fill} fill")

        # Check routing and layout
        violation_count = violations(orfs)

        # Time each corner in its own session
        libraries = flow_variables(orfs, columns, [f"{c.upper()}_LIB_FILES" for c in CORNERS])
        setup, hold = [], []
        for corner in CORNERS:
            liberty = " ".join(libraries[f"{corner.upper()}_LIB_FILES"])
            corner_setup, corner_hold, recovery, removal, electrical, bare = corner_slack(
                work, corner, liberty, results)
            say(f"{corner}: setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns, "
                f"reset recovery {recovery:.3f} ns, removal {removal:.3f} ns, "
                f"{electrical} slew, capacitance or fanout violations, "
                f"{bare} drivers without parasitics")
            if recovery < 0 or removal < 0:
                raise FlowError(f"the synchronised reset misses recovery or removal at {corner}")
            setup.append(corner_setup)
            hold.append(corner_hold)

        # Take power from the activity of the gate-level testbench
        say(f"gate-level run of {testbench}")
        vcd = simulate(work, results / "6_final.v", testbench)
        liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / TYPICAL
        power, annotated, missing = logic_power(work, liberty, results, vcd,
                                                f"{testbench.stem}/dut")
        say(f"typical power: {annotated} pins annotated from the VCD, {missing} not")
        if missing:
            raise FlowError(f"{missing} pins have no activity in the VCD")
    except (FlowError, OSError, subprocess.CalledProcessError) as error:
        say(f"flow failed: {error}".replace("=", ":"))
        return 1

    print_figure("violations", violation_count)
    print_figure("setup_slack_ns", worst(setup))
    print_figure("hold_slack_ns", worst(hold))
    print_figure("logic_power_uw", power)
    if columns > 1:
        print_figure("logic_power_per_column_uw", power / columns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
