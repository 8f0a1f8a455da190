# Two-tone spectrum of one multiplier

from dataclasses import dataclass

import numpy as np

COEFFICIENT_HZ = 2.5e3
ACTIVATION_HZ = 20e3
WANTED_HZ = (ACTIVATION_HZ - COEFFICIENT_HZ, ACTIVATION_HZ + COEFFICIENT_HZ)
PERIOD = 1 / COEFFICIENT_HZ
BAND_HZ = 50e3
RESAMPLE_POINTS = 4000

# Ask for a step near 0.4 us because linear interpolation of uneven steps
# leaves a broadband error of about (2 pi f h)^2 / 8 of each tone
MIN_POINTS = 1000


class SpectrumError(Exception):
    """The record cannot give a coherent two-tone spectrum."""


@dataclass
class TwoTone:
    carrier_v: float
    carrier_hz: float
    spur_v: float
    spur_hz: float
    samples: int

    @property
    def spur_dbc(self):
        if self.spur_v == 0:
            return float("-inf")
        return 20 * np.log10(self.spur_v / self.carrier_v)


def two_tone(time, signal, period=PERIOD, points=RESAMPLE_POINTS,
             min_points=MIN_POINTS, wanted=WANTED_HZ, band=BAND_HZ):
    """Return the carrier and largest in-band spur of the last period."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 2 or len(time) != len(signal):
        raise SpectrumError("record holds too few points")

    # Check the uniform grid reaches well past the band edge
    last_bin = int(np.ceil(band * period - 1e-6)) - 1
    if points < 4 * (last_bin + 1):
        raise SpectrumError(f"{points} uniform samples are too few for the "
                            f"{band / 1e3:g} kHz band")

    # Keep exactly one period at the end of the record
    end = time[-1]
    begin = end - period
    if time[0] > begin + 1e-9 * period:
        raise SpectrumError(
            f"record spans {(end - time[0]) * 1e6:.3f} us, the analysis "
            f"needs {period * 1e6:.3f} us")
    inside = np.count_nonzero(time >= begin)
    if inside < min_points:
        raise SpectrumError(
            f"last {period * 1e6:.3f} us hold {inside} points, the analysis "
            f"needs {min_points}")

    # Resample uniformly and take the rectangular-window spectrum
    grid = begin + np.arange(points) * (period / points)
    uniform = np.interp(grid, time, signal)
    amplitude = 2 * np.abs(np.fft.rfft(uniform)) / points

    # Pick the carrier and the largest other bin below the band edge
    wanted_bins = [round(frequency * period) for frequency in wanted]
    for frequency, index in zip(wanted, wanted_bins):
        if abs(index - frequency * period) > 1e-6:
            raise SpectrumError(f"{frequency:g} Hz is not on the "
                                f"{1 / period:g} Hz grid")
    carrier_bin = max(wanted_bins, key=lambda index: amplitude[index])
    others = [index for index in range(1, last_bin + 1)
              if index not in wanted_bins]
    spur_bin = max(others, key=lambda index: amplitude[index])
    if amplitude[carrier_bin] == 0:
        raise SpectrumError("no carrier in the record")
    return TwoTone(amplitude[carrier_bin], carrier_bin / period,
                   amplitude[spur_bin], spur_bin / period, inside)
