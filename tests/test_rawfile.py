# Raw file reader tests

import numpy as np
import pytest

from akasha.rawfile import RawFileError, read_plots, read_raw, write_raw
from tests.helpers import CASES, run_tool

BINARY = CASES / "rc_binary.raw"
ASCII = CASES / "rc_ascii.raw"
POINTS = 82


def cut(source, target, transform):
    target.write_bytes(transform(source.read_bytes()))
    return target


def data_start(raw, marker):
    return raw.index(marker) + len(marker)


def test_ngspice_files_agree():
    binary = read_raw(BINARY)
    ascii = read_raw(ASCII)
    assert list(binary) == ["time", "v(a)", "v(b)"]
    assert list(ascii) == list(binary)
    for name in binary:
        assert len(binary[name]) == POINTS
        assert ascii[name] == pytest.approx(binary[name], rel=1e-13,
                                            abs=1e-18)

    # Check the RC step response, tau 1 us, 5 us after the step
    assert binary["time"][-1] == pytest.approx(10e-6)
    charged = np.interp(6e-6, binary["time"], binary["v(b)"])
    assert charged == pytest.approx(1 - np.exp(-5), abs=2e-3)


def test_round_trip(tmp_path):
    vectors = {"time": np.array([0.0, 1e-9, 3e-9]),
               "v(x)": np.array([0.5, -1.25, 2e-7])}
    for binary in (True, False):
        path = tmp_path / f"round_{binary}.raw"
        write_raw(path, vectors, title="round trip", binary=binary)
        back = read_raw(path)
        for name in vectors:
            assert np.array_equal(back[name], vectors[name])


def test_two_plots(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(path, {"time": [0.0, 1.0], "v(x)": [1.0, 2.0]}, title="one")
    first = path.read_bytes()
    write_raw(path, {"v(x)": [3.0]}, title="two", plotname="Operating Point",
              binary=False)
    path.write_bytes(first + path.read_bytes())
    assert [plot.name for plot in read_plots(path)] == [
        "Transient Analysis", "Operating Point"]
    assert read_raw(path)["v(x)"].tolist() == [1.0, 2.0]


BINARY_DAMAGE = {
    "half record": lambda raw: raw[:-12],
    "last point missing": lambda raw: raw[:-24],
    "data missing": lambda raw: raw[:data_start(raw, b"Binary:\n")],
    "header cut": lambda raw: raw[:data_start(raw, b"Variables:\n") + 5],
    "trailing bytes": lambda raw: raw + b"\0" * 24,
    "no points line": lambda raw: raw.replace(b"No. Points: 82\n", b""),
    "no flags line": lambda raw: raw.replace(b"Flags: real\n", b""),
    "complex flag": lambda raw: raw.replace(b"Flags: real", b"Flags: complex"),
    "unknown flag": lambda raw: raw.replace(b"Flags: real",
                                            b"Flags: real stepped"),
    "more points": lambda raw: raw.replace(b"No. Points: 82",
                                           b"No. Points: 90"),
    "unknown line": lambda raw: raw.replace(b"Variables:\n",
                                            b"Offset: 0\nVariables:\n"),
}

ASCII_DAMAGE = {
    "inside a number": lambda raw: raw.rstrip(b"\n")[:-4],
    "last value missing": lambda raw: raw[:raw.rstrip(b"\n").rindex(b"\n")
                                          + 1],
    "last point missing": lambda raw: raw[:raw.index(b" 81\t")],
    "data missing": lambda raw: raw[:data_start(raw, b"Values:\n")],
    "no points line": lambda raw: raw.replace(b"No. Points: 82\n", b""),
    "no variables line": lambda raw: raw.replace(b"No. Variables: 3\n", b""),
    "bad value": lambda raw: raw.replace(b"\t0.000000000000000e+00\n",
                                         b"\t0.0000000x0000000e+00\n", 1),
    "unknown flag": lambda raw: raw.replace(b"Flags: real", b"Flags: odd"),
}


@pytest.mark.parametrize("damage", list(BINARY_DAMAGE))
def test_damaged_binary_fails(tmp_path, damage):
    path = cut(BINARY, tmp_path / "damaged.raw", BINARY_DAMAGE[damage])
    assert path.read_bytes() != BINARY.read_bytes()
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("damage", list(ASCII_DAMAGE))
def test_damaged_ascii_fails(tmp_path, damage):
    path = cut(ASCII, tmp_path / "damaged.raw", ASCII_DAMAGE[damage])
    assert path.read_bytes() != ASCII.read_bytes()
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("source", ["code_stream.raw", "two_tone_low.raw"])
def test_truncated_file_fails_the_tools(tmp_path, source):
    path = cut(CASES / source, tmp_path / source, lambda raw: raw[:-100])
    module = "akasha.codes" if "code" in source else "akasha.intermod"
    status, figures, _, errors = run_tool(module, path)
    assert status != 0
    assert figures == {}
    assert "truncated" in errors


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")
