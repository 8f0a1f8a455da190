# Noise of the core and the comparator

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from akasha.figures import print_figure, say
from akasha.rawfile import RawFileError, read_raw

SPECTRUM = "Noise Spectral Density Curves"
TOTALS = "Integrated Noise"


class NoiseError(Exception):
    """A noise run is missing, or gives a density that is not physical."""


def band_power(frequency, density):
    """Return the integral of density squared, power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise NoiseError("spectrum holds too few points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must rise from above 0 Hz")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError("density must be positive and finite at every "
                         "frequency")
    power = density ** 2

    # Integrate each interval exactly as a straight line in log-log
    low, high = frequency[:-1], frequency[1:]
    ratio = high / low
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    exponent = slope + 1
    near_flicker = np.abs(exponent) < 1e-9
    safe = np.where(near_flicker, 1.0, exponent)
    pieces = np.where(near_flicker,
                      power[:-1] * low * np.log(ratio),
                      power[:-1] * low * (ratio ** safe - 1) / safe)
    return float(np.sum(pieces))


def corner_frequency(frequency, magnitude):
    """Return where magnitude first falls 3 dB below its first value."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    limit = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < limit)[0]
    if len(below) == 0:
        raise NoiseError(f"response stays within 3 dB up to "
                         f"{frequency[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise NoiseError("response starts below its own 3 dB limit")

    # Interpolate in log-log between the points either side
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = (np.log(limit) - m0) / (m1 - m0)
    return float(np.exp(f0 + fraction * (f1 - f0)))


def bare_name(name):
    # ngspice's write wraps a scalar's name in v( ) or i( )
    if name[:2] in ("v(", "i(") and name.endswith(")"):
        return name[2:-1]
    return name


def check_totals(path):
    """Fail unless every device's output noise is finite and not negative."""
    totals = {bare_name(name): value[0]
              for name, value in read_raw(path, TOTALS).items()}
    parts = {name: value for name, value in totals.items()
             if name.startswith("onoise_total") and name != "onoise_total"}
    if not parts:
        raise NoiseError(f"{path} holds no device contributions")
    bad = sorted(name for name, value in parts.items()
                 if not math.isfinite(value) or value < 0)
    if bad:
        shown = ", ".join(bad[:5])
        raise NoiseError(f"{path}: {len(bad)} contributions are negative or "
                         f"not finite ({shown})")
    return len(parts)


def read_spectrum(folder, name):
    path = Path(folder) / f"{name}.raw"
    say(f"reading {path}")
    vectors = read_raw(path, SPECTRUM)
    for key in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if key not in vectors:
            raise NoiseError(f"{path} lacks {key}")
    count = check_totals(Path(folder) / f"{name}_totals.raw")
    say(f"{count} device contributions of {name} are finite and not "
        "negative")
    return (vectors["frequency"], vectors["onoise_spectrum"],
            vectors["inoise_spectrum"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m akasha.noise",
        description="Integrate the noise runs of benches/noise.sp and give "
        "the core's and the comparator's noise in mV and LSB.")
    parser.add_argument("folder", help="run folder of the noise bench")
    parser.add_argument("--lsb-mv", type=float, required=True,
                        help="LSB of the conversion in mV (the ramp bench's "
                        "lsb_mv)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.lsb_mv <= 0:
            raise NoiseError("the LSB must be positive")

        # Read the comparator at its trip point
        frequency, stage1, referred = read_spectrum(arguments.folder,
                                                    "noise_comparator")
        response = stage1 / referred
        gain = response[0]
        comparator_v = math.sqrt(band_power(frequency, stage1)) / gain
        comparator_hz = corner_frequency(frequency, response)

        # Read the core at zero and at full scale
        core_frequency, core, current = read_spectrum(arguments.folder,
                                                      "noise_core")
        core_v = math.sqrt(band_power(core_frequency, core))
        core_hz = corner_frequency(core_frequency, core / current)
        full_frequency, full, _ = read_spectrum(arguments.folder,
                                                "noise_core_full")
        full_v = math.sqrt(band_power(full_frequency, full))

        # Weight the core's noise by the comparator's first stage
        if not np.array_equal(frequency, core_frequency):
            raise NoiseError("the comparator and core runs have different "
                             "frequency grids")
        filtered_v = math.sqrt(band_power(frequency,
                                          core * response / gain))
    except (RawFileError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Add the worse core point and the comparator
    total_v = math.hypot(max(core_v, full_v), comparator_v)
    say(f"integrated from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
        f"LSB {arguments.lsb_mv:g} mV")
    print_figure("core_noise_mv", core_v * 1e3)
    print_figure("core_full_noise_mv", full_v * 1e3)
    print_figure("core_bandwidth_khz", core_hz / 1e3)
    print_figure("core_filtered_noise_mv", filtered_v * 1e3)
    print_figure("comparator_noise_mv", comparator_v * 1e3)
    print_figure("comparator_gain", gain)
    print_figure("comparator_bandwidth_khz", comparator_hz / 1e3)
    print_figure("total_noise_mv", total_v * 1e3)
    print_figure("total_noise_lsb", total_v * 1e3 / arguments.lsb_mv)
    return 0


if __name__ == "__main__":
    sys.exit(main())
