# Macro blackbox tests

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def spice_ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError(f"cells/{cell}.spice has no subcircuit {cell}")


def verilog_ports(cell):
    text = (ROOT / "macros" / f"{cell}.v").read_text()
    found = re.findall(r"^\s*(input|output|inout)\s+wire\s+(\w+)", text, re.M)
    powered = re.search(r"`ifdef USE_POWER_PINS(.*?)`endif", text, re.S)
    power = re.findall(r"inout\s+wire\s+(\w+)", powered.group(1)) if powered else []
    return found, power


@pytest.mark.parametrize("cell", ["column", "row4"])
def test_blackbox_has_the_macro_ports(cell):
    ports = spice_ports(cell)
    found, power = verilog_ports(cell)
    print(f"{cell}: {len(found)} ports, power pins {power}")
    assert power == ["vdd", "vss"]
    assert sorted(name for _, name in found) == sorted(ports)
    directions = dict((name, direction) for direction, name in found)
    assert all(directions[name] == "output" for name in ports if name.startswith("cmp"))
    assert all(directions[name] == "input" for name in ("wr_a", "wr_b", "rd_a", "rd_b", "pre",
                                                        "ramp_rst", "ramp_dn"))
