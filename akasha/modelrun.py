# Real-number model runs

import subprocess
from dataclasses import dataclass
from pathlib import Path

SOURCES = ("rtl/row_ctrl.sv", "rtl/column_ctrl.sv", "model/column_analog.sv",
           "model/column_model_tb.sv")


class ModelError(Exception):
    """The model did not build or did not give one result a conversion."""


@dataclass
class Result:
    code: int
    overflow: bool
    code_real: float


@dataclass
class ModelRun:
    calibration: int
    calibration_overflow: bool
    trim: int
    results: list


def write_parameters(path, parameters):
    with open(path, "w") as stream:
        for name, value in parameters.items():
            stream.write(f"{name} {value:.9e}\n")


def build(folder, root="."):
    """Compile the model and the control in Icarus, return the image path."""
    image = Path(folder) / "column_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(Path(root) / source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError("iverilog failed:\n" + done.stdout + done.stderr)
    return image


def run(image, parameters, conversions, folder, name="model", timeout=3600):
    """Run the model on conversions, each (a0..a3, w0..w3) in operand units."""
    folder = Path(folder)
    parameter_file = folder / f"{name}_parameters.txt"
    conversion_file = folder / f"{name}_conversions.txt"
    result_file = folder / f"{name}_results.txt"
    write_parameters(parameter_file, parameters)
    with open(conversion_file, "w") as stream:
        for operands in conversions:
            if len(operands) != 8:
                raise ModelError("a conversion needs four activations and four weights")
            stream.write(" ".join(f"{value:.9g}" for value in operands) + "\n")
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
    return read_results(result_file, len(conversions))


def read_results(path, expected):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} was not written")
    calibration = None
    results = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        fields = text.split()
        try:
            if fields[0] == "calibration" and len(fields) == 4:
                calibration = (int(fields[1]), bool(int(fields[2])), int(fields[3]))
            elif fields[0] == "result" and len(fields) == 5:
                if int(fields[1]) != len(results):
                    raise ModelError(f"{path.name} line {number} is out of order")
                results.append(Result(int(fields[2]), bool(int(fields[3])), float(fields[4])))
            else:
                raise ModelError(f"{path.name} line {number} is not understood: {text!r}")
        except (IndexError, ValueError):
            raise ModelError(f"{path.name} line {number} is not understood: {text!r}") from None
    if calibration is None:
        raise ModelError(f"{path.name} holds no calibration line")
    if len(results) != expected:
        raise ModelError(f"{path.name} holds {len(results)} results, {expected} expected")
    return ModelRun(*calibration, results)
