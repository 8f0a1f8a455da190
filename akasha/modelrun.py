# Real-number model runs

import subprocess
from dataclasses import dataclass
from pathlib import Path

ROW_SOURCES = ("rtl/row_ctrl.sv", "model/row_analog.sv", "model/row_model_tb.sv")


class ModelError(Exception):
    """The model did not build or did not give one result a conversion."""


@dataclass
class Result:
    code: int
    overflow: bool
    code_real: float
    rise: float             # comparator rise, periods from phase 0
    cross: float            # the ramp's crossing of the trip point before it
    level: float            # outp - outn at that crossing, V


@dataclass
class RowRun:
    calibrations: list      # (code, overflow, trim, rise, cross, level) a column
    frames: list            # one list of Result a frame, a Result a column


@dataclass
class ModelRun:
    calibration: int
    calibration_overflow: bool
    trim: int
    calibration_rise: float
    calibration_cross: float
    results: list


def write_parameters(path, parameters):
    with open(path, "w") as stream:
        for name, value in parameters.items():
            stream.write(f"{name} {value:.9e}\n")


def build(folder, root="."):
    """Compile the column model, a row of one, with its control; return the image path."""
    return build_row(folder, 1, root)


def run(image, parameters, conversions, folder, name="model", timeout=3600):
    """Run the column model on conversions, each (a0..a3, w0..w3) in operand units."""
    row = run_row(image, parameters, [[operands] for operands in conversions], folder, name, 1, timeout)
    code, overflow, trim, rise, cross, _ = row.calibrations[0]
    return ModelRun(code, overflow, trim, rise, cross, [frame[0] for frame in row.frames])


# Rows

def build_row(folder, columns, root="."):
    """Compile the row model and control for columns columns, return the image path."""
    image = Path(folder) / f"row{columns}_model.vvp"
    command = ["iverilog", "-g2012", "-s", "row_model_tb", "-P", f"row_model_tb.N={columns}",
               "-o", str(image)] + [str(Path(root) / source) for source in ROW_SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError("iverilog failed:\n" + done.stdout + done.stderr)
    return image


def run_row(image, parameters, frames, folder, name, columns, timeout=3600):
    """Run the row model on frames, each a list of one (a0..a3, w0..w3) a column."""
    folder = Path(folder)
    parameter_file = folder / f"{name}_parameters.txt"
    conversion_file = folder / f"{name}_conversions.txt"
    result_file = folder / f"{name}_results.txt"
    write_parameters(parameter_file, parameters)
    with open(conversion_file, "w") as stream:
        for frame in frames:
            if len(frame) != columns or any(len(operands) != 8 for operands in frame):
                raise ModelError(f"a frame needs {columns} conversions of four activations and four weights")
            stream.write(" ".join(f"{value:.9g}" for operands in frame for value in operands) + "\n")
    result_file.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+parameters={parameter_file}",
               f"+conversions={conversion_file}", f"+results={result_file}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run {name} timed out after {timeout} s") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"model run {name} failed:\n" + done.stdout + done.stderr)
    return read_row_results(result_file, len(frames), columns)


def read_row_results(path, expected, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} was not written")
    calibrations = [None] * columns
    frames = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        fields = text.split()
        try:
            column = int(fields[2 if fields[0] == "result" else 1])
            if not 0 <= column < columns:
                raise ModelError(f"{path.name} line {number} names column {column}")
            if fields[0] == "calibration" and len(fields) == 8:
                calibrations[column] = (int(fields[2]), bool(int(fields[3])), int(fields[4]),
                                        *(float(field) for field in fields[5:8]))
            elif fields[0] == "result" and len(fields) == 9:
                frame = int(fields[1])
                if frame == len(frames) and column == 0:
                    frames.append([])
                if frame != len(frames) - 1 or column != len(frames[-1]):
                    raise ModelError(f"{path.name} line {number} is out of order")
                frames[-1].append(Result(int(fields[3]), bool(int(fields[4])),
                                         *(float(field) for field in fields[5:9])))
            else:
                raise ModelError(f"{path.name} line {number} is not understood: {text!r}")
        except (IndexError, ValueError):
            raise ModelError(f"{path.name} line {number} is not understood: {text!r}") from None
    if any(item is None for item in calibrations):
        raise ModelError(f"{path.name} lacks a calibration line for a column")
    if len(frames) != expected or (frames and len(frames[-1]) != columns):
        raise ModelError(f"{path.name} holds {len(frames)} frames, {expected} expected")
    return RowRun(calibrations, frames)
