# Column code stream decoder

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from akasha.figures import print_figure, say
from akasha.kernels import DEFAULT_FRAME, DEFAULT_START, KERNELS, kernel
from akasha.rawfile import RawFileError, read_raw

BIT_VECTORS = tuple(f"v(code{k})" for k in range(5))
TRIM_VECTORS = tuple(f"v(trim{k})" for k in range(5))
VALID = "v(valid)"
OVERFLOW = "v(overflow)"
SUPPLY = "v(vdd)"
KERNEL_TESTS = ("sobel", "laplacian", "steered")
# Share of frame 0 at which the calibration code and trim are read, after
# the latest result phase and before the next frame
CALIBRATION_READ = 0.98


class DecodeError(Exception):
    """The code stream does not hold one result per conversion frame."""


@dataclass
class Conversion:
    name: str
    code: int
    overflow: bool
    time: float


@dataclass
class Calibration:
    code: int
    overflow: bool
    trim: int


def _crossing(time, margin, index):
    # Interpolate between the samples either side of the threshold
    before, after = margin[index - 1], margin[index]
    fraction = before / (before - after)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def find_pulses(time, level, threshold):
    """Return (rise, fall, complete) for each high pulse of level."""
    margin = level - threshold
    high = margin > 0
    pulses = []
    rise = time[0] if high[0] else None
    whole = not high[0]
    for index in range(1, len(time)):
        if high[index] and not high[index - 1]:
            rise = _crossing(time, margin, index)
            whole = True
        elif high[index - 1] and not high[index]:
            pulses.append((rise, _crossing(time, margin, index), whole))
            rise = None
    if rise is not None:
        pulses.append((rise, time[-1], False))
    return pulses


def _bit(vectors, name, time, threshold):
    limit = np.interp(time, vectors["time"], threshold)
    return bool(np.interp(time, vectors["time"], vectors[name]) > limit)


def _word(vectors, names, time, threshold):
    # Read a two's complement word, least significant line first
    bits = [_bit(vectors, name, time, threshold) for name in names]
    value = sum(int(bit) << k for k, bit in enumerate(bits[:-1]))
    return value - (int(bits[-1]) << (len(bits) - 1))


def decode(vectors, start=DEFAULT_START, frame=DEFAULT_FRAME, vdd=None,
           report=say):
    """Return the Calibration of frame 0 and one Conversion per kernel."""
    needed = [*BIT_VECTORS, *TRIM_VECTORS, VALID, OVERFLOW]
    if vdd is None:
        needed.append(SUPPLY)
    missing = [name for name in ["time", *needed] if name not in vectors]
    if missing:
        raise DecodeError("record lacks " + ", ".join(missing))

    time = vectors["time"]
    if vdd is None:
        threshold = vectors[SUPPLY] / 2
    else:
        threshold = np.full(len(time), vdd / 2)

    # Sort the valid pulses into frames by their middle
    pulses = find_pulses(time, vectors[VALID], threshold)
    cut = sum(1 for pulse in pulses if not pulse[2])
    report(f"found {len(pulses)} valid pulses, {cut} of them cut by the "
           "record edge")
    by_frame = {}
    for rise, fall, complete in pulses:
        middle = (rise + fall) / 2
        number = math.floor((middle - start) / frame)
        by_frame.setdefault(number, []).append((middle, complete))

    # Read the calibration frame, which must raise no valid pulse
    if by_frame.get(0):
        raise DecodeError(
            f"calibration frame holds {len(by_frame[0])} valid pulses, "
            "none is allowed")
    late = start + CALIBRATION_READ * frame
    if late > time[-1]:
        raise DecodeError("record ends inside the calibration frame")
    calibration = Calibration(
        _word(vectors, BIT_VECTORS, late, threshold),
        _bit(vectors, OVERFLOW, late, threshold),
        _word(vectors, TRIM_VECTORS, late, threshold))
    report(f"calibration frame reads {calibration.code}"
           + (" with overflow" if calibration.overflow else "")
           + f", trim {calibration.trim}")

    # Read one result per conversion frame
    conversions = []
    for index, entry in enumerate(KERNELS):
        number = index + 1
        found = by_frame.get(number, [])
        if len(found) != 1:
            raise DecodeError(
                f"frame {number} ({entry.name}) holds {len(found)} valid "
                "pulses, exactly one is needed")
        middle, complete = found[0]
        if not complete:
            raise DecodeError(
                f"valid pulse of frame {number} ({entry.name}) is cut off "
                "by the record edge")
        code = _word(vectors, BIT_VECTORS, middle, threshold)
        overflow = _bit(vectors, OVERFLOW, middle, threshold)
        conversions.append(Conversion(entry.name, code, overflow, middle))
        report(f"frame {number} at {middle * 1e6:.3f} us: {entry.name} reads "
               f"{code}" + (" with overflow" if overflow else ""))
    return calibration, conversions


def figures(calibration, conversions):
    """Return ([(name, value)], [reason]) for the column conversion figures."""
    codes = {item.name: float(item.code) for item in conversions}
    overflow = {item.name: item.overflow for item in conversions}
    results = [("cal_code", float(calibration.code)),
               ("cal_overflow", float(calibration.overflow)),
               ("trim_code", float(calibration.trim))]
    results += [(f"code_{name}", codes[name]) for name in codes]
    results += [(f"overflow_{name}", float(overflow[name]))
                for name in overflow]

    # Overflows of the conversions within the full scales
    in_range = [name for name in overflow
                if abs(kernel(name).total) <= kernel("full").total]
    results.append(("overflow_in_range",
                    float(sum(overflow[name] for name in in_range))))
    reasons = []
    nan = float("nan")

    # Span between the full-scale conversions
    if overflow["full"] or overflow["negfull"]:
        span = nan
        reasons.append("span_codes is nan because a full-scale conversion "
                       "overflowed")
    else:
        span = codes["full"] - codes["negfull"]
    results.append(("span_codes", span))

    # Kernel errors against the two-point line through zero and full
    zero, full = codes["zero"], codes["full"]
    full_total = kernel("full").total
    errors = []
    for name in KERNEL_TESTS:
        if overflow["zero"] or overflow["full"] or overflow[name]:
            error = nan
        else:
            ideal = zero + (full - zero) * kernel(name).total / full_total
            error = abs(codes[name] - ideal)
        errors.append(error)
        results.append((f"error_{name}_lsb", error))
    if overflow["zero"] or overflow["full"]:
        worst = nan
        reasons.append("kernel_error_lsb is nan because the zero or full "
                       "conversion overflowed")
    elif any(overflow[name] for name in KERNEL_TESTS):
        worst = nan
        clipped = [name for name in KERNEL_TESTS if overflow[name]]
        reasons.append("kernel_error_lsb is nan because the "
                       + ", ".join(clipped) + " conversion overflowed")
    else:
        worst = max(errors)
    results.append(("kernel_error_lsb", worst))

    # Asymmetry of the two full-scale steps about zero
    if overflow["zero"] or overflow["full"] or overflow["negfull"]:
        asymmetry = nan
        reasons.append("nfs_asymmetry_codes is nan because the zero or a "
                       "full-scale conversion overflowed")
    else:
        asymmetry = (full - zero) - (zero - codes["negfull"])
    results.append(("nfs_asymmetry_codes", asymmetry))
    return results, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m akasha.codes",
        description="Decode the column code stream of a transient record.")
    parser.add_argument("rawfile")
    parser.add_argument("--start", type=float, default=DEFAULT_START,
                        help="reset release in s (default %(default)g)")
    parser.add_argument("--frame", type=float, default=DEFAULT_FRAME,
                        help="conversion frame in s (default %(default)g)")
    parser.add_argument("--vdd", type=float,
                        help="supply in V for the logic threshold, in place "
                        f"of {SUPPLY}")
    arguments = parser.parse_args(argv)
    if arguments.frame <= 0 or (arguments.vdd is not None
                                and arguments.vdd <= 0):
        parser.error("frame and vdd must be positive")

    try:
        say(f"reading {arguments.rawfile}")
        vectors = read_raw(arguments.rawfile)
        calibration, conversions = decode(vectors, arguments.start,
                                          arguments.frame, arguments.vdd)
    except (RawFileError, DecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results, reasons = figures(calibration, conversions)
    for name, value in results:
        print_figure(name, value)
    for reason in reasons:
        say(reason)
    return 0


if __name__ == "__main__":
    sys.exit(main())
