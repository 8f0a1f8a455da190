# Row model bench

import argparse
import sys
import time
from pathlib import Path

from akasha import model, modelrun, row
from akasha.codes import DecodeError
from akasha.figures import print_figure, say
from akasha.fitting import FitError
from akasha.kernels import kernel
from akasha.rawfile import RawFileError, read_raw

ROW_DECK = "benches/row.sp"
ROW_START = 303.5e-6


def schedule_frames(schedule=row.SCHEDULE):
    """Operands of each frame of the row bench, a tuple a column."""
    return [[tuple(kernel(name).activations) + tuple(kernel(name).weights) for name in names]
            for names in schedule]


def corrected_columns(model_frames, transistor_frames, schedule=row.SCHEDULE):
    """Map each column's model codes onto its transistor codes by two points.

    Each column's first zero and first full-scale conversions set the
    correction. Returns a list a column of (name, corrected model, transistors).
    """
    columns = len(schedule[0])
    mapped = []
    for column in range(columns):
        names = [names[column] for names in schedule]
        model_codes = [frame[column].code for frame in model_frames]
        codes = [frame[column].code for frame in transistor_frames]
        if "zero" not in names or "full" not in names:
            raise model.BenchError(f"column {column} has no zero or no full-scale conversion")
        zero, full = names.index("zero"), names.index("full")
        if model_codes[full] == model_codes[zero]:
            raise model.BenchError(f"column {column} of the model reads one code at zero and full scale")
        gain = (codes[full] - codes[zero]) / (model_codes[full] - model_codes[zero])
        mapped.append([(name, codes[zero] + (value - model_codes[zero]) * gain, code)
                       for name, value, code in zip(names, model_codes, codes)])
    return mapped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m akasha.rowmodel",
                                     description="Fit the row model at one corner and compare it with its own transistor row.")
    parser.parse_args(argv)
    root = Path.cwd()
    started = time.time()
    transistors = None
    try:
        folder, header, netlist, vdd = model.command_environment("build/rowmodel")

        # start the transistor row, the longest run, beside the block decks
        row_folder = folder / "row"
        row_folder.mkdir(exist_ok=True)
        model.column_deck(row_folder / "row.sp", header, netlist, root, deck=ROW_DECK)
        say("row: transistor run started")
        transistors = model.start_ngspice("row", row_folder)

        parameters = model.block_parameters(folder, header, netlist, vdd, root,
                                            ramp_deck="ramp_row", comparators=row.COLUMNS)

        say("model: build and run the row's frames")
        image = modelrun.build_row(folder, row.COLUMNS, root)
        run = modelrun.run_row(image, parameters, schedule_frames(), folder, "row", row.COLUMNS)
        say("model: calibration codes " + " ".join(str(item[0]) for item in run.calibrations)
            + ", trims " + " ".join(str(item[2]) for item in run.calibrations))
        for number, (names, frame) in enumerate(zip(row.SCHEDULE, run.frames), 1):
            say(f"model frame {number}: " + ", ".join(
                f"{name} {result.code}" + (" with overflow" if result.overflow else "")
                for name, result in zip(names, frame)))

        say("row: waiting for the transistor run")
        model.finish_ngspice("row", row_folder, *transistors, timeout=3600)
        record = row.decode(read_raw(row_folder / "row.raw"), ROW_START)
        clipped = [(number, column) for number, frame in enumerate(record.frames, 1)
                   for column, result in enumerate(frame) if result.overflow]
        clipped += [(number, column) for number, frame in enumerate(run.frames, 1)
                    for column, result in enumerate(frame) if result.overflow]
        if clipped:
            say("agreement_lsb is nan because conversions overflowed (frame, column): "
                + ", ".join(f"({number}, {column})" for number, column in clipped))
            print_figure("agreement_lsb", float("nan"))
            return 0
        worst = 0.0
        for column, entries in enumerate(corrected_columns(run.frames, record.frames)):
            differences = [abs(value - code) for _, value, code in entries]
            worst = max(worst, max(differences))
            say(f"  column {column}: " + ", ".join(f"{name} model {value:.2f} transistors {code}"
                                                  for name, value, code in entries))
        print_figure("model_trim_code", float(run.calibrations[0][2]))
        print_figure("agreement_lsb", worst)
    except (model.BenchError, FitError, modelrun.ModelError, RawFileError, DecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        # stop the transistor run when a block deck or fit has failed
        if transistors is not None and transistors[0].poll() is None:
            transistors[0].kill()
            transistors[1].close()
    say(f"row model bench took {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
