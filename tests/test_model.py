# Model fitting and figure tests

import math

import numpy as np
import pytest

from akasha import blockfit, model, modelrun, rowmodel
from akasha.fitting import FitError, crossings, least_squares_fit, line
from akasha.kernels import KERNELS


def test_line_and_load_fit_known_answer():
    current = np.geomspace(20e-9, 200e-9, 40)
    volts = blockfit.load_volts(current, 0.039, 0.61, -12.7)
    slope, vt0, log_is = blockfit.fit_load(current, volts)
    assert slope == pytest.approx(0.039, rel=1e-5)
    assert vt0 == pytest.approx(0.61, abs=1e-6)
    assert log_is == pytest.approx(-12.7, abs=1e-4)
    assert blockfit.load_current(volts, slope, vt0, log_is) == pytest.approx(current, rel=1e-6)
    # weak inversion: 39 mV a neper
    assert blockfit.load_volts(2e-9, slope, vt0, log_is) - blockfit.load_volts(
        2e-9 / math.e, slope, vt0, log_is) == pytest.approx(0.039, rel=2e-2)
    with pytest.raises(FitError):
        blockfit.fit_load(current, -volts)
    with pytest.raises(FitError):
        line([1.0, 1.0], [2.0, 3.0])


def test_least_squares_recovers_an_exponential():
    x = np.linspace(0, 2, 30)
    p, rms = least_squares_fit(lambda p: p[0] * np.exp(-p[1] * x) - 3 * np.exp(-1.5 * x), [1.0, 1.0])
    assert p == pytest.approx([3.0, 1.5], rel=1e-6)
    assert rms < 1e-9
    with pytest.raises(FitError):
        least_squares_fit(lambda p: np.full(3, np.nan), [1.0])


def test_multiplier_fit_recovers_its_parameters():
    truth = []
    for k in range(4):
        truth += [60e-9 + 2e-9 * k, 9.0 - 0.2 * k, 8.5 + 0.1 * k, 0.2e-3 * (k - 1.5), -0.1e-3 * k]
    truth.append(5e-12)
    truth = np.array(truth)
    sweep = np.linspace(-0.06, 0.06, 25)
    a, w = [], []
    for k in range(4):
        for value in sweep:
            for swept in ("a", "w"):
                rows = (np.zeros(4), np.zeros(4))
                rows[0][k], rows[1][k] = (value, 0.05) if swept == "a" else (0.05, value)
                a.append(rows[0])
                w.append(rows[1])
    for value in sweep:
        a.append(np.full(4, value))
        w.append(np.full(4, -0.05))
    a, w = np.array(a), np.array(w)
    fit, rms = blockfit.fit_multipliers(a, w, blockfit.products(truth, a, w))
    assert rms < 1e-13
    assert fit[0:20:5] == pytest.approx(truth[0:20:5], rel=1e-4)
    assert fit[1:20:5] == pytest.approx(truth[1:20:5], rel=1e-4)
    assert fit[3:20:5] == pytest.approx(truth[3:20:5], abs=1e-7)


def test_crossings_both_directions():
    time = np.arange(6.0)
    value = np.array([0.0, 2.0, 4.0, 2.0, 0.0, 2.0])
    assert crossings(time, value, 1.0, rising=True) == pytest.approx([0.5, 4.5])
    assert crossings(time, value, 3.0, rising=False) == pytest.approx([2.5])


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(a)\n 0 1\n 1 2\n 2 3\n")
    table = blockfit.read_table(path)
    assert table["v(a)"] == pytest.approx([1, 2, 3])
    with pytest.raises(FitError):
        blockfit.read_table(tmp_path / "missing.txt")
    path.write_text(" time v(a)\n 0 1\n 1\n 2 3\n")
    with pytest.raises(FitError):
        blockfit.read_table(path)


def synthetic_ramp(kind, fall, fall_above, rise, rise_above, kick_fall, release_step, turn_step,
                   outp, delay=2e-6, step=20e-9):
    """A ramp record with known rates, steps and comparator edges."""
    time = np.arange(0, blockfit.RAMP_RELEASE + 84.5e-6, step)
    ramp = np.empty_like(time)
    cmp = np.empty_like(time)
    level = 0.0
    state = level > outp
    pending = None
    for index, now in enumerate(time):
        if now < blockfit.RAMP_RELEASE:
            level = 0.0
        else:
            if index and time[index - 1] < blockfit.RAMP_RELEASE:
                level += release_step
            if now <= blockfit.RAMP_TURN:
                level -= (fall_above if state else fall) * step / 1e-6
            else:
                if time[index - 1] <= blockfit.RAMP_TURN:
                    level += turn_step
                level += (rise_above if state else rise) * step / 1e-6
        above = level > outp
        if pending is None and above != state:
            pending = now + delay
        if pending is not None and now >= pending:
            state = not state
            pending = None
            if not state:
                level += kick_fall
        ramp[index] = level
        cmp[index] = 1.8 if state else 0.0
    return {"time": time, "v(ramp)": ramp, "v(outp)": np.full_like(time, outp),
            "v(outn)": np.zeros_like(time), "v(cmp)": cmp}


def test_ramp_fit_recovers_rates_steps_and_kick():
    known = dict(fall=1.24e-3, fall_above=1.27e-3, rise=1.25e-3, rise_above=1.28e-3,
                 kick_fall=0.1e-3, release_step=0.3e-3, turn_step=-0.4e-3)
    records = {"zero": synthetic_ramp("zero", outp=0.0, **known),
               "positive": synthetic_ramp("positive", outp=10e-3, **known),
               "negative": synthetic_ramp("negative", outp=-12e-3, **known)}
    fit = blockfit.fit_ramp(records, 0.0, 1.8)
    for name in ("fall", "fall_above", "rise", "rise_above"):
        assert fit[name] == pytest.approx(known[name], rel=2e-3), name
    # one 20 ns sample of the synthetic record is 25 uV of fall
    assert fit["release_step"] == pytest.approx(known["release_step"], abs=30e-6)
    assert fit["turn_step"] == pytest.approx(known["turn_step"], abs=0.05e-3)
    assert fit["kick_fall"] == pytest.approx(known["kick_fall"], abs=0.02e-3)


def test_agreement_is_the_worst_corrected_difference():
    transistors = {"zero": 0, "full": 12, "sobel": -5, "laplacian": 4, "steered": 6}
    # twice the gain, so every corrected model code halves
    model_codes = {"zero": 0, "full": 24, "sobel": -10, "laplacian": 10, "steered": 12}
    assert model.agreement(model_codes, transistors) == pytest.approx(1.0)
    swapped = dict(model_codes, laplacian=8, steered=14)
    assert model.agreement(swapped, transistors) == pytest.approx(1.0)
    assert model.agreement(transistors, transistors) == 0.0
    with pytest.raises(model.BenchError):
        model.agreement(dict(model_codes, full=0), transistors)


def test_integral_nonlinearity_known_bow():
    totals, _ = model.sweep_conversions()
    assert len(totals) == 161 and totals[0] == -4 and totals[-1] == 4
    bow = 0.3 * np.sin(math.pi * totals / 4)
    assert model.integral_nonlinearity(totals, 3 * totals + bow) == pytest.approx(0.3, abs=1e-3)
    assert model.integral_nonlinearity(totals, 3 * totals - bow) == pytest.approx(0.3, abs=1e-3)
    assert model.integral_nonlinearity(totals, 3 * totals + 1.0) == pytest.approx(0.0, abs=1e-12)


def test_model_at_its_typical_fit(tmp_path):
    # the model's own typical parameters give the transistor column's tt codes
    image = modelrun.build(tmp_path)
    run = modelrun.run(image, {}, model.kernel_conversions(), tmp_path, "typical")
    codes = {entry.name: result.code for entry, result in zip(KERNELS, run.results)}
    assert not any(result.overflow for result in run.results)
    assert codes["zero"] == 0
    assert 10 <= codes["full"] <= 13 and -13 <= codes["negfull"] <= -10
    assert codes["sobel"] < 0 < codes["laplacian"] < codes["steered"]
    with pytest.raises(modelrun.ModelError):
        modelrun.run(image, {"no_such_parameter": 1.0}, model.kernel_conversions(), tmp_path, "bad")


def test_row_results_must_be_whole(tmp_path):
    path = tmp_path / "row_results.txt"
    lines = ["calibration 0 -2 0 -2 64.5 60.8 1e-4", "calibration 1 -3 0 -3 63.5 59.8 -2e-4",
             "result 0 0 1 0 1.4 67.9 64.2 5.0e-3", "result 0 1 -5 0 -4.6 61.9 58.2 -6.0e-3",
             "result 1 0 12 1 12.5 78.9 75.2 1.6e-2", "result 1 1 0 0 0.2 66.7 63.0 0.0"]
    path.write_text("\n".join(lines) + "\n")
    run = modelrun.read_row_results(path, 2, 2)
    assert [item[2] for item in run.calibrations] == [-2, -3]
    assert [item[3] for item in run.calibrations] == [64.5, 63.5]
    assert [[item.code for item in frame] for frame in run.frames] == [[1, -5], [12, 0]]
    assert [[item.rise for item in frame] for frame in run.frames] == [[67.9, 61.9], [78.9, 66.7]]
    assert run.frames[0][1].cross == 58.2 and run.frames[1][0].level == 1.6e-2
    assert run.frames[1][0].overflow
    path.write_text("\n".join(lines[:2] + [lines[2].rsplit(" ", 1)[0]] + lines[3:]) + "\n")
    with pytest.raises(modelrun.ModelError):
        modelrun.read_row_results(path, 2, 2)
    with pytest.raises(modelrun.ModelError):
        modelrun.read_row_results(path, 3, 2)
    path.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(modelrun.ModelError):
        modelrun.read_row_results(path, 2, 2)
    path.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    with pytest.raises(modelrun.ModelError):
        modelrun.read_row_results(path, 2, 2)


def test_row_model_keeps_its_columns_apart(tmp_path):
    # column 0 holds zero while the others swing between the full scales
    frames = rowmodel.schedule_frames()
    image = modelrun.build_row(tmp_path, 4)
    run = modelrun.run_row(image, {}, frames, tmp_path, "row", 4)
    codes = [[result.code for result in frame] for frame in run.frames]
    assert codes[0][0] == codes[1][0] == 0
    assert all(code >= 10 for code in codes[0][1:]) and all(code <= -10 for code in codes[1][1:])
    assert len({item[2] for item in run.calibrations}) == 1
    mapped = rowmodel.corrected_columns(run.frames, run.frames)
    assert all(abs(value - code) < 1e-9 for column in mapped for _, value, code in column)


def square_cmp(time, edges, vdd=1.8):
    """A comparator output that rises and falls at the given (rise, fall) times."""
    level = np.zeros_like(time)
    for rise, fall in edges:
        level[(time >= rise) & (time < fall)] = vdd
    return level


def test_transistor_rises_take_the_last_rise_of_each_rise():
    start, frame = model.COLUMN_START, blockfit.FRAME
    time = np.arange(0, start + 8 * frame, 10e-9)
    # a negative sum rises once in the reset (phase 4), then after the turn
    wanted = [66.2, 66.3, 78.9, 53.1, 60.4, 70.1, 72.6, 52.0]
    edges = []
    for number, phase in enumerate(wanted):
        origin = start + number * frame
        edges.append((origin + 4e-6, origin + 20e-6))
        edges.append((origin + phase * 1e-6, origin + 95e-6))
    vectors = {"time": time, "v(cmp)": square_cmp(time, edges), "v(vdd)": np.full_like(time, 1.8)}
    assert model.transistor_rises(vectors) == pytest.approx(wanted, abs=0.02)
    with pytest.raises(model.BenchError):
        model.transistor_rises({"time": time, "v(vdd)": vectors["v(vdd)"]})
    flat = dict(vectors, **{"v(cmp)": square_cmp(time, edges[:5])})
    with pytest.raises(model.BenchError):
        model.transistor_rises(flat)


def test_timing_errors_are_the_model_less_the_transistors():
    result = modelrun.Result
    run = modelrun.ModelRun(0, False, 0, 66.0, 62.0,
                            [result(0, False, 0.0, 66.0 + k / 100, 0.0, 0.0) for k in range(7)])
    rises = [66.1] + [66.0] * 7
    errors = model.timing_errors(run, rises)
    assert errors["calibration"] == pytest.approx(-0.1)
    assert errors["overrange"] == pytest.approx(0.06)
    with pytest.raises(model.BenchError):
        model.timing_errors(run, rises[:-1])
    assert model.worst_timing_error({"a": 0.02, "b": -0.15, "c": 0.1}) == pytest.approx(0.15)
    assert model.worst_timing_error({"a": 0.15, "b": -0.02, "c": -0.1}) == pytest.approx(0.15)
    with pytest.raises(model.BenchError):
        model.worst_timing_error({})


def test_ramp_frames_are_cut_and_moved_to_the_fitted_frame():
    time = np.arange(0, blockfit.RAMP_FIRST_FRAME + 8 * blockfit.FRAME, 50e-9)
    cmp = square_cmp(time, [(blockfit.RAMP_FIRST_FRAME + k * blockfit.FRAME + (60 + k) * 1e-6,
                             blockfit.RAMP_FIRST_FRAME + k * blockfit.FRAME + 95e-6) for k in range(8)])
    record = {"time": time, "v(cmp)": cmp}
    frames = blockfit.ramp_frames(record)
    assert len(frames) == len(blockfit.RAMP_SUMS)
    for number, frame in enumerate(frames, 1):
        assert frame["time"][0] == pytest.approx(blockfit.RAMP_FRAME_START, abs=60e-9)
        rise = blockfit.last_rise(frame["time"], frame["v(cmp)"], 1.8)
        assert (rise - blockfit.RAMP_FRAME_START) / 1e-6 == pytest.approx(60 + number, abs=0.05)
    with pytest.raises(FitError):
        blockfit.ramp_frames({"time": time[time < 600e-6], "v(cmp)": cmp[time < 600e-6]})
    with pytest.raises(FitError):
        blockfit.last_rise(frames[0]["time"], np.zeros_like(frames[0]["time"]), 1.8)


def test_rise_delay_table_moves_each_rise_by_its_delay(tmp_path):
    image = modelrun.build(tmp_path)
    conversions = model.kernel_conversions()
    table = {f"delay_level{k}": level for k, level in enumerate((-0.02, 0.0, 0.02))}
    early = dict(table, **{f"delay_time{k}": 2000.0 for k in range(3)})
    late = dict(table, delay_time0=2500.0, delay_time1=2500.0, delay_time2=2500.0)
    first = modelrun.run(image, early, conversions, tmp_path, "early")
    second = modelrun.run(image, late, conversions, tmp_path, "late")
    assert second.calibration_rise - first.calibration_rise == pytest.approx(0.5, abs=1e-4)
    for one, other in zip(first.results, second.results):
        assert other.rise - one.rise == pytest.approx(0.5, abs=1e-4)
        assert other.cross == pytest.approx(one.cross, abs=1e-4)
    # a delay that grows with the level moves positive sums more than negative ones
    sloped = dict(table, delay_time0=2000.0, delay_time1=2000.0, delay_time2=2600.0)
    third = modelrun.run(image, sloped, conversions, tmp_path, "sloped")
    full = [entry.name for entry in KERNELS].index("full")
    negfull = [entry.name for entry in KERNELS].index("negfull")
    assert third.results[full].rise - first.results[full].rise > 0.3
    assert third.results[negfull].rise == pytest.approx(first.results[negfull].rise, abs=1e-4)
    with pytest.raises(modelrun.ModelError):
        modelrun.run(image, dict(early, delay_level2=-0.03), conversions, tmp_path, "unordered")
