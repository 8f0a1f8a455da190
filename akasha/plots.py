# Datasheet plots

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from akasha.figures import say
from akasha.rawfile import RawFileError, read_raw
from akasha.spectrum import (BAND_HZ, PERIOD, RESAMPLE_POINTS, WANTED_HZ,
                             SpectrumError, two_tone)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "akasha_column.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
KERNEL_TESTS = ("sobel", "laplacian", "steered")
DEFAULT_RUNS = {
    "spectrum": "build/signoff/akasha_column.sim.intermod/spec/intermod/tt",
    "droop": "build/signoff/akasha_column.sim.droop/spec/droop",
    "kernels": "build/signoff/akasha_column.sim.column/spec",
    "transfer": "build/signoff/akasha_column.sim.model/spec/model/tt",
    "image": "build/signoff/row_datasheet.sim.image/spec/image/tt",
}
WIDTH_PX = 640
HEIGHT_PX = 400
DPI = 100
FLOOR_DBC = -120
# Reading starts at 14.5 us in the droop bench, which measures from 15.5 us
READ_START = 15.5e-6
READ_TIME = 100e-6
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    """A run needed by a plot is missing or does not hold what it should."""


def read_figures(path):
    """Return {name: value} of the 'name = value' lines of a log."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def conditions(run):
    """Return the conditions of signoff's run line, process first."""
    path = Path(run) / "run.sp"
    try:
        first = path.read_text().splitlines()[0]
    except (OSError, IndexError) as error:
        raise PlotError(f"cannot read the run line of {path}") from error
    if not first.startswith("* run at "):
        raise PlotError(f"{path} does not start with signoff's run line")
    return first[len("* run at "):]


def run_text(run):
    """Return the corner of a run folder with its supply and temperature."""
    run = Path(run)
    corner = run.name.split("_temp_")[0]
    parts = conditions(run).split(", ")
    if len(parts) < 3:
        raise PlotError(f"cannot read the conditions of {run}")
    return f"{corner} ({parts[1]}, {parts[2]})"


def command_run_text(run):
    """Return the corner of a command bench's run folder from its header."""
    path = Path(run) / "header.spice"
    if not path.is_file():
        raise PlotError(f"no header.spice in {shown_path(run)}")
    text = path.read_text()
    supply = re.search(r"(?m)^\.param vdd=(\S+)", text)
    temperature = re.search(r"(?m)^\.temp (\S+)", text)
    if not supply or not temperature:
        raise PlotError(f"{shown_path(path)} names no supply or temperature")
    return f"{Path(run).name} ({float(supply[1]):g} V, {float(temperature[1]):g} C)"


def netlist(run):
    """Return which netlist of the core a run simulated."""
    path = Path(run) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    if "* core, extracted by Magic" in text:
        return "extracted core"
    return "schematic"


def corner_folder(bench, corner):
    """Return the run folder of one corner, at its own or a set temperature."""
    bench = Path(bench)
    if (bench / corner).is_dir():
        return bench / corner
    found = sorted(bench.glob(f"{corner}_temp_*"))
    if len(found) != 1:
        raise PlotError(f"{bench} must hold one run of {corner} "
                        f"(it holds {len(found)})")
    return found[0]


def shown_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# Spectrum

def spectrum_marks(time, signal, period=PERIOD, points=RESAMPLE_POINTS,
                   band=BAND_HZ, wanted=WANTED_HZ):
    """Return the spectrum in dBc below the band edge, tones and spur."""
    result = two_tone(time, signal, period=period, points=points,
                      wanted=wanted, band=band)

    # Take the same last period and grid as the intermod figure
    time = np.asarray(time, dtype=float)
    begin = time[-1] - period
    grid = begin + np.arange(points) * (period / points)
    uniform = np.interp(grid, time, np.asarray(signal, dtype=float))
    amplitude = 2 * np.abs(np.fft.rfft(uniform)) / points
    last_bin = int(np.ceil(band * period - 1e-6)) - 1
    bins = np.arange(1, last_bin + 1)
    frequency = bins / period
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(amplitude[bins] / result.carrier_v)
    dbc = np.maximum(dbc, FLOOR_DBC)

    tones = [(hz, float(dbc[round(hz * period) - 1])) for hz in wanted]
    spur = (result.spur_hz, result.spur_dbc)
    return frequency, dbc, tones, spur


def plot_spectrum(run, out):
    run = Path(run)
    path = run / "intermod.raw"
    say(f"reading {path}")
    vectors = read_raw(path)
    for name in ("time", "v(outp)", "v(outn)"):
        if name not in vectors:
            raise PlotError(f"{path} lacks {name}")
    frequency, dbc, tones, spur = spectrum_marks(
        vectors["time"], vectors["v(outp)"] - vectors["v(outn)"])
    limit = spec_limit("intermod")

    plt = pyplot()
    figure, axes = new_figure(plt)
    khz = frequency / 1e3
    axes.vlines(khz, FLOOR_DBC, dbc, color="tab:blue", linewidth=2)
    axes.plot(khz, dbc, "o", color="tab:blue", markersize=3)
    for (hz, level), side in zip(tones, ("right", "left")):
        axes.plot(hz / 1e3, level, "v", color="black", markersize=7)
        axes.annotate(f"{hz / 1e3:g} kHz", (hz / 1e3, level),
                      textcoords="offset points", xytext=(0, 8),
                      ha=side, fontsize=8)
    axes.plot(spur[0] / 1e3, spur[1], "v", color="tab:red", markersize=7)
    axes.annotate(f"largest spur\n{spur[0] / 1e3:g} kHz, {spur[1]:.1f} dBc",
                  (spur[0] / 1e3, spur[1]), textcoords="offset points",
                  xytext=(-8, -6), ha="right", va="top", fontsize=8,
                  color="tab:red")
    axes.axhline(limit, color="gray", linestyle="--", linewidth=1)
    axes.annotate(f"limit {limit:g} dBc", (BAND_HZ / 1e3, limit),
                  textcoords="offset points", xytext=(-4, 3), ha="right",
                  fontsize=8, color="gray")
    axes.set_xlim(0, BAND_HZ / 1e3)
    axes.set_ylim(FLOOR_DBC, 15)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Amplitude of v(outp, outn) (dBc)")
    axes.grid(alpha=0.3)

    caption = (f"Run: intermod bench at {run_text(run)}, {netlist(run)} "
               f"with the extracted summing-line loads, {shown_path(run)}")
    return save(plt, figure, out, "Two-tone spectrum of one multiplier",
                caption)


# Droop

def droop_record(run):
    """Return time since reading began (us), the stored operands about
    their common modes (mV) and the read nodes' change (uV)."""
    path = Path(run) / "droop.raw"
    vectors = read_raw(path)
    names = ("time", "v(a)", "v(w)", "v(vcm_a)", "v(vcm_w)")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise PlotError(f"{path} lacks " + ", ".join(missing))
    time = vectors["time"]
    if time[-1] < READ_START + READ_TIME:
        raise PlotError(f"{path} ends at {time[-1] * 1e6:g} us, before "
                        f"{(READ_START + READ_TIME) * 1e6:g} us")
    inside = (time >= READ_START) & (time <= READ_START + READ_TIME)
    stored = {}
    change = {}
    for operand in ("a", "w"):
        node = vectors[f"v({operand})"]
        common = vectors[f"v(vcm_{operand})"]
        stored[operand] = (node - common)[inside] * 1e3
        start = np.interp(READ_START, time, node)
        change[operand] = (node[inside] - start) * 1e6
    return (time[inside] - READ_START) * 1e6, stored, change


def plot_droop(bench, out):
    records = {}
    runs = {}
    for corner in CORNERS:
        runs[corner] = corner_folder(bench, corner)
        say(f"reading {runs[corner] / 'droop.raw'}")
        records[corner] = droop_record(runs[corner])

    plt = pyplot()
    figure, (stored, change) = new_figure(plt, columns=2)
    for corner, (time, held, moved) in records.items():
        colour = COLOURS[corner]
        stored.plot(time, held["a"], color=colour, label=f"{corner} a")
        stored.plot(time, held["w"], color=colour, linestyle="--",
                    label=f"{corner} w")
        change.plot(time, moved["a"], color=colour)
        change.plot(time, moved["w"], color=colour, linestyle="--")
    stored.set_ylabel("Stored operand about its common mode (mV)")
    change.set_ylabel("Read node's change since reading began (uV)")
    for axes in (stored, change):
        axes.set_xlabel("Time since reading began (us)")
        axes.set_xlim(0, READ_TIME * 1e6)
        axes.grid(alpha=0.3)
    stored.legend(fontsize=7, ncol=3, loc="lower center")
    low, high = stored.get_ylim()
    stored.set_ylim(low - 0.4 * (high - low), high)

    runs_text = ", ".join(run_text(run) for run in runs.values())
    caption = (f"Run: droop bench (Gear "
               f"integration) at {runs_text}, schematic with the extracted "
               f"read-node loads, {shown_path(bench)}")
    return save(plt, figure, out, "Stored operands while read", caption)


# Kernels

def spec_limit(row, limits=LIMITS):
    with open(limits, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for entry in rows:
        if entry.get("name") == row:
            return entry["max"]
    raise PlotError(f"{limits} has no row {row}")


def kernel_errors(spec):
    """Return {corner: [errors in LSB]} and the netlist of the column runs."""
    spec = Path(spec)
    worst = {}
    values = spec / "values.csv"
    try:
        with open(values, newline="") as handle:
            for row in csv.DictReader(handle):
                if row["row"] == "kernels_corners":
                    worst[row["where"]] = float(row["value"])
    except OSError as error:
        raise PlotError(f"cannot read {values}: {error.strerror}") from error

    errors = {}
    netlists = set()
    for corner in CORNERS:
        run = spec / "column" / corner
        figures = read_figures(run / "post.log")
        names = [f"error_{test}_lsb" for test in KERNEL_TESTS]
        if any(name not in figures for name in names):
            raise PlotError(f"{run / 'post.log'} lacks a kernel error")
        errors[corner] = [figures[name] for name in names]
        if not all(math.isfinite(value) for value in errors[corner]):
            raise PlotError(f"{run / 'post.log'} holds a kernel error that "
                            "is not a number")

        # Check the decoded errors belong to the judged run
        if corner not in worst:
            raise PlotError(f"{values} has no kernels_corners value at "
                            f"{corner}")
        if not math.isclose(max(errors[corner]), worst[corner],
                            rel_tol=1e-6, abs_tol=1e-9):
            raise PlotError(f"the worst kernel error at {corner} is "
                            f"{max(errors[corner]):g} LSB in its post.log "
                            f"and {worst[corner]:g} LSB in {values}")
        netlists.add(netlist(run))
    if len(netlists) != 1:
        raise PlotError(f"the column runs in {spec} mix netlists")
    return errors, netlists.pop()


def plot_kernels(spec, out):
    say(f"reading {Path(spec) / 'values.csv'} and the column runs")
    errors, core = kernel_errors(spec)
    every = spec_limit("kernels_corners")
    typical = spec_limit("kernels_typical")

    plt = pyplot()
    figure, axes = new_figure(plt)
    width = 0.25
    places = np.arange(len(CORNERS))
    colours = ("tab:blue", "tab:orange", "tab:green")
    for number, (test, colour) in enumerate(zip(KERNEL_TESTS, colours)):
        heights = [errors[corner][number] for corner in CORNERS]
        bars = axes.bar(places + (number - 1) * width, heights, width,
                        color=colour, label=test)
        axes.bar_label(bars, fmt="%.2f", fontsize=7, padding=2)
    axes.axhline(every, color="black", linestyle="--", linewidth=1)
    axes.annotate(f"limit {every:g} LSB", (len(CORNERS) - 0.5, every),
                  textcoords="offset points", xytext=(-4, 3), ha="right",
                  fontsize=8)
    tt = CORNERS.index("tt")
    axes.hlines(typical, tt - 0.45, tt + 0.45, color="tab:red",
                linestyle="--", linewidth=1)
    axes.annotate(f"limit {typical:g} LSB at tt", (tt - 0.45, typical),
                  textcoords="offset points", xytext=(2, 3), fontsize=8,
                  color="tab:red")
    axes.set_xticks(places, CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    axes.set_ylim(0, every * 1.2)
    axes.set_xlabel("Corner")
    axes.set_ylabel("Kernel error after two-point correction (LSB)")
    axes.legend(fontsize=8, loc="upper center", ncol=len(KERNEL_TESTS))
    axes.grid(axis="y", alpha=0.3)

    runs_text = ", ".join(run_text(Path(spec) / "column" / corner)
                          for corner in CORNERS)
    caption = (f"Run: column bench at {runs_text}, {core}, "
               f"{shown_path(spec)}")
    return save(plt, figure, out, "Kernel errors", caption)


def read_columns(path, count):
    """Read a whitespace table with a header line, count fields a row."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{shown_path(path)} was not written")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    if not rows or any(len(row) != count for row in rows):
        raise PlotError(f"{shown_path(path)} does not hold {count} fields a row")
    return rows


def plot_transfer(run, out):
    say(f"reading {Path(run) / 'sweep.txt'} and {Path(run) / 'conversions.txt'}")
    sweep = np.array([[float(field) for field in row]
                      for row in read_columns(Path(run) / "sweep.txt", 4)])
    points = read_columns(Path(run) / "conversions.txt", 4)

    plt = pyplot()
    figure, axes = new_figure(plt)
    axes.step(sweep[:, 0], sweep[:, 1], where="mid", color="tab:blue", linewidth=1,
              label="model code")
    axes.plot(sweep[:, 0], sweep[:, 3], color="tab:blue", linewidth=0.8, alpha=0.5,
              label="model, unquantised")
    total = [float(row[1]) for row in points]
    axes.plot(total, [float(row[3]) for row in points], "o", color="tab:red",
              markersize=5, fillstyle="none", label="transistor column")
    for row in points:
        axes.annotate(row[0], (float(row[1]), float(row[3])), textcoords="offset points",
                      xytext=(4, -10), fontsize=7, color="dimgray")
    axes.set_xlabel("Summed input (full scale is 4)")
    axes.set_ylabel("Code after calibration (LSB)")
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    caption = (f"Run: model bench at {command_run_text(run)}, model fitted from block decks "
               f"of the extracted core, bias, ramp, comparator and drivers; transistor "
               f"conversions from the same bench, {shown_path(run)}")
    return save(plt, figure, out, "Transfer curve", caption)


def plot_image(run, out):
    path = Path(run) / "image.npz"
    say(f"reading {path}")
    if not path.is_file():
        raise PlotError(f"{shown_path(path)} was not written")
    data = np.load(path)
    image, names, sums, codes = data["image"], data["names"], data["sums"], data["codes"]
    dealt = data["columns"]
    zero, full = data["zero"][dealt], data["full"][dealt]
    chosen = names == "steered"
    side = image.shape[0] - 2
    if np.sum(chosen) != side * side:
        raise PlotError(f"{shown_path(path)} does not hold one steered sum a pixel")
    ideal = (zero[chosen] + (full[chosen] - zero[chosen]) * sums[chosen] / 4.0).reshape(side, side)
    column = codes[chosen].reshape(side, side).astype(float)

    plt = pyplot()
    figure, axes = new_figure(plt, 3)
    figure.subplots_adjust(left=0.04, right=0.98, top=0.9, bottom=0.2, wspace=0.25)
    axes[0].imshow(image, cmap="gray", vmin=-1, vmax=1)
    axes[0].set_title("input", fontsize=9)
    limit = max(np.max(np.abs(ideal)), np.max(np.abs(column)))
    for each, values, title in ((axes[1], ideal, "numpy, corrected"),
                                (axes[2], column, "row model")):
        shown = each.imshow(values, cmap="coolwarm", vmin=-limit, vmax=limit)
        each.set_title(f"{title} (LSB)", fontsize=9)
    figure.colorbar(shown, ax=list(axes[1:]), shrink=0.8)
    for each in axes:
        each.set_xticks([])
        each.set_yticks([])
    error = np.abs(column - ideal)
    caption = (f"Run: image bench at {command_run_text(run)}, steered 30 degree gradient of every "
               f"interior pixel through the fitted row model, four partial sums a frame and each column corrected by its own zero and full scale, worst {np.max(error):.2f} LSB; "
               f"{shown_path(run)}")
    return save(plt, figure, out, "Image run", caption)


# Figure set-up

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def new_figure(plt, columns=1):
    figure, axes = plt.subplots(1, columns, figsize=(WIDTH_PX / DPI,
                                                     HEIGHT_PX / DPI),
                                dpi=DPI)
    for each in np.atleast_1d(axes):
        each.tick_params(labelsize=8)
        each.xaxis.label.set_size(9)
        each.yaxis.label.set_size(9)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.96, bottom=0.2,
                           wspace=0.3)
    return figure, axes


def save(plt, figure, out, title, caption):
    figure.text(0.01, 0.01, caption, fontsize=6.5, color="dimgray",
                wrap=True, va="bottom")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI, metadata={"Title": title,
                                           "Description": caption})
    plt.close(figure)
    return out


PLOTS = {"spectrum": plot_spectrum, "droop": plot_droop,
         "kernels": plot_kernels, "transfer": plot_transfer, "image": plot_image}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m akasha.plots",
        description="Write the datasheet's plots as doc/NAME.png from their "
        "runs.")
    parser.add_argument("names", nargs="+", choices=sorted(PLOTS),
                        metavar="NAME", help="one of " + ", ".join(PLOTS))
    parser.add_argument("--run", action="append", default=[],
                        metavar="NAME=FOLDER",
                        help="take a plot from another run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc",
                        help="folder for the PNG files (default doc)")
    arguments = parser.parse_args(argv)

    folders = {name: ROOT / path for name, path in DEFAULT_RUNS.items()}
    for entry in arguments.run:
        name, equals, folder = entry.partition("=")
        if not equals or name not in PLOTS:
            parser.error(f"--run wants NAME=FOLDER with a NAME of "
                         f"{', '.join(PLOTS)}, not {entry!r}")
        folders[name] = Path(folder)

    failed = 0
    for name in arguments.names:
        try:
            if not folders[name].is_dir():
                raise PlotError(f"no run folder {folders[name]}")
            path = PLOTS[name](folders[name], arguments.out / f"{name}.png")
        except (PlotError, RawFileError, SpectrumError, OSError,
                ImportError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        say(f"wrote {shown_path(path)}, {path.stat().st_size / 1e3:.0f} kB")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
