# ngspice raw file reader

from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER_KEYS = (
    "title", "date", "command", "option", "plotname", "flags",
    "no. variables", "no. points", "dimensions", "variables",
    "binary", "values",
)
KNOWN_FLAGS = {"real", "padded", "unpadded"}
VARIABLE_OPTIONS = ("min=", "max=", "color=", "grid=", "plot=", "scale=")


class RawFileError(Exception):
    """The file is truncated, garbled or of an unsupported kind."""


@dataclass
class Plot:
    title: str
    name: str
    vectors: dict


def read_plots(path):
    """Return every plot in an ngspice raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error.strerror}") from error
    if not data:
        raise RawFileError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_raw(path, plotname="Transient Analysis"):
    """Return {lower-case name: array} of the one plot named plotname."""
    plots = read_plots(path)
    chosen = [plot for plot in plots if plot.name.lower() == plotname.lower()]
    if len(chosen) != 1:
        found = ", ".join(repr(plot.name) for plot in plots)
        raise RawFileError(
            f"{path} must hold exactly one plot named {plotname!r} "
            f"(it holds {found})")
    return chosen[0].vectors


def write_raw(path, vectors, title, plotname="Transient Analysis",
              binary=True):
    """Write real vectors (the scale first) in the layout ngspice uses."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float)
                             for name in names])
    kinds = {"time": "time"}

    # Build the header
    lines = [
        f"Title: {title}",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(")
                         else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:" if binary else "Values:")
    header = ("\n".join(lines) + "\n").encode("ascii")

    # Add the data section
    if binary:
        body = table.astype("<f8").tobytes()
    else:
        records = []
        for index, row in enumerate(table):
            values = "".join(f"\t{value:.15e}\n" for value in row)
            records.append(f" {index}{values}\n")
        body = "".join(records).encode("ascii")
    Path(path).write_bytes(header + body)


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends before its data section")
    try:
        text = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError as error:
        raise RawFileError(
            f"{path}: garbled header near byte {position}") from error
    return text, end + 1


def _header_number(fields, key, path):
    if key not in fields:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        number = int(fields[key])
    except ValueError as error:
        raise RawFileError(
            f"{path}: bad '{key}' value {fields[key]!r}") from error
    if number < 1:
        raise RawFileError(f"{path}: '{key}' is {number}, at least 1 is "
                           "needed")
    return number


def _parse_variable(text, index, path):
    parts = text.split()
    if len(parts) < 3 or parts[0] != str(index):
        raise RawFileError(f"{path}: bad variable line {text!r}")
    for option in parts[3:]:
        if option.lower().startswith("dims="):
            raise RawFileError(
                f"{path}: vector {parts[1]} has its own length, "
                "unequal vector lengths are not supported")
        if not option.lower().startswith(VARIABLE_OPTIONS):
            raise RawFileError(f"{path}: bad variable line {text!r}")
    return parts[1].lower()


def _read_plot(data, position, path):
    fields = {}
    names = []

    # Read header lines up to the data section
    while True:
        start = position
        text, position = _next_line(data, position, path)
        if not text.strip():
            continue
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(
                f"{path}: unexpected header line {text!r} at byte {start}")
        value = value.strip()
        if key in ("binary", "values"):
            section = key
            break
        if key == "dimensions":
            raise RawFileError(f"{path}: multi-dimensional plots are not "
                               "supported")
        if key == "variables":
            count = _header_number(fields, "no. variables", path)
            _header_number(fields, "no. points", path)
            pending = [value] if value else []
            while len(pending) < count:
                line, position = _next_line(data, position, path)
                pending.append(line)
            names = [_parse_variable(line, index, path)
                     for index, line in enumerate(pending)]
            continue
        if key in ("command", "option"):
            continue
        if key in fields:
            raise RawFileError(f"{path}: second '{key}' line before the "
                               "data section")
        fields[key] = value

    # Check the header is complete
    for key in ("title", "plotname", "flags"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}' line")
    count = _header_number(fields, "no. variables", path)
    points = _header_number(fields, "no. points", path)
    if len(names) != count:
        raise RawFileError(f"{path}: header has no variable list")
    if len(set(names)) != count:
        raise RawFileError(f"{path}: repeated vector name")
    flags = set(fields["flags"].lower().split())
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not supported")
    if not flags <= KNOWN_FLAGS or "real" not in flags:
        raise RawFileError(f"{path}: unknown flags {fields['flags']!r}")

    # Read the data section
    if section == "binary":
        table, position = _read_binary(data, position, points, count, path)
    else:
        table, position = _read_ascii(data, position, points, count, path)

    # Check the values make sense
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    if names[0] == "time" and np.any(np.diff(table[:, 0]) < 0):
        raise RawFileError(f"{path}: time runs backwards, data is garbled")

    vectors = {name: table[:, index].copy()
               for index, name in enumerate(names)}
    return Plot(fields["title"], fields["plotname"], vectors), position


def _read_binary(data, position, points, count, path):
    record = 8 * count
    available = len(data) - position
    if available < points * record:
        raise RawFileError(
            f"{path}: truncated, holds {available // record} complete points "
            f"of {points}")
    table = np.frombuffer(data, dtype="<f8", count=points * count,
                          offset=position).reshape(points, count)
    position += points * record
    if position < len(data) and not data.startswith(b"Title:", position):
        raise RawFileError(
            f"{path}: {len(data) - position} bytes follow the last point")
    return table, position


def _read_ascii(data, position, points, count, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    section = data[position:end]

    # Reject a record cut off in the middle of a number
    if section and not section.endswith(b"\n"):
        raise RawFileError(f"{path}: truncated inside the last line")

    tokens = section.split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawFileError(
            f"{path}: truncated, holds {len(tokens) // (count + 1)} complete "
            f"points of {points}")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: more values than {points} points")
    try:
        table = np.array([float(token) for token in tokens]).reshape(
            points, count + 1)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value ({error})") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: point numbers out of sequence")
    return table[:, 1:], end
