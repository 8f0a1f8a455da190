# Image run through the column model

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m akasha.image",
                                     description="Run a 16 by 16 edge image through the fitted column model.")
    parser.parse_args(argv)
    started = time.time()
    try:
        folder, header, netlist, vdd = model.command_environment("build/image")
        parameters = model.block_parameters(folder, header, netlist, vdd, Path.cwd())

        # zero and full scale first, for the correction
        image = edge_image()
        conversions = [(0.0,) * 8, (1.0,) * 8]
        names = []
        sums = []
        for name, mask in MASKS.items():
            operands, ideal = partial_sums(image, mask)
            conversions += operands
            sums += list(ideal)
            names += [name] * len(operands)
        say(f"image: {len(conversions) - 2} partial sums and two reference conversions")
        built = modelrun.build(folder)
        run = modelrun.run(built, parameters, conversions, folder, "image")
        zero, full = run.results[0], run.results[1]
        if zero.overflow or full.overflow or full.code == zero.code:
            raise model.BenchError("the zero or full-scale conversion of the image run is unusable")
        codes = np.array([result.code for result in run.results[2:]])
        clipped = sum(result.overflow for result in run.results[2:])
        error = errors(codes, sums, zero.code, full.code)
        np.savez(folder / "image.npz", image=image, names=np.array(names), sums=np.array(sums),
                 codes=codes, zero=zero.code, full=full.code)
        say(f"image: zero reads {zero.code}, full scale {full.code}, {clipped} partial sums overflowed")
        for name in MASKS:
            chosen = np.array(names) == name
            say(f"  {name}: worst {np.max(error[chosen]):.3f} LSB, rms "
                f"{np.sqrt(np.mean(error[chosen] ** 2)):.3f} LSB over {np.sum(chosen)} sums")
        print_figure("image_worst_lsb", float(np.max(error)))
        print_figure("image_rms_lsb", float(np.sqrt(np.mean(error ** 2))))
    except (model.BenchError, FitError, modelrun.ModelError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    say(f"image run took {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
