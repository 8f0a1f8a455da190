# Multiplier two-tone test

import argparse
import sys

from akasha.figures import print_figure, say
from akasha.rawfile import RawFileError, read_raw
from akasha.spectrum import (MIN_POINTS, PERIOD, RESAMPLE_POINTS,
                             SpectrumError, two_tone)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m akasha.intermod",
        description="Measure the largest spur of the multiplier two-tone "
        "test against its larger wanted product.")
    parser.add_argument("rawfile")
    parser.add_argument("--outp", default="v(outp)",
                        help="positive output vector (default %(default)s)")
    parser.add_argument("--outn", default="v(outn)",
                        help="negative output vector (default %(default)s)")
    parser.add_argument("--points", type=int, default=RESAMPLE_POINTS,
                        help="uniform samples in the analysed period "
                        "(default %(default)s)")
    parser.add_argument("--min-points", type=int, default=MIN_POINTS,
                        help="fewest simulated points in the analysed period "
                        "(default %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        say(f"reading {arguments.rawfile}")
        vectors = read_raw(arguments.rawfile)
        names = ["time", arguments.outp.lower(), arguments.outn.lower()]
        missing = [name for name in names if name not in vectors]
        if missing:
            raise SpectrumError("record lacks " + ", ".join(missing))
        time, outp, outn = (vectors[name] for name in names)
        result = two_tone(time, outp - outn, points=arguments.points,
                          min_points=arguments.min_points)
    except (RawFileError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    say(f"analysed the last {PERIOD * 1e6:g} us, {result.samples} simulated "
        f"points resampled to {arguments.points}")
    print_figure("carrier_v", result.carrier_v)
    print_figure("carrier_khz", result.carrier_hz / 1e3)
    print_figure("spur_v", result.spur_v)
    print_figure("spur_khz", result.spur_hz / 1e3)
    print_figure("spur_dbc", result.spur_dbc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
