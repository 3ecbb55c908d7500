import os
import tomllib

import numpy as np
import pytest

from figslope import measure
from figslope.measure import MeasureError, code_errors, crossings, line_figures, worst
from figslope.raw import RawFileError, read_raw
from rawfiles import pulse_train, write_raw

CASES = os.path.join(os.path.dirname(__file__), "cases")
NS = 1e-9


def load_case():
    with open(os.path.join(CASES, "conversions.toml"), "rb") as handle:
        return tomllib.load(handle)


def conversion_waves(intervals, outputs, codes, case, swap=False):
    waves = case["waves"]
    level, edge = waves["level"], waves["edge"] * NS
    starts = (waves["first_start"] + waves["frame"] * np.arange(len(intervals))) * NS
    stops = starts + np.asarray(intervals) * NS
    if swap:
        starts, stops = stops, starts
    crossing = starts + np.asarray(outputs) * NS
    strobes = crossing + 10 * NS
    time = np.arange(0, (waves["first_start"] + waves["frame"] * len(intervals)) * NS, waves["step"] * NS)
    vectors = {
        "time": time,
        "start": pulse_train(time, starts, 2 * NS, edge, level),
        "stop": pulse_train(time, stops, 2 * NS, edge, level),
        "crossed": pulse_train(time, crossing, 20 * NS, edge, level),
        "valid": pulse_train(time, strobes, 4 * NS, edge, level),
    }
    for bit in range(8):
        wave = np.zeros_like(time)
        for index, code in enumerate(codes):
            if code >> bit & 1:
                end = strobes[index + 1] if index + 1 < len(codes) else time[-1] + 1
                wave[(time >= strobes[index]) & (time < end)] = level
        vectors[f"code{bit}"] = wave
    return vectors


# CROSSINGS
def test_crossings_of_known_ramps():
    time = np.linspace(0, 3, 7)
    rising = 2 * (time - 1)
    assert crossings(time, rising, 1.0) == pytest.approx([1.5])
    falling = 4 - 2 * time
    assert crossings(time, falling, 1.0, rising=False) == pytest.approx([1.5])
    assert crossings(time, falling, 1.0).size == 0


def test_crossings_of_a_pulse_find_each_edge():
    time = np.linspace(0, 10, 1001)
    pulse = pulse_train(time, [2.0, 6.0], 1.0, 0.2, 1.8)
    assert crossings(time, pulse, 0.9) == pytest.approx([2.1, 6.1], abs=1e-9)
    assert crossings(time, pulse, 0.9, rising=False) == pytest.approx([3.1, 7.1], abs=1e-9)


# BEST-FIT LINE
def test_known_line_gives_stretch_and_intercept():
    intervals = np.array(load_case()["line"]["intervals"]) * NS
    figures = line_figures(intervals, 129 * intervals + 8 * NS)
    assert figures["stretch"] == pytest.approx(129, rel=1e-9)
    assert figures["intercept_ps"] == pytest.approx(8e3 / 129, rel=1e-9)
    assert figures["inl_ps"] == pytest.approx(0, abs=1e-6)


def test_factor_of_two_in_slope_is_caught():
    intervals = np.array(load_case()["line"]["intervals"]) * NS
    figures = line_figures(intervals, 258 * intervals + 8 * NS)
    assert figures["stretch"] == pytest.approx(258, rel=1e-9)
    assert figures["intercept_ps"] == pytest.approx(8e3 / 129, rel=1e-9)


def test_raised_middle_point_gives_two_thirds_residual():
    intervals = np.array([0.5, 1.0, 1.5]) * NS
    outputs = 129 * intervals + np.array([0, 3, 0]) * NS
    figures = line_figures(intervals, outputs)
    assert figures["inl_ps"] == pytest.approx(2 / 3 * 3e3 / 129, rel=1e-9)
    assert figures["stretch"] == pytest.approx(129, rel=1e-9)


def test_one_interval_cannot_make_a_line():
    with pytest.raises(MeasureError):
        line_figures([1e-9, 1e-9], [1e-7, 1e-7])


# WORST VALUES
@pytest.mark.parametrize("values", [[3.0, -5.0, 1.0], [-5.0, 3.0, 1.0], [1.0, 3.0, -5.0]])
def test_worst_finds_largest_magnitude_in_any_order(values):
    assert worst(values) == -5.0


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_code_error_worst_in_both_orders(order):
    intervals = np.array([1.0, 0.5])[order] * NS
    codes = np.array([35, 14])[order]
    errors = code_errors(codes, intervals)
    assert np.max(np.abs(errors)) == pytest.approx(35 - 32.25)
    assert worst(errors) == pytest.approx(35 - 32.25)


# WHOLE BENCH FIGURES
def synthetic(case, swap=False):
    line = case["line"]
    intervals = np.array(line["intervals"])
    outputs = line["stretch"] * intervals + line["offset"] + np.array(line["bow"])
    codes = np.round(outputs / 4).astype(int)
    return intervals, outputs, codes, conversion_waves(intervals, outputs, codes, case, swap)


@pytest.mark.parametrize("binary", [True, False])
def test_convert_figures_from_raw_file(tmp_path, binary):
    case = load_case()
    intervals, outputs, codes, waves = synthetic(case)
    path = tmp_path / "convert.raw"
    write_raw(path, waves, binary=binary)
    figures, report = measure.convert_figures(read_raw(path))
    expected = line_figures(intervals * NS, outputs * NS)
    assert figures["stretch"] == pytest.approx(expected["stretch"], rel=1e-4)
    assert figures["intercept_ps"] == pytest.approx(expected["intercept_ps"], abs=0.05)
    assert figures["inl_ps"] == pytest.approx(expected["inl_ps"], abs=0.05)
    ideal = 129 * intervals / 4
    assert figures["code_error_lsb"] == pytest.approx(np.max(np.abs(codes - ideal)), abs=1e-9)
    assert len(report) == len(intervals)


def test_swapped_start_and_stop_flip_the_interval(tmp_path):
    case = load_case()
    intervals = np.array([0.5, 1.0])
    outputs = np.array([70.0, 140.0])
    waves = conversion_waves(intervals, outputs, [17, 35], case, swap=True)
    conversions = measure.Conversions(waves)
    assert conversions.intervals == pytest.approx(-intervals * NS, abs=1e-13)


@pytest.mark.parametrize("shift", [6.0, -6.0])
def test_wake_shift_is_a_magnitude(shift):
    case = load_case()
    intervals = np.array([1.5, 1.5])
    outputs = np.array([200.0 + shift, 200.0])
    waves = conversion_waves(intervals, outputs, [52, 50], case)
    waves["sleep"] = np.where(waves["time"] < 10 * NS, case["waves"]["level"], 0.0)
    figures, _ = measure.wake_figures(waves)
    assert figures["code_shift_lsb"] == pytest.approx(1.5, abs=1e-3)
    assert figures["first_code_ns"] == pytest.approx(20 + 200 + shift + 10 - 10 + 0.025, abs=0.05)


def test_mismatch_needs_two_conversions():
    case = load_case()
    waves = conversion_waves(np.array([0.1, 1.5, 1.0]), np.array([20.0, 200.0, 140.0]), [5, 50, 35], case)
    with pytest.raises(MeasureError):
        measure.mismatch_figures(waves)


def test_missing_crossing_fails():
    case = load_case()
    waves = conversion_waves(np.array([0.1, 1.5]), np.array([20.0, 200.0]), [5, 50], case)
    waves["crossed"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        measure.mismatch_figures(waves)


def test_missing_vector_fails():
    case = load_case()
    waves = conversion_waves(np.array([0.1, 1.5]), np.array([20.0, 200.0]), [5, 50], case)
    del waves["crossed"]
    with pytest.raises(MeasureError):
        measure.mismatch_figures(waves)


# RAW FILES
def small_raw(path, binary=True):
    time = np.linspace(0, 1e-9, 11)
    write_raw(path, {"time": time, "v(a)": 2 * time / 1e-9}, binary=binary)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_reads_back(tmp_path, binary):
    path = tmp_path / "a.raw"
    small_raw(path, binary)
    waves = read_raw(path)
    assert waves["a"][-1] == pytest.approx(2.0)
    assert waves["time"].size == 11


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_file_fails(tmp_path, binary):
    path = tmp_path / "a.raw"
    small_raw(path, binary)
    data = path.read_bytes()
    path.write_bytes(data[:-40])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_garbled_raw_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    small_raw(path)
    data = path.read_bytes().replace(b"No. Points: 11", b"No. Points: eleven")
    path.write_bytes(data)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_raw_values_fail(tmp_path):
    path = tmp_path / "a.raw"
    small_raw(path, binary=False)
    path.write_bytes(path.read_bytes().replace(b"e-10", b"x-10", 1))
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(path)


def test_missing_and_empty_raw_files_fail(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "empty.raw")


def test_main_fails_on_a_truncated_file(tmp_path, capsys):
    case = load_case()
    _, _, _, waves = synthetic(case)
    path = tmp_path / "convert.raw"
    write_raw(path, waves)
    path.write_bytes(path.read_bytes()[:100000])
    assert measure.main(["measure", "convert", str(path)]) == 1
    assert "truncated" in capsys.readouterr().err


# FREE-RUNNING START AND STOP
def freerun_waves(phase_codes, early_at, step=0.025):
    """Two phases of 400 ns, each after a release of the reset, with start and stop 1.25 ns
    apart every 4 ns and each (time, code) strobed by valid."""
    level, edge = 1.8, 0.05 * NS
    time = np.arange(0, 800 * NS, step * NS)
    releases = np.array([10.0, 410.0]) * NS
    starts = np.concatenate([release + 20 * NS + 4 * NS * np.arange(90) for release in releases])
    strobes = [at * NS for at, _ in phase_codes]
    waves = {
        "time": time,
        "start": pulse_train(time, starts, 2 * NS, edge, level),
        "stop": pulse_train(time, starts + 1.25 * NS, 2 * NS, edge, level),
        "rst_n": pulse_train(time, releases, 380 * NS, edge, level),
        "valid": pulse_train(time, strobes, 4 * NS, edge, level),
        "early": pulse_train(time, [at * NS for at in early_at], 40 * NS, edge, level),
    }
    for bit in range(8):
        wave = np.zeros_like(time)
        for index, (at, code) in enumerate(phase_codes):
            if code >> bit & 1:
                end = strobes[index + 1] if index + 1 < len(strobes) else time[-1] + 1
                wave[(time >= at * NS) & (time < end)] = level
        waves[f"code{bit}"] = wave
    return waves


def test_freerun_known_answer(tmp_path):
    codes = [(150.0, 44), (300.0, 45), (550.0, 44), (700.0, 44)]
    path = tmp_path / "freerun.raw"
    write_raw(path, freerun_waves(codes, early_at=[60.0]))
    figures, report = measure.freerun_figures(read_raw(path))
    assert figures["valid_codes_a"] == 2
    assert figures["valid_codes_b"] == 2
    assert figures["earlies_a"] == 1
    assert figures["earlies_b"] == 0
    assert figures["code_error_lsb"] == pytest.approx(45 - 129 * 1.25 / 4, abs=1e-6)
    assert figures["wrong_codes"] == 0
    assert len(report) == 6


def test_freerun_counts_a_code_from_a_stop_ahead_of_start():
    codes = [(40.0, 4), (150.0, 44), (300.0, 44), (550.0, 44), (700.0, 44)]
    figures, _ = measure.freerun_figures(freerun_waves(codes, early_at=[]))
    assert figures["wrong_codes"] == 1
    assert figures["code_error_lsb"] == pytest.approx(129 * 1.25 / 4 - 4, abs=1e-6)
    assert figures["valid_codes_a"] == 3


def test_freerun_codes_before_early_are_not_counted():
    codes = [(150.0, 44), (300.0, 44), (550.0, 44), (700.0, 44)]
    figures, _ = measure.freerun_figures(freerun_waves(codes, early_at=[200.0]))
    assert figures["valid_codes_a"] == 1


def test_freerun_needs_both_phases_and_every_vector():
    codes = [(150.0, 44), (300.0, 44), (550.0, 44), (700.0, 44)]
    waves = freerun_waves(codes, early_at=[60.0])
    single = dict(waves, rst_n=np.where(waves["time"] > 10 * NS, 1.8, 0.0))
    with pytest.raises(MeasureError, match="two releases"):
        measure.freerun_figures(single)
    del waves["early"]
    with pytest.raises(MeasureError, match="early"):
        measure.freerun_figures(waves)


def test_freerun_without_codes_fails():
    with pytest.raises(MeasureError, match="no valid code"):
        measure.freerun_figures(freerun_waves([], early_at=[]))


def test_main_fails_on_a_garbled_freerun_file(tmp_path, capsys):
    codes = [(150.0, 44), (300.0, 44), (550.0, 44), (700.0, 44)]
    path = tmp_path / "freerun.raw"
    write_raw(path, freerun_waves(codes, early_at=[60.0]))
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pints:"))
    assert measure.main(["measure", "freerun", str(path)]) == 1
    assert "freerun" in capsys.readouterr().err


# FREE-RUNNING START AND STOP WITH A WALKING PHASE
def walk_waves(conversions, latch=0.4, step=0.02):
    """Start and stop pins running every 4 ns; each conversion (start time, interval, output,
    code) has its start latch fire latch ns after its start edge, a crossing and a strobe.
    A latch time below zero puts the latch output after the pin edge 4 ns earlier."""
    level, edge = 1.8, 0.05 * NS
    end = max(at + out for at, _, out, _ in conversions) + 40
    time = np.arange(0, end * NS, step * NS)
    pin_starts, pin_stops = [], []
    for at, dt, _, _ in conversions:
        pin_starts += [at - 8, at - 4, at]
        pin_stops += [at - 8 + dt, at - 4 + dt, at + dt]
    strobes = [(at + out + 10) * NS for at, _, out, _ in conversions]
    waves = {
        "time": time,
        "start": pulse_train(time, np.array(pin_starts) * NS, 1.9 * NS, edge, level),
        "stop": pulse_train(time, np.array(pin_stops) * NS, 1.9 * NS, edge, level),
        "started": pulse_train(time, [(at + latch) * NS for at, _, _, _ in conversions], 20 * NS, edge, level),
        "crossed": pulse_train(time, [(at + out) * NS for at, _, out, _ in conversions], 8 * NS, edge, level),
        "valid": pulse_train(time, strobes, 4 * NS, edge, level),
    }
    for bit in range(8):
        wave = np.zeros_like(time)
        for index, (_, _, _, code) in enumerate(conversions):
            if code >> bit & 1:
                stop = strobes[index + 1] if index + 1 < len(strobes) else time[-1] + 1
                wave[(time >= strobes[index]) & (time < stop)] = level
        waves[f"code{bit}"] = wave
    return waves


def walk_case(bow=(0.0, 0.0, 0.0, 1.29, 0.0, 0.0)):
    intervals = np.array([0.3, 0.3, 0.7, 0.7, 1.25, 1.25])
    outputs = 129 * intervals + 8 + np.array(bow)
    codes = np.round(outputs / 4).astype(int)
    at = 100 + 250 * np.arange(len(intervals))
    return intervals, outputs, list(zip(at, intervals, outputs, codes))


def test_walk_known_answer(tmp_path):
    intervals, outputs, conversions = walk_case()
    path = tmp_path / "walk.raw"
    write_raw(path, walk_waves(conversions))
    figures, report = measure.walk_figures(read_raw(path))
    expected = line_figures(intervals * NS, outputs * NS)
    assert figures["stretch"] == pytest.approx(expected["stretch"], rel=1e-4)
    assert figures["inl_ps"] == pytest.approx(expected["inl_ps"], abs=0.1)
    assert figures["inl_ps"] > 5
    assert figures["intercept_ps"] == pytest.approx(expected["intercept_ps"], abs=0.1)
    codes = np.array([code for _, _, _, code in conversions])
    assert figures["code_error_lsb"] == pytest.approx(np.max(np.abs(codes - 129 * intervals / 4)))
    assert figures["conversions"] == 6
    assert len(report) == 6


def test_walk_times_from_the_edge_the_latch_caught():
    # the latch output of each conversion moved back by one pin period marks the edge 4 ns
    # earlier as the caught one, so every output grows by 4 ns
    _, _, conversions = walk_case(bow=(0,) * 6)
    quick, _ = measure.walk_figures(walk_waves(conversions, latch=0.4))
    early, _ = measure.walk_figures(walk_waves(conversions, latch=-3.6))
    assert quick["stretch"] == pytest.approx(129, rel=1e-4)
    assert quick["intercept_ps"] == pytest.approx(8e3 / 129, abs=0.2)
    assert early["intercept_ps"] - quick["intercept_ps"] == pytest.approx(4e3 / 129, abs=0.2)


def test_walk_needs_three_intervals_and_every_vector():
    _, _, conversions = walk_case()
    two = [c for c in conversions if c[1] != 1.25]
    with pytest.raises(MeasureError, match="three"):
        measure.walk_figures(walk_waves(two))
    waves = walk_waves(conversions)
    del waves["started"]
    with pytest.raises(MeasureError, match="started"):
        measure.walk_figures(waves)


# STARTS MADE FROM READY
def rearm_waves(conversions, step=0.02):
    """Conversions in order, each (wait after ready, interval or None, output or None, over),
    ready rising 300 ns apart and falling 10 ns after each start."""
    level, edge = 1.8, 0.05 * NS
    readies = 50 + 300 * np.arange(len(conversions))
    time = np.arange(0, (readies[-1] + 300) * NS, step * NS)
    starts = [r + wait for r, (wait, _, _, _) in zip(readies, conversions)]
    stops = [s + dt for s, (_, dt, _, _) in zip(starts, conversions) if dt is not None]
    crossings_at = [s + out for s, (_, _, out, _) in zip(starts, conversions) if out is not None]
    strobes = [s + (out if out is not None else 200) + 10 for s, (_, _, out, _) in zip(starts, conversions)]
    overs = [at for at, (_, _, _, over) in zip(strobes, conversions) if over]
    return {
        "time": time,
        "start": pulse_train(time, np.array(starts) * NS, 2 * NS, edge, level),
        "stop": pulse_train(time, np.array(stops) * NS, 2 * NS, edge, level),
        "ready": pulse_train(time, readies * NS, 10 * NS, edge, level),
        "crossed": pulse_train(time, np.array(crossings_at) * NS, 8 * NS, edge, level),
        "valid": pulse_train(time, np.array(strobes) * NS, 4 * NS, edge, level),
        "over": pulse_train(time, np.array(overs) * NS, 40 * NS, edge, level),
    }


def line_out(dt):
    return 129 * dt + 8


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_rearm_known_answer_in_both_orders(order):
    late = [(1, 1.5, line_out(1.5) + 1.29, False), (1, 0.1, line_out(0.1) - 2.58, False)]
    conversions = [(1, 1.5, line_out(1.5) + 0.645, False), (40, 0.1, line_out(0.1), False)]
    conversions += [late[i] for i in order] + [(40, 1.5, line_out(1.5), False)]
    figures, report = measure.rearm_figures(rearm_waves(conversions))
    assert figures["rearm_error_ps"] == pytest.approx(20.0, abs=0.05)
    assert figures["rearm_wake_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["rearm_lost"] == 0
    assert len(report) == 5


def test_rearm_counts_lost_and_over_starts():
    conversions = [(1, 1.5, line_out(1.5), False), (40, 0.1, line_out(0.1), False),
                   (1, 1.5, None, False), (1, 0.1, None, True), (40, 1.5, line_out(1.5), False),
                   (40, None, None, True), (1, 0.1, line_out(0.1) + 0.129, False)]
    figures, _ = measure.rearm_figures(rearm_waves(conversions))
    assert figures["rearm_lost"] == 2
    assert figures["rearm_error_ps"] == pytest.approx(1.0, abs=0.05)


def test_rearm_fails_without_a_line_or_with_a_start_between_classes():
    conversions = [(1, 1.5, line_out(1.5), False), (40, 0.1, line_out(0.1), False),
                   (1, 0.1, line_out(0.1), False)]
    with pytest.raises(MeasureError, match="isolated"):
        measure.rearm_figures(rearm_waves(conversions))
    conversions += [(12, 1.5, line_out(1.5), False)]
    with pytest.raises(MeasureError, match="after ready"):
        measure.rearm_figures(rearm_waves(conversions))
    waves = rearm_waves(conversions[:3] + [(40, 1.5, line_out(1.5), False)])
    del waves["over"]
    with pytest.raises(MeasureError, match="over"):
        measure.rearm_figures(waves)


# SHORT INTERVALS
def short_waves(strobes, overs, step=0.05):
    level, edge = 1.8, 0.05 * NS
    time = np.arange(0, 800 * NS, step * NS)
    starts = np.array([50.0, 300.0, 550.0]) * NS
    return {
        "time": time,
        "start": pulse_train(time, starts, 2 * NS, edge, level),
        "valid": pulse_train(time, np.array(strobes) * NS, 4 * NS, edge, level),
        "over": pulse_train(time, np.array(overs) * NS, 40 * NS, edge, level),
    }


def test_short_counts_starts_without_a_code():
    figures, report = measure.short_figures(short_waves([80.0, 330.0, 580.0], []))
    assert figures["missing_codes"] == 0
    assert len(report) == 3
    # an over that ends past the next start takes both, and a lone missing strobe counts once
    figures, _ = measure.short_figures(short_waves([445.0, 580.0], [445.0]))
    assert figures["missing_codes"] == 2
    figures, _ = measure.short_figures(short_waves([80.0, 580.0], []))
    assert figures["missing_codes"] == 1


def test_short_needs_over():
    waves = short_waves([80.0, 330.0, 580.0], [])
    del waves["over"]
    with pytest.raises(MeasureError, match="over"):
        measure.short_figures(waves)


# FIXED PHASES
def phase_waves(phase_a, phase_b, earlies, reference=1.25):
    """An isolated conversion at 100 ns, then conversions (start, interval, output, code) of
    phase a after the reset's release at 360 ns and of phase b after the one at 1280 ns, each
    as in walk_waves, and early pulses at the given times."""
    isolated = (100.0, reference, line_out(reference), round(line_out(reference) / 4))
    waves = walk_waves([isolated] + list(phase_a) + list(phase_b))
    time, level = waves["time"], 1.8
    reset = np.full_like(time, level)
    for low, high in ((0, 20), (340, 360), (1260, 1280)):
        reset[(time >= low * NS) & (time < high * NS)] = 0.0
    waves["rst_n"] = reset
    waves["early"] = pulse_train(time, np.array(earlies, dtype=float) * NS, 10 * NS, 0.05 * NS, level)
    return waves


def phase_runs(errors_a, errors_b, dt=1.25):
    """Conversions whose crossings lie the given input-referred errors (ps) off the line."""
    def run(first, errors):
        out = [line_out(dt) + 129 * error * 1e-3 for error in errors]
        return [(first + 250 * index, dt, value, round(value / 4)) for index, value in enumerate(out)]
    return run(400.0, errors_a), run(1320.0, errors_b)


@pytest.mark.parametrize("order", ["a first", "b first"])
def test_phase_known_answer_in_both_orders(order):
    errors = ([3.0, -1.0, 2.0], [-5.0, 1.0, 0.5])
    if order == "b first":
        errors = errors[::-1]
    phase_a, phase_b = phase_runs(*errors)
    # phase a flagged once ahead of its codes, phase b once after its first code
    figures, report = measure.phase_figures(phase_waves(phase_a, phase_b, [370.0, 1560.0]))
    assert figures["error_ps"] == pytest.approx(5.0, abs=0.2)
    assert figures["codes"] == 2
    assert figures["earlies"] == 1
    assert len(report) == 1 + 2 * (3 + 1)


def test_phase_counts_every_early_flag_of_a_phase():
    phase_a, phase_b = phase_runs([0.0] * 3, [0.0] * 3)
    figures, _ = measure.phase_figures(phase_waves(phase_a, phase_b, [370.0, 600.0, 850.0]))
    assert figures["earlies"] == 3
    assert figures["codes"] == 1
    assert figures["error_ps"] == pytest.approx(0.0, abs=0.2)


def test_phase_fails_on_another_interval_a_missing_vector_or_reset():
    phase_a, phase_b = phase_runs([0.0] * 3, [0.0] * 3, dt=1.0)
    with pytest.raises(MeasureError, match="interval"):
        measure.phase_figures(phase_waves(phase_a, phase_b, []))
    phase_a, phase_b = phase_runs([0.0] * 3, [0.0] * 3)
    waves = phase_waves(phase_a, phase_b, [])
    del waves["early"]
    with pytest.raises(MeasureError, match="early"):
        measure.phase_figures(waves)
    waves = phase_waves(phase_a, phase_b, [])
    waves["rst_n"] = np.full_like(waves["time"], 1.8)
    with pytest.raises(MeasureError, match="three releases"):
        measure.phase_figures(waves)
