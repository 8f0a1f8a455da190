# Image run through the row model

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from akasha import model, modelrun
from akasha.figures import print_figure, say
from akasha.fitting import FitError

SIZE = 16
LEVEL = 0.8
TAPS = 4
# Step edges through the centre of each quadrant, in degrees from the x axis
ANGLES = ((0.0, 30.0), (60.0, 135.0))

# Masks with weights scaled into -1..+1, so that a four-tap sum stays
# within the column's full scale of +-4
SOBEL = np.array([[-1, 0, 1], [-2, 0, 2], [-1, 0, 1]]) / 2.0
LAPLACIAN = np.array([[0, 1, 0], [1, -4, 1], [0, 1, 0]]) / 4.0
STEER = math.radians(30.0)
STEERED = np.array([[0.0, -math.cos(STEER), 0.0],
                    [-math.sin(STEER), 0.0, math.sin(STEER)],
                    [0.0, math.cos(STEER), 0.0]])
MASKS = {"sobel": SOBEL, "laplacian": LAPLACIAN, "steered": STEERED}


def edge_image(size=SIZE, level=LEVEL, angles=ANGLES):
    """Return a size x size image of +-level with one step edge a quadrant."""
    image = np.empty((size, size))
    half = size // 2
    for row in range(size):
        for column in range(size):
            quadrant_row, quadrant_column = row // half, column // half
            theta = math.radians(angles[quadrant_row][quadrant_column])
            y = row - (quadrant_row * half + (half - 1) / 2)
            x = column - (quadrant_column * half + (half - 1) / 2)
            image[row, column] = level if x * math.cos(theta) + y * math.sin(theta) > 0 else -level
    return image


def partial_masks(mask, taps=TAPS):
    """Split a mask's nonzero taps, in raster order, into groups of four.

    Returns a list of (positions, weights), each padded with zero weights
    on the centre tap to exactly taps entries.
    """
    positions = [(row, column) for row in range(mask.shape[0]) for column in range(mask.shape[1])
                 if mask[row, column] != 0]
    groups = []
    for first in range(0, len(positions), taps):
        chosen = positions[first:first + taps]
        weights = [float(mask[row, column]) for row, column in chosen]
        while len(chosen) < taps:
            chosen.append((mask.shape[0] // 2, mask.shape[1] // 2))
            weights.append(0.0)
        groups.append((chosen, weights))
    return groups


def partial_sums(image, mask):
    """Return (operands, sums): one entry for every interior pixel and group.

    operands are (a0..a3, w0..w3) in the column's units and sums the ideal
    four-tap sums, computed by numpy.
    """
    operands = []
    sums = []
    height, width = image.shape
    reach = mask.shape[0] // 2
    for positions, weights in partial_masks(mask):
        rows = np.array([row - reach for row, _ in positions])
        columns = np.array([column - reach for _, column in positions])
        for row in range(reach, height - reach):
            for column in range(reach, width - reach):
                pixels = image[row + rows, column + columns]
                operands.append(tuple(pixels) + tuple(weights))
                sums.append(float(np.dot(pixels, weights)))
    return operands, np.array(sums)


def errors(codes, sums, zero, full):
    """Code errors against the ideal line through the zero and +4 conversions."""
    ideal = zero + (full - zero) * np.asarray(sums) / 4.0
    return np.abs(np.asarray(codes) - ideal)


def row_frames(operands, columns):
    """Deal conversions to the columns, one a column in each frame.

    The first two frames convert zero and full scale in every column, for
    each column's own correction, and the last frame is filled with zeros.
    Returns the frames and, for each conversion, its (frame, column).
    """
    frames = [[(0.0,) * 8] * columns, [(1.0,) * 8] * columns]
    places = []
    for index, entry in enumerate(operands):
        frame, column = divmod(index, columns)
        if column == 0:
            frames.append([(0.0,) * 8] * columns)
        frames[-1][column] = entry
        places.append((frame + 2, column))
    return frames, places


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m akasha.image",
                                     description="Run a 16 by 16 edge image through the fitted row model.")
    parser.add_argument("--columns", type=int, default=4, help="columns of the row")
    arguments = parser.parse_args(argv)
    columns = arguments.columns
    started = time.time()
    try:
        folder, header, netlist, vdd = model.command_environment("build/image")
        parameters = model.block_parameters(folder, header, netlist, vdd, Path.cwd(),
                                            ramp_deck="ramp_row" if columns > 1 else "ramp",
                                            comparators=columns)

        # every partial sum of the three masks, four columns a frame
        image = edge_image()
        operands, names, sums = [], [], []
        for name, mask in MASKS.items():
            entries, ideal = partial_sums(image, mask)
            operands += entries
            sums += list(ideal)
            names += [name] * len(entries)
        frames, places = row_frames(operands, columns)
        say(f"image: {len(operands)} partial sums in {len(frames)} frames of {columns} columns, "
            f"the first two at zero and full scale")
        built = modelrun.build_row(folder, columns)
        run = modelrun.run_row(built, parameters, frames, folder, "image", columns)

        # correct each column by its own zero and full-scale conversions
        zero = [result.code for result in run.frames[0]]
        full = [result.code for result in run.frames[1]]
        for column in range(columns):
            unusable = run.frames[0][column].overflow or run.frames[1][column].overflow
            if unusable or full[column] == zero[column]:
                raise model.BenchError(f"column {column}'s zero or full-scale conversion is unusable")
            say(f"  column {column}: zero reads {zero[column]}, full scale {full[column]}, "
                f"trim {run.calibrations[column][2]}")
        results = [run.frames[frame][column] for frame, column in places]
        codes = np.array([result.code for result in results])
        dealt = np.array([column for _, column in places])
        clipped = sum(result.overflow for result in results)
        error = errors(codes, sums, np.array(zero)[dealt], np.array(full)[dealt])
        np.savez(folder / "image.npz", image=image, names=np.array(names), sums=np.array(sums),
                 codes=codes, columns=dealt, zero=np.array(zero), full=np.array(full))
        say(f"image: {clipped} partial sums overflowed")
        for name in MASKS:
            chosen = np.array(names) == name
            say(f"  {name}: worst {np.max(error[chosen]):.3f} LSB, rms "
                f"{np.sqrt(np.mean(error[chosen] ** 2)):.3f} LSB over {np.sum(chosen)} sums")
        for column in range(columns):
            chosen = dealt == column
            say(f"  column {column}: worst {np.max(error[chosen]):.3f} LSB over {np.sum(chosen)} sums")
        print_figure("image_worst_lsb", float(np.max(error)))
        print_figure("image_rms_lsb", float(np.sqrt(np.mean(error ** 2))))
    except (model.BenchError, FitError, modelrun.ModelError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    say(f"image run took {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
