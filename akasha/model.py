# Column model bench

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from akasha import blockfit, modelrun
from akasha.codes import DecodeError, decode
from akasha.figures import print_figure, say
from akasha.fitting import FitError, crossings
from akasha.kernels import KERNELS, kernel
from akasha.rawfile import RawFileError, read_raw

DECKS = ("transfer", "load", "memory", "ramp", "comparator")
# Frames of the ramp deck whose rates and kicks are fitted: outp on, above
# and below outn
RAMP_RUNS = ("zero", "positive", "negative")
PERIOD_NS = 1000.0
KERNEL_TESTS = ("sobel", "laplacian", "steered")
COLUMN_DECK = "benches/column.sp"
COLUMN_START = 303.5e-6
SWEEP_POINTS = 161
# Core levels are read from the extracted netlist, so the column deck's own
# include of the core schematic is dropped.
DROPPED_INCLUDES = ("$ROOT/cells/core.spice",)
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
SPICE_ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                         r"failed to load|cannot open|unknown subckt|no such command")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    """A simulation of the model bench failed or gave no usable record."""


def command_environment(default_folder):
    """Return the run folder, header, netlist and supply of a command bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", default_folder))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist, float(vdd)


# Decks

def write_deck(template, target, header, netlist, root):
    text = Path(template).read_text()
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".include") and any(name in line for name in DROPPED_INCLUDES):
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    text = text.replace("$ROOT", str(root))
    Path(target).write_text(text)


def kit_cells(deck_text, netlist, target):
    """Copy the kit cells that the deck uses and the netlist lacks into target."""
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", deck_text))
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text()))
    missing = sorted(used - defined)
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent"), KIT_CELLS)
    if missing and not library.is_file():
        raise BenchError(f"kit cell library {library} not found")
    text = library.read_text() if missing else ""
    blocks = []
    for name in missing:
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
        if not found:
            raise BenchError(f"kit cell {name} is not in {library}")
        blocks.append(found.group(0))
    Path(target).write_text("* Kit cells of the column bench\n" + "\n".join(blocks) + "\n")


def column_deck(target, header, netlist, root, deck=COLUMN_DECK):
    """Write the column bench, or another, with the corner's header and cells in front."""
    text = Path(root, deck).read_text().splitlines()
    title, body = text[0], text[1:]
    cells = Path(target).with_name("kit_cells.spice")
    kit_cells("\n".join(body), netlist, cells)
    lines = [title, f".include {header}", f".include {netlist}", f".include {cells}"]
    lines += inline(body, root)
    Path(target).write_text("\n".join(lines) + "\n")


def inline(body, root):
    """Inline the project's includes, whose text names $ROOT too (d_cosim)."""
    lines = []
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".include" and "$ROOT" in line:
            if any(name in line for name in DROPPED_INCLUDES):
                continue
            path = Path(words[1].replace("$ROOT", str(root)))
            if not path.is_file():
                raise BenchError(f"included file {path} not found")
            lines += inline(path.read_text().splitlines(), root)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def start_ngspice(name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's models need ngspice's HSPICE compatibility mode, which the
    # sign-off tool sets for its own decks but not for a command's.
    (folder / ".spiceinit").write_text(SPICE_INIT)
    log = open(folder / f"{name}.log", "w")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_ngspice(name, folder, process, log, timeout):
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        raise BenchError(f"{name} deck timed out after {timeout} s") from None
    finally:
        log.close()
    text = Path(folder, f"{name}.log").read_text()
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if code != 0 or errors:
        raise BenchError(f"{name} deck failed (exit {code}): " + "; ".join(errors[:3]))
    if "Compatibility modes selected: hs a" not in text:
        raise BenchError(f"{name} deck ran without the kit's compatibility mode")


# Fits

def referred_ramp(record):
    """Refer the ramp from vref to outn, the start of the model's ramp.

    The comparator trips where V(ramp) - V(vref) = V(outp) - V(outn), which
    is the model's V(ramp) = V(outp) for a ramp that starts at outn.
    """
    for name in ("v(ramp)", "v(vref)", "v(outn)"):
        if name not in record:
            raise FitError(f"the ramp record lacks {name}")
    record = dict(record)
    record["v(ramp)"] = record["v(ramp)"] - record["v(vref)"] + record["v(outn)"]
    return record


def ramp_record(path):
    """Read the ramp deck's record, with the column's node names made plain."""
    record = blockfit.read_table(path)
    return {name.replace("xcol.", ""): values for name, values in record.items()}


def fit_blocks(folder, vdd):
    """Return the model parameters and the ramp deck's rise times from the block records.

    The rise times are one a frame of the ramp deck, in periods from its
    phase 0.
    """
    folder = Path(folder)
    parameters = {}

    say("fit: summing loads")
    load = {}
    for side in ("p", "n"):
        record = blockfit.read_table(folder / f"load_{side}.txt")
        slope, vt0, log_is = blockfit.fit_load(record["i-sweep"], record[f"v(out{side})"])
        load[f"slope_{side}"] = slope
        load[f"vt0_{side}"] = vt0
        load[f"log_is_{side}"] = log_is
        residual = blockfit.load_volts(record["i-sweep"], slope, vt0, log_is) - record[f"v(out{side})"]
        say(f"  out{side}: {slope * 1e3:.2f} mV a neper, vt0 {vt0 * 1e3:.1f} mV, i_s "
            f"{math.exp(log_is):.3g} A, worst misfit {np.max(np.abs(residual)) * 1e6:.1f} uV")
    parameters.update(load)

    say("fit: multipliers")
    rows_a, rows_w, outp, outn = [], [], [], []
    sweeps = [(f"activation{k}", k, "a", blockfit.FULL) for k in range(4)]
    sweeps += [(f"weight{k}", k, "w", blockfit.FULL) for k in range(4)]
    for name, unit, swept, held in sweeps:
        record = blockfit.read_table(folder / f"{name}.txt")
        for value, p, n in zip(record["v-sweep"], record["v(outp)"], record["v(outn)"]):
            a = np.zeros(4)
            w = np.zeros(4)
            if swept == "a":
                a[unit], w[unit] = value, held
            else:
                w[unit], a[unit] = value, held
            rows_a.append(a)
            rows_w.append(w)
            outp.append(p)
            outn.append(n)
    for name, weight in (("sum_positive", blockfit.FULL), ("sum_negative", -blockfit.FULL)):
        record = blockfit.read_table(folder / f"{name}.txt")
        for value, p, n in zip(record["v-sweep"], record["v(outp)"], record["v(outn)"]):
            rows_a.append(np.full(4, value))
            rows_w.append(np.full(4, weight))
            outp.append(p)
            outn.append(n)
    a = np.array(rows_a)
    w = np.array(rows_w)
    i_p, i_n = blockfit.load_currents(np.array(outp), np.array(outn), load)
    total = i_p + i_n
    parameters["i_sum"] = float(np.mean(total))
    say(f"  load current {np.mean(total) * 1e9:.2f} nA, spread "
        f"{np.ptp(total) / np.mean(total) * 100:.2f}% over the sweeps")
    fit, rms = blockfit.fit_multipliers(a, w, i_p - i_n)
    for k in range(4):
        tail, alpha, beta, offset_a, offset_w = fit[5 * k:5 * k + 5]
        parameters[f"i_tail{k}"] = tail
        parameters[f"alpha{k}"] = alpha
        parameters[f"beta{k}"] = beta
        parameters[f"offset_a{k}"] = offset_a
        parameters[f"offset_w{k}"] = offset_w
        say(f"  multiplier {k}: tail {tail * 1e9:.3f} nA, alpha {alpha:.2f} per V, "
            f"beta {beta:.2f} per V, offsets {offset_a * 1e3:.3f} and {offset_w * 1e3:.3f} mV")
    parameters["offset_i"] = fit[-1]
    say(f"  rms misfit {rms * 1e12:.2f} pA against a full product of "
        f"{np.max(np.abs(i_p - i_n)) * 1e9:.2f} nA")

    say("fit: memory")
    memory = blockfit.fit_memory(blockfit.read_table(folder / "memory.txt"))
    parameters.update(memory)
    say(f"  read gain {memory['read_gain_a']:.4f} (activations), {memory['read_gain_w']:.4f} "
        f"(weights), pedestals {memory['read_offset_a'] * 1e3:.3f} and "
        f"{memory['read_offset_w'] * 1e3:.3f} mV, droop {memory['droop_a']:.3g} and "
        f"{memory['droop_w']:.3g} mV per ms")

    say("fit: comparator")
    offset = blockfit.fit_offset(blockfit.read_table(folder / "comparator.txt"))
    parameters["cmp_offset"] = offset
    say(f"  offset {offset * 1e3:.3f} mV")

    say("fit: ramp and comparator delays")
    frames = [referred_ramp(frame) for frame in blockfit.ramp_frames(ramp_record(folder / "ramp.txt"))]
    records = dict(zip(RAMP_RUNS, frames))
    ramp = blockfit.fit_ramp(records, offset, vdd)
    parameters.update(ramp)
    say(f"  fall {ramp['fall'] * 1e3:.4f} mV a period below the trip point and "
        f"{ramp['fall_above'] * 1e3:.4f} above, rise {ramp['rise'] * 1e3:.4f} and "
        f"{ramp['rise_above'] * 1e3:.4f}, steps {ramp['release_step'] * 1e3:.3f} mV at the "
        f"release and {ramp['turn_step'] * 1e3:.3f} mV at the turn, kicks "
        f"{ramp['kick_fall'] * 1e3:.3f} and {ramp['kick_rise'] * 1e3:.3f} mV")
    rises, falls, edges = [], [], []
    for total, record in zip(blockfit.RAMP_SUMS, frames):
        up, down = blockfit.comparator_delays(record, offset, vdd)
        rises += up
        falls += down
        edges.append((blockfit.last_rise(record["time"], record["v(cmp)"], vdd)
                      - blockfit.RAMP_FRAME_START) / blockfit.PERIOD)
        say(f"  sum {total:+.1f}: comparator delays up " + " ".join(f"{value * 1e6:.3f}" for value in up)
            + " us, down " + " ".join(f"{value * 1e6:.3f}" for value in down)
            + f" us, last rise in phase {edges[-1]:.3f}")
    if not rises or not falls:
        raise FitError("the ramp frames show no comparator rise or no fall")
    parameters["delay_rise"] = float(np.mean(rises)) * 1e9
    parameters["delay_fall"] = float(np.mean(falls)) * 1e9
    return parameters, edges


def ramp_operands(total):
    """Operands of one ramp deck frame: every activation at total/4, every weight at +1."""
    return tuple([total / 4] * 4 + [1.0] * 4)


def rise_delay_table(folder, parameters, edges, root, columns=1):
    """Fit the comparator's rise delay over outp - outn against the model's own ramp.

    The model runs the ramp deck's frames with its memory taken out, as the
    deck drives the read nodes, and each frame's delay is the deck's rise
    less the model's crossing of the trip point. The delay so takes up
    what the ramp's rates and kicks leave out at that sum.
    """
    driven = dict(parameters, read_gain_a=1.0, read_gain_w=1.0, read_offset_a=0.0,
                  read_offset_w=0.0, droop_a=0.0, droop_w=0.0)
    image = modelrun.build_row(folder, columns, root)
    frames = [[ramp_operands(total)] * columns for total in blockfit.RAMP_SUMS]
    run = modelrun.run_row(image, driven, frames, folder, "ramp_model", columns)
    points = []
    for total, edge, frame in zip(blockfit.RAMP_SUMS, edges, run.frames):
        crossing = frame[0]
        if not blockfit.RAMP_TURN_PHASE < crossing.cross < blockfit.RAMP_RESET_PHASE:
            raise FitError(f"the model's ramp frame at sum {total:+.1f} crosses its trip point "
                           f"in phase {crossing.cross:.2f}, outside the rise")
        points.append((crossing.level, (edge - crossing.cross) * PERIOD_NS))
        say(f"  sum {total:+.1f}: outp - outn {crossing.level * 1e3:.3f} mV, model crossing in "
            f"phase {crossing.cross:.3f}, deck rise in phase {edge:.3f}, delay {points[-1][1]:.1f} ns")
    points.sort()
    if any(later[0] - earlier[0] < 1e-5 for earlier, later in zip(points, points[1:])):
        raise FitError("two ramp frames give the same outp - outn")
    table = {}
    for index, (level, delay) in enumerate(points):
        table[f"delay_level{index}"] = level
        table[f"delay_time{index}"] = delay
    return table


def block_parameters(folder, header, netlist, vdd, root, ramp_deck="ramp", comparators=1):
    """Run the block decks one after another and fit the model to them.

    A row's ramp deck carries its comparators on one core, so they trip
    together and the fitted kicks are divided among them.
    """
    for deck in DECKS:
        source = ramp_deck if deck == "ramp" else deck
        say(f"block deck {source}")
        write_deck(Path(root, "benches", "model", f"{source}.sp"), Path(folder, f"{deck}.sp"),
                   header, netlist, root)
        process, log = start_ngspice(deck, folder)
        finish_ngspice(deck, folder, process, log, timeout=900)
    parameters, edges = fit_blocks(folder, vdd)
    parameters["kick_rise"] /= comparators
    parameters["kick_fall"] /= comparators
    say("fit: rise delay over the summing-line difference")
    parameters.update(rise_delay_table(folder, parameters, edges, root, comparators))
    return parameters


# Figures

def corrected(codes, reference):
    """Map each code onto the reference run's scale by the two-point correction.

    codes and reference map conversion names to codes. The correction uses
    the zero and full-scale conversions of each run.
    """
    gain = codes["full"] - codes["zero"]
    reference_gain = reference["full"] - reference["zero"]
    if gain == 0:
        raise BenchError("zero and full-scale conversions read the same code")
    return {name: reference["zero"] + (code - codes["zero"]) * reference_gain / gain
            for name, code in codes.items()}


def agreement(model, transistors):
    """Worst difference of the kernels' corrected codes, in LSB."""
    mapped = corrected(model, transistors)
    return max(abs(mapped[name] - transistors[name]) for name in KERNEL_TESTS)


def kernel_error(codes):
    zero, full = codes["zero"], codes["full"]
    return max(abs(codes[name] - (zero + (full - zero) * kernel(name).total / kernel("full").total))
               for name in KERNEL_TESTS)


def sweep_conversions(points=SWEEP_POINTS):
    """Summed inputs from -4 to +4, every activation at sum/4 and every weight at +1."""
    totals = np.linspace(-4.0, 4.0, points)
    return totals, [tuple([total / 4] * 4 + [1.0] * 4) for total in totals]


def integral_nonlinearity(totals, code_real):
    """Worst distance of the unquantised codes from the line through zero and +4."""
    totals = np.asarray(totals)
    code_real = np.asarray(code_real)
    zero = float(np.interp(0.0, totals, code_real))
    full = float(np.interp(4.0, totals, code_real))
    ideal = zero + (full - zero) * totals / 4.0
    return float(np.max(np.abs(code_real - ideal)))


def transistor_rises(vectors, start=COLUMN_START, frames=len(KERNELS) + 1):
    """Comparator rise of the calibration frame and of each conversion, in periods from phase 0.

    The rise is the last one between the ramp's turn and its reset.
    """
    for name in ("time", "v(cmp)", "v(vdd)"):
        if name not in vectors:
            raise BenchError(f"the column record lacks {name}")
    time = vectors["time"]
    edges = crossings(time, vectors["v(cmp)"] - vectors["v(vdd)"] / 2, 0.0, rising=True)
    rises = []
    for number in range(frames):
        phase = (edges - start - number * blockfit.FRAME) / blockfit.PERIOD
        inside = phase[(phase > blockfit.RAMP_TURN_PHASE) & (phase < blockfit.RAMP_RESET_PHASE)]
        if not len(inside):
            raise BenchError(f"the comparator does not rise in frame {number} of the column")
        rises.append(float(inside[-1]))
    return rises


def timing_errors(model_run, rises):
    """Model's rise less the transistors', in periods, for the calibration and each conversion."""
    names = ["calibration"] + [entry.name for entry in KERNELS]
    model_rises = [model_run.calibration_rise] + [result.rise for result in model_run.results]
    if len(rises) != len(model_rises):
        raise BenchError(f"{len(rises)} transistor rises for {len(model_rises)} model conversions")
    return {name: ours - theirs for name, ours, theirs in zip(names, model_rises, rises)}


def worst_timing_error(errors):
    """Largest timing error of either sign, in periods."""
    if not errors:
        raise BenchError("no timing error to judge")
    return max(abs(value) for value in errors.values())


def kernel_conversions():
    return [tuple(entry.activations) + tuple(entry.weights) for entry in KERNELS]


def model_codes(run):
    names = [entry.name for entry in KERNELS]
    overflowed = [name for name, result in zip(names, run.results) if result.overflow]
    return {name: result.code for name, result in zip(names, run.results)}, overflowed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m akasha.model",
                                     description="Fit the column model at one corner and compare it with the transistors.")
    parser.add_argument("--no-column", action="store_true",
                        help="fit and run the model only, without the transistor column")
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    try:
        folder, header, netlist, vdd = command_environment("build/model")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    started = time.time()

    column = None
    try:
        # start the transistor column, the longest run, beside the block decks
        if not arguments.no_column:
            column_folder = folder / "column"
            column_folder.mkdir(exist_ok=True)
            column_deck(column_folder / "column.sp", header, netlist, root)
            say("column: transistor run started")
            column = start_ngspice("column", column_folder)

        parameters = block_parameters(folder, header, netlist, vdd, root)

        say("model: build and run the kernels")
        image = modelrun.build(folder, root)
        kernels = modelrun.run(image, parameters, kernel_conversions(), folder, "kernels")
        codes, overflowed = model_codes(kernels)
        say(f"model: calibration {kernels.calibration}, trim {kernels.trim}, codes "
            + ", ".join(f"{name} {code}" for name, code in codes.items()))
        if overflowed:
            say("model: overflow in " + ", ".join(overflowed))
        print_figure("model_trim_code", kernels.trim)
        for name, code in codes.items():
            print_figure(f"model_code_{name}", code)
        if "full" in overflowed or "negfull" in overflowed:
            span = float("nan")
        else:
            span = codes["full"] - codes["negfull"]
        print_figure("model_span_codes", span)
        if any(name in overflowed for name in ("zero", "full", *KERNEL_TESTS)):
            print_figure("model_kernel_error_lsb", float("nan"))
        else:
            print_figure("model_kernel_error_lsb", kernel_error(codes))

        say(f"model: sweep of {SWEEP_POINTS} summed inputs")
        totals, conversions = sweep_conversions()
        sweep = modelrun.run(image, parameters, conversions, folder, "sweep")
        clipped = [float(total) for total, result in zip(totals, sweep.results) if result.overflow]
        with open(folder / "sweep.txt", "w") as stream:
            stream.write("sum code overflow code_real\n")
            for total, result in zip(totals, sweep.results):
                stream.write(f"{total:.6f} {result.code} {int(result.overflow)} {result.code_real:.6f}\n")
        if clipped:
            say(f"inl_lsb is nan because the model sweep overflows at {len(clipped)} sums, "
                f"the first at {clipped[0]:g}")
            inl = float("nan")
        else:
            inl = integral_nonlinearity(totals, [result.code_real for result in sweep.results])
        print_figure("inl_lsb", inl)

        if column is not None:
            say("column: waiting for the transistor run")
            finish_ngspice("column", folder / "column", *column, timeout=3600)
            vectors = read_raw(folder / "column" / "column.raw")
            calibration, results = decode(vectors, start=COLUMN_START)
            transistors = {item.name: item.code for item in results}
            say("column: calibration " + str(calibration.code) + ", codes "
                + ", ".join(f"{name} {code}" for name, code in transistors.items()))
            errors = timing_errors(kernels, transistor_rises(vectors))
            say("model rise less the transistors', in periods: "
                + ", ".join(f"{name} {value:+.3f}" for name, value in errors.items()))
            print_figure("timing_error_periods", worst_timing_error(errors))
            with open(folder / "conversions.txt", "w") as stream:
                stream.write("name sum model transistors\n")
                for entry in KERNELS:
                    stream.write(f"{entry.name} {entry.total:.4f} {codes[entry.name]} "
                                 f"{transistors[entry.name]}\n")
            needed = ("zero", "full", *KERNEL_TESTS)
            clipped = [name for name in needed if name in overflowed]
            clipped += [f"{name} (transistors)" for name in needed
                        if any(item.name == name and item.overflow for item in results)]
            if clipped:
                say("agreement_lsb is nan because these conversions overflowed: " + ", ".join(clipped))
                print_figure("agreement_lsb", float("nan"))
            elif codes["full"] == codes["zero"] or transistors["full"] == transistors["zero"]:
                say("agreement_lsb is nan because a run's zero and full-scale codes are equal")
                print_figure("agreement_lsb", float("nan"))
            else:
                mapped = corrected(codes, transistors)
                for name in KERNEL_TESTS:
                    say(f"  {name}: model {codes[name]} corrected to {mapped[name]:.3f}, "
                        f"transistors {transistors[name]}")
                print_figure("agreement_lsb", agreement(codes, transistors))
    except (BenchError, FitError, modelrun.ModelError, RawFileError, DecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        # stop the transistor run when a block deck or fit has failed
        if column is not None and column[0].poll() is None:
            column[0].kill()
            column[1].close()
    say(f"model bench took {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
