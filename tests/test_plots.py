# Datasheet plot and noise helper tests

import math
import struct

import numpy as np
import pytest

from akasha.noise import (NoiseError, band_power, check_totals,
                          corner_frequency)
from akasha.plots import (CORNERS, PlotError, corner_folder, droop_record,
                          kernel_errors, main, spectrum_marks)
from akasha.rawfile import write_raw
from tests.helpers import run_tool
from tests.make_cases import two_tone_record

RUN_LINES = {"tt": "* run at tt, 1.8 V, 27 C",
             "ss_cold": "* run at ss, 1.71 V, 0 C, res high, cap high",
             "ff_hot": "* run at ff, 1.89 V, 70 C, res low, cap low"}
EXTRACTED = "* The cells of bench column\n* core, extracted by Magic\n"


def dbc(spur, carrier):
    return 20 * math.log10(spur / carrier)


def write_run(folder, corner, cells="* The cells of a bench\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(RUN_LINES[corner] + "\n.end\n")
    (folder / "cells.spice").write_text(cells)
    return folder


# Spectrum marks

@pytest.mark.parametrize("spurs, spur_khz", [
    ({5e3: 0.002, 30e3: 0.001}, 5.0),
    ({5e3: 0.001, 30e3: 0.002}, 30.0),
])
def test_largest_spur_is_marked(spurs, spur_khz):
    # A larger tone at 60 kHz lies past the band edge and must be ignored
    tones = {17.5e3: 0.1, 22.5e3: 0.06, 60e3: 0.02, **spurs}
    record = two_tone_record(tones)
    frequency, levels, wanted, spur = spectrum_marks(
        record["time"], record["v(outp)"] - record["v(outn)"])
    print(f"spur marked at {spur[0] / 1e3:g} kHz")

    assert frequency[0] == 2.5e3 and frequency[-1] == 47.5e3
    assert spur[0] / 1e3 == spur_khz
    assert spur[1] == pytest.approx(dbc(0.002, 0.1), abs=0.1)
    assert wanted[0] == (17.5e3, pytest.approx(0, abs=0.01))
    assert wanted[1][1] == pytest.approx(dbc(0.06, 0.1), abs=0.1)
    assert np.max(levels) == pytest.approx(0, abs=0.01)


# Run folders

def test_corner_folder(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "ss_cold_temp_70.0").mkdir()
    (tmp_path / "ff_hot_temp_70.0").mkdir()
    (tmp_path / "ff_hot_temp_27.0").mkdir()
    assert corner_folder(tmp_path, "tt") == tmp_path / "tt"
    assert corner_folder(tmp_path, "ss_cold") == tmp_path / "ss_cold_temp_70.0"
    with pytest.raises(PlotError, match="holds 2"):
        corner_folder(tmp_path, "ff_hot")
    with pytest.raises(PlotError, match="holds 0"):
        corner_folder(tmp_path, "sf")


def write_spec(folder, errors, worst=None):
    worst = worst or {corner: max(values) for corner, values in errors.items()}
    lines = ["row,where,value,unit,netlist"]
    lines += [f"kernels_corners,{corner},{value},LSB,schematic"
              for corner, value in worst.items()]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    for corner, values in errors.items():
        run = write_run(folder / "column" / corner, corner, EXTRACTED)
        log = [f"error_{test}_lsb = {value!r}" for test, value
               in zip(("sobel", "laplacian", "steered"), values)]
        log.append(f"kernel_error_lsb = {max(values)!r}")
        (run / "post.log").write_text("frame 4 reads -5\n" + "\n".join(log)
                                      + "\n")
    return folder


KERNELS = {"tt": [0.325, 0.15, 0.8784], "ss_cold": [0.1, 0.2, 0.4128],
           "ff_hot": [0.75, 0.5, 0.35]}


def test_kernel_errors(tmp_path):
    errors, core = kernel_errors(write_spec(tmp_path / "spec", KERNELS))
    assert errors == KERNELS
    assert core == "extracted core"


def test_kernel_errors_from_another_run_fail(tmp_path):
    worst = {corner: max(values) for corner, values in KERNELS.items()}
    worst["ss_cold"] = 0.9
    spec = write_spec(tmp_path / "spec", KERNELS, worst)
    with pytest.raises(PlotError, match="worst kernel error at ss_cold"):
        kernel_errors(spec)

    # An overflowed kernel has no error to draw
    broken = dict(KERNELS, tt=[0.325, math.nan, 0.8784])
    spec = write_spec(tmp_path / "nan", broken, worst)
    with pytest.raises(PlotError, match="not a number"):
        kernel_errors(spec)


def droop_vectors(end=120e-6):
    time = np.linspace(0, end, 1201)
    vcm_a = np.full_like(time, 0.58)
    vcm_w = np.full_like(time, 0.89)
    # 10 uV of droop over the 100 us of reading, from 15.5 us
    a = vcm_a + 0.045 - 1e-5 * np.clip((time - 15.5e-6) / 100e-6, 0, None)
    w = vcm_w + 0.048 + 0 * time
    return {"time": time, "v(a)": a, "v(w)": w, "v(vcm_a)": vcm_a,
            "v(vcm_w)": vcm_w}


def test_droop_record(tmp_path):
    path = tmp_path / "droop.raw"
    write_raw(path, droop_vectors(), title="synthetic droop record")
    time, stored, change = droop_record(tmp_path)
    assert time[0] >= 0 and time[-1] == pytest.approx(100, abs=0.1)
    assert stored["a"][0] == pytest.approx(45, abs=1e-6)
    assert stored["w"][-1] == pytest.approx(48, abs=1e-6)
    assert change["a"][-1] == pytest.approx(-10, abs=0.2)
    assert change["w"][-1] == pytest.approx(0, abs=1e-6)

    # Check a record cut before the end of reading fails
    write_raw(path, droop_vectors(end=100e-6), title="short droop record")
    with pytest.raises(PlotError, match="ends at"):
        droop_record(tmp_path)


# Missing inputs

def test_missing_run_fails(tmp_path):
    status, _, output, errors = run_tool(
        "akasha.plots", "spectrum", "--run", f"spectrum={tmp_path / 'none'}",
        "--out", tmp_path)
    assert status == 1 and "no run folder" in errors

    # An existing folder without its raw file fails too
    write_run(tmp_path / "tt", "tt")
    status, _, output, errors = run_tool(
        "akasha.plots", "spectrum", "--run", f"spectrum={tmp_path / 'tt'}",
        "--out", tmp_path)
    assert status == 1 and "intermod.raw" in errors
    assert not (tmp_path / "spectrum.png").exists()


def test_missing_post_log_fails(tmp_path):
    spec = write_spec(tmp_path / "spec", KERNELS)
    (spec / "column" / "ff_hot" / "post.log").unlink()
    with pytest.raises(PlotError, match="cannot read"):
        kernel_errors(spec)


# Noise integration

def test_band_power():
    frequency = np.logspace(0, 8, 161)
    assert band_power(frequency, np.full(161, 1e-8)) == pytest.approx(
        1e-16 * (1e8 - 1), rel=1e-9)
    flicker = 1e-6 / np.sqrt(frequency)
    assert band_power(frequency, flicker) == pytest.approx(
        1e-12 * math.log(1e8), rel=1e-9)

    # An RC low-pass of 100k and 1p integrates to kT/C
    boltzmann = 1.380649e-23 * 300.15
    pole = 1 / (2 * math.pi * 100e3 * 1e-12)
    wide = np.logspace(0, 11, 221)
    density = np.sqrt(4 * boltzmann * 100e3 / (1 + (wide / pole) ** 2))
    assert band_power(wide, density) == pytest.approx(boltzmann / 1e-12,
                                                      rel=0.01)


def test_band_power_rejects_unphysical_density():
    frequency = np.array([1.0, 10.0, 100.0])
    with pytest.raises(NoiseError, match="positive and finite"):
        band_power(frequency, np.array([1e-8, -1e-9, 1e-8]))
    with pytest.raises(NoiseError, match="positive and finite"):
        band_power(frequency, np.array([1e-8, math.nan, 1e-8]))


def test_corner_frequency():
    frequency = np.logspace(0, 8, 161)
    response = 110 / np.sqrt(1 + (frequency / 60e3) ** 2)
    assert corner_frequency(frequency, response) == pytest.approx(60e3,
                                                                  rel=0.01)
    with pytest.raises(NoiseError, match="within 3 dB"):
        corner_frequency(frequency, np.ones(161))


def test_negative_contribution_fails(tmp_path):
    path = tmp_path / "totals.raw"
    totals = {"v(onoise_total)": [1e-4], "v(onoise_total.m.x1.id)": [9e-5],
              "v(onoise_total.m.x2.id)": [-1e-6]}
    write_raw(path, totals, title="synthetic totals",
              plotname="Integrated Noise")
    with pytest.raises(NoiseError, match=r"1 contributions .*m\.x2\.id"):
        check_totals(path)

    totals["v(onoise_total.m.x2.id)"] = [1e-6]
    write_raw(path, totals, title="synthetic totals",
              plotname="Integrated Noise")
    assert check_totals(path) == 2


def test_noise_without_runs_fails(tmp_path):
    status, figures, _, errors = run_tool("akasha.noise", tmp_path,
                                          "--lsb-mv", 1.244)
    assert status == 1 and figures == {} and "cannot read" in errors


# Pictures

def png_facts(path):
    data = path.read_bytes()
    width, height = struct.unpack(">II", data[16:24])
    return width, height, len(data), data


def test_pictures_are_written(tmp_path):
    # Build one run folder of each kind
    spectrum = write_run(tmp_path / "intermod" / "tt", "tt")
    record = two_tone_record({17.5e3: 0.1, 22.5e3: 0.06, 12.5e3: 0.001})
    write_raw(spectrum / "intermod.raw", record, title="synthetic two-tone")
    droop = tmp_path / "droop"
    for corner in CORNERS:
        run = write_run(droop / f"{corner}_temp_70.0", corner)
        write_raw(run / "droop.raw", droop_vectors(),
                  title="synthetic droop record")
    spec = write_spec(tmp_path / "spec", KERNELS)

    out = tmp_path / "doc"
    status = main(["spectrum", "droop", "kernels", "--out", str(out),
                   "--run", f"spectrum={spectrum}", "--run", f"droop={droop}",
                   "--run", f"kernels={spec}"])
    assert status == 0
    captions = {"spectrum": b"intermod bench at tt", "droop": b"droop bench",
                "kernels": b"extracted core"}
    for name, caption in captions.items():
        width, height, size, data = png_facts(out / f"{name}.png")
        print(f"{name}.png is {width} by {height} px, {size} bytes")
        assert (width, height) == (640, 400)
        assert size < 100e3
        assert caption in data
