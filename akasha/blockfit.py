# Block fits of the column model

from pathlib import Path

import numpy as np

from akasha.fitting import FitError, crossings, least_squares_fit, line

UNITS = 4
FULL = 0.05
PERIOD = 1e-6
FRAME = 100e-6
# Ramp deck: frame 0 from 10.5 us, so that the ramp's reset dumps its charge
# into vref as in the column, then one frame a sum. Each frame is cut out
# and moved so that its phase 0 falls at 110.5 us, its reset is released and
# its fall started at 120.5 us, and its fall stopped at 146.5 us.
RAMP_FIRST_FRAME = 10.5e-6
RAMP_FRAME_START = 110.5e-6
RAMP_RELEASE = 120.5e-6
RAMP_TURN = 146.5e-6
RAMP_TURN_PHASE = 36
RAMP_RESET_PHASE = 93
# Summed inputs of frames 1 onwards (every activation at sum/4, every weight
# at +1), as the ramp decks step them
RAMP_SUMS = (0.0, 3.6, -3.6, -4.4, 4.4, -2.0, 2.0)
# Memory deck: precharge in phase 0 at 40.5 us, read from 42.5 us. The read
# nodes settle for about 20 us after the read opens, while the common modes
# recover from the multipliers' kick, so the level is taken 30 us in and
# referred back to the read along the droop.
READ_OPEN = 42.5e-6
READ_SAMPLE = 72.5e-6
DROOP_FROM = 72.5e-6
DROOP_TO = 135.5e-6
MEMORY_ACTIVATIONS = (0.05, -0.05, 0.025, 0.0)
MEMORY_WEIGHTS = (-0.05, 0.05, 0.0, 0.025)


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise FitError(f"{path.name} holds fewer than two rows")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in row.split()] for row in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise FitError(f"{path.name}: rows do not match its {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path.name} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


# Loads

def load_volts(current, slope, vt0, log_is):
    """Diode-connected load from weak into moderate inversion.

    V = VT0 + 2 n U_T ln(exp(sqrt(I / I_S)) - 1), which tends to
    VT0 + n U_T ln(I / I_S) for I well below I_S.
    """
    return vt0 + 2 * slope * np.log(np.expm1(np.sqrt(np.asarray(current) / np.exp(log_is))))


def load_current(volts, slope, vt0, log_is):
    """Inverse of load_volts."""
    return np.exp(log_is) * np.logaddexp(0.0, (np.asarray(volts) - vt0) / (2 * slope)) ** 2


def fit_load(current, volts):
    """Return (slope, vt0, log_is) of the load through the swept current and its voltage."""
    current = np.asarray(current, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if len(current) < 4 or np.any(current <= 0):
        raise FitError("a load fit needs four or more positive currents")
    slope, _ = line(np.log(current), volts)
    if slope <= 0:
        raise FitError("load voltage does not rise with its current")
    start = [slope, float(np.interp(np.median(current), current, volts)),
             float(np.log(10 * np.max(current)))]
    fit, rms = least_squares_fit(lambda p: (load_volts(current, *p) - volts) / slope, start)
    if fit[0] <= 0:
        raise FitError("the fitted load has no positive slope")
    return tuple(float(value) for value in fit)


def load_currents(outp, outn, load):
    """Return (i_p, i_n) that the fitted loads carry at outp and outn."""
    i_p = load_current(outp, load["slope_p"], load["vt0_p"], load["log_is_p"])
    i_n = load_current(outn, load["slope_n"], load["vt0_n"], load["log_is_n"])
    return i_p, i_n


# Multipliers

def products(p, a, w):
    """Differential current of the four multipliers for parameter vector p."""
    total = np.full(a.shape[0], p[-1])
    for k in range(UNITS):
        tail, alpha, beta, offset_a, offset_w = p[5 * k:5 * k + 5]
        total += tail * np.tanh(alpha * (a[:, k] - offset_a)) * np.tanh(beta * (w[:, k] - offset_w))
    return total


def fit_multipliers(a, w, delta):
    """Fit tail, alpha, beta and both input offsets of each multiplier.

    a and w hold one row of the four operands (volts about the common
    mode) for each point, delta the differential load current in A.
    """
    scale = max(float(np.max(np.abs(delta))), 1e-15)
    start = []
    for _ in range(UNITS):
        start += [scale, 10.0, 10.0, 0.0, 0.0]
    start.append(0.0)
    start = np.array(start)
    # Fit in units of the largest current, so that every residual is order one
    start[0::5][:UNITS] = 1.0

    def residual(p):
        scaled = p.copy()
        scaled[0:5 * UNITS:5] *= scale
        scaled[-1] *= scale
        return (products(scaled, a, w) - delta) / scale

    p, rms = least_squares_fit(residual, start)
    p[0:5 * UNITS:5] *= scale
    p[-1] *= scale
    return p, rms * scale


# Memory

def fit_memory(record):
    """Return read gains, offsets and droop rates from the memory deck."""
    time = record["time"]
    result = {}
    for kind, written, common in (("a", MEMORY_ACTIVATIONS, "v(vcm_a)"),
                                  ("w", MEMORY_WEIGHTS, "v(vcm_w)")):
        read = []
        rates = []
        for k in range(UNITS):
            node = record[f"v(xcore.{kind}{k})"] - record[common]
            span = (time >= DROOP_FROM) & (time <= DROOP_TO)
            rates.append(line(time[span], node[span])[0])
            read.append(np.interp(READ_SAMPLE, time, node) - rates[-1] * (READ_SAMPLE - READ_OPEN))
        gain, offset = line(written, read)
        result[f"read_gain_{kind}"] = gain
        result[f"read_offset_{kind}"] = offset
        result[f"droop_{kind}"] = float(np.mean(rates))
    return result


# Ramp

# The comparator's input pair loads the ramp with a gate capacitance that
# depends on which side of outp the ramp is, and its switching kicks charge
# into the ramp. Rates are fitted away from the crossing, where the pair is
# fully steered.
STEERED = 6e-3


def _rates(time, ramp, outp, first, last, offset):
    """One-period rates and the ramp's height above the trip point, from first to last."""
    samples = np.arange(first, last, PERIOD)
    levels = np.interp(samples, time, ramp)
    height = levels - np.interp(samples, time, outp) - offset
    rate = np.diff(levels)
    middle = (height[:-1] + height[1:]) / 2
    return samples[:-1] + PERIOD / 2, middle, rate, levels


def fit_ramp(records, offset, vdd):
    """Return the ramp's rates, steps and comparator kicks from the three ramp runs.

    records maps "zero", "positive" and "negative" (outp on, above and
    below outn) to their records.
    """
    result = {}

    # fall below the trip point and the release step, where outp lies above
    # the whole fall
    clean = records["positive"]
    time, ramp = clean["time"], clean["v(ramp)"]
    span = (time >= RAMP_RELEASE + 2 * PERIOD) & (time <= RAMP_TURN - PERIOD)
    slope, intercept = line(time[span], ramp[span])
    result["fall"] = -slope * PERIOD
    result["release_step"] = float(slope * RAMP_RELEASE + intercept
                                   - np.interp(RAMP_RELEASE, time, clean["v(outn)"]))

    # rise below the trip point, against the height above outn, and the
    # turn step, from every run
    rises, heights, turns = [], [], []
    for record in records.values():
        time, ramp, outp = record["time"], record["v(ramp)"], record["v(outp)"]
        middle_time, height, rate, _ = _rates(time, ramp, outp, RAMP_TURN + 2 * PERIOD, time[-1] - PERIOD, offset)
        below = height < -STEERED
        rises += list(rate[below])
        heights += list(np.interp(middle_time[below], time, ramp - record["v(outn)"]))
        early = (time >= RAMP_TURN + 2 * PERIOD) & (time <= RAMP_TURN + 6 * PERIOD)
        fall_span = (time >= RAMP_TURN - 6 * PERIOD) & (time <= RAMP_TURN - PERIOD)
        rise_line = line(time[early], ramp[early])
        fall_line = line(time[fall_span], ramp[fall_span])
        turns.append(rise_line[0] * RAMP_TURN + rise_line[1] - fall_line[0] * RAMP_TURN - fall_line[1])
    result["rise_slope"], result["rise"] = line(heights, rises)
    result["turn_step"] = float(np.mean(turns))

    # rates above the trip point, and the kicks of the comparator's edges
    falling = records["negative"]
    rising = records["zero"]
    result["fall_above"], result["kick_fall"] = _kick(falling, offset, vdd, RAMP_RELEASE + PERIOD,
                                                      RAMP_TURN - PERIOD, rising=False)
    result["rise_above"], result["kick_rise"] = _kick(rising, offset, vdd, RAMP_TURN + 2 * PERIOD,
                                                      rising["time"][-1] - PERIOD, rising=True)
    return result


def _kick(record, offset, vdd, first, last, rising):
    """Fit the rate on the far side of one crossing and the step at its comparator edge.

    The step is what the ramp gains over the crossing beyond the rate on
    the near side up to the comparator's edge and the far side after it.
    """
    time, ramp, outp = record["time"], record["v(ramp)"], record["v(outp)"]
    middle_time, height, rate, _ = _rates(time, ramp, outp, first, last, offset)
    near = height < -STEERED if rising else height > STEERED
    far = height > STEERED if rising else height < -STEERED
    if np.sum(near) < 2 or np.sum(far) < 2:
        raise FitError("a ramp run does not reach both sides of the trip point")
    near_rate = float(np.mean(rate[near]))
    far_rate = float(np.mean(rate[far]))
    margin = ramp - outp - offset
    crossed = crossings(time, margin, 0.0, rising)
    crossed = crossed[(crossed > first) & (crossed < last)]
    edges = crossings(time, record["v(cmp)"], vdd / 2, rising)
    if len(crossed) != 1:
        raise FitError(f"a ramp run crosses the trip point {len(crossed)} times")
    edges = edges[edges > crossed[0]]
    if not len(edges):
        raise FitError("the comparator never follows a ramp crossing")
    edge = edges[0]
    before = middle_time[near][-1]
    after = middle_time[far][0]
    level_before = np.interp(before, time, ramp)
    level_after = np.interp(after, time, ramp)
    modelled = (near_rate * (edge - before) + far_rate * (after - edge)) / PERIOD
    above = far_rate if rising else -near_rate
    return above, float(level_after - level_before - modelled)


def ramp_frames(record, sums=RAMP_SUMS):
    """Cut the ramp deck's record into one record a sum, each moved to the fitted frame."""
    time = record["time"]
    frames = []
    for number in range(1, len(sums) + 1):
        start = RAMP_FIRST_FRAME + number * FRAME
        end = start + (RAMP_RESET_PHASE - 0.5) * PERIOD
        if time[-1] < end:
            raise FitError(f"the ramp record ends before frame {number} does")
        span = (time >= start) & (time <= end)
        frame = {name: values[span] for name, values in record.items()}
        frame["time"] = frame["time"] - start + RAMP_FRAME_START
        frames.append(frame)
    return frames


def last_rise(time, cmp, vdd):
    """Time of the comparator's last rise after the ramp's turn, or raise."""
    edges = crossings(time, cmp, vdd / 2, rising=True)
    edges = edges[edges > RAMP_TURN]
    if not len(edges):
        raise FitError("the comparator does not rise after the ramp's turn")
    return float(edges[-1])


# Comparator

def fit_offset(record):
    """Return the input difference at which the comparator output crosses half supply."""
    level = record["v(vdd)"][0] / 2
    found = crossings(record["v-sweep"], record["v(cmp)"], level, rising=True)
    if len(found) != 1:
        raise FitError(f"comparator transfer crosses half supply {len(found)} times")
    return float(found[0])


def comparator_delays(record, offset, vdd):
    """Return (rise delays, fall delays) in s from one ramp run."""
    time = record["time"]
    margin = record["v(ramp)"] - record["v(outp)"] - offset
    cmp = record["v(cmp)"]
    half = vdd / 2
    rises = []
    falls = []
    for rising, delays in ((True, rises), (False, falls)):
        for crossed in crossings(time, margin, 0.0, rising):
            if crossed < RAMP_RELEASE:
                continue
            edges = crossings(time, cmp, half, rising)
            later = edges[edges > crossed]
            if len(later):
                delays.append(float(later[0] - crossed))
    return rises, falls
