import json
import os
import tomllib

import numpy as np
import pytest

from figslope import model, model_bench
from figslope.model import ModelError

NS = 1e-9
ROOT = os.path.dirname(os.path.dirname(__file__))


def linear_parameters(**changes):
    """Ideal ramps: no settling, droop, hold rise or level-dependent delay."""
    parameters = {
        "c1_f": 180e-15, "c2_f": 1440e-15, "i1_a": 40e-6, "i2_a": 2.5e-6,
        "pedestal1_v": -0.01, "window1_s": 0.0, "settle1_s": 0.2e-9, "droop1_per_v": 0.0,
        "read_s": 3e-9, "hold_rise_v_per_s": 0.0,
        "pedestal2_v": -0.015, "window2_s": 0.0, "settle2_s": 7e-9, "droop2_per_v": 0.0,
        "ramp2_from_s": 6e-9,
        "offset_v": 0.005, "delay_s": 9e-9, "delay_per_v": 0.0,
        "noise_sources_s2_per_s": 1e-24 / NS, "noise_bias_per_s": 5e-12 / (1.5 * NS),
        "noise_comparator_v": 0.2e-3, "noise_reset_v": 0.2e-3, "noise_autozero_v": 0.15e-3,
    }
    parameters.update(changes)
    return parameters


def stretch_limits():
    with open(os.path.join(ROOT, "signoff", "figslope.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    row = next(row for row in rows if row["name"] == "model_stretch")
    return row["min"], row["max"]


# STRETCH
def test_known_slopes_give_one_plus_the_ratios():
    parameters = linear_parameters()
    expected = 1 + (180e-15 * 8 / 180e-15) * 16
    assert model.ideal_stretch(parameters) == pytest.approx(expected, rel=1e-12)
    assert model.stretch(parameters) == pytest.approx(expected, rel=1e-7)
    assert model.pair_stretch(parameters, 0.1 * NS, 1.5 * NS) == pytest.approx(expected, rel=1e-7)


def test_crossing_is_the_meeting_plus_the_delay():
    parameters = linear_parameters()
    interval = 1.0 * NS
    held = -0.01 + 40e-6 / 180e-15 * interval
    meet = (held + 0.005 + 0.015) / (2.5e-6 / 1440e-15)
    assert model.crossing_time(parameters, interval) == pytest.approx(interval + meet + 9e-9, rel=1e-7)


def test_a_factor_of_two_in_i2_is_caught():
    low, high = stretch_limits()
    assert low <= model.stretch(linear_parameters()) <= high
    factor = model.stretch(linear_parameters(i2_a=5e-6))
    assert not low <= factor <= high
    assert factor == pytest.approx(1 + 8 * 8, rel=1e-6)


def test_settling_of_the_i1_window_bends_short_intervals_only():
    parameters = linear_parameters(window1_s=60e-12, settle1_s=0.2e-9)
    ideal = linear_parameters()
    short = model.crossing_time(ideal, 0.1 * NS) - model.crossing_time(parameters, 0.1 * NS)
    long = model.crossing_time(ideal, 1.5 * NS) - model.crossing_time(parameters, 1.5 * NS)
    assert short == pytest.approx(60e-12 * (1 - np.exp(-0.5)) * 128, rel=1e-3)
    assert long == pytest.approx(60e-12 * 128, rel=1e-3)


def test_ramp2_that_falls_behind_the_held_ramp1_is_refused():
    with pytest.raises(ModelError, match="does not gain"):
        model.crossing_time(linear_parameters(hold_rise_v_per_s=2e6), 1 * NS)


# CODE DENSITY
def test_uniform_record_gives_zero_dnl_within_its_counting_error():
    density = model.code_density(model.record(linear_parameters(), count=200_000))
    assert len(density["codes"]) > 40
    assert np.max(np.abs(density["dnl"])) < 5 * density["counting_error"]
    assert np.max(np.abs(density["inl"])) < 5 * density["counting_error"] * np.sqrt(len(density["codes"]))


def test_wide_code_shows_in_dnl():
    values = np.repeat(np.arange(20), 1000)
    values = np.concatenate([values, np.full(1000, 10)])
    density = model.code_density(values)
    # codes 2 to 17 hold 17000 conversions, 2000 of them in code 10
    assert len(density["codes"]) == 16
    assert density["dnl"][density["codes"] == 10][0] == pytest.approx(2000 / (17000 / 16) - 1)
    assert density["dnl"][density["codes"] == 9][0] == pytest.approx(1000 / (17000 / 16) - 1)


def test_noise_grows_with_the_interval():
    parameters = linear_parameters()
    assert model.input_noise(parameters, 1.5 * NS) > model.input_noise(parameters, 0.1 * NS) > 0


# PARAMETER FILES
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.json"
    model.save(linear_parameters(corner="tt"), path)
    assert model.load(path)["i1_a"] == 40e-6


def test_missing_parameter_file_fails_clearly(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.load(tmp_path / "model.json")


@pytest.mark.parametrize("text, message", [
    ("{\"c1_f\": 1e-13,", "not a JSON parameter file"),
    ("[1, 2]", "no object at the top"),
    ("{\"c1_f\": 1e-13}", "no value for"),
])
def test_garbled_parameter_file_fails_clearly(tmp_path, text, message):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.load(path)


@pytest.mark.parametrize("value", ["40u", None, float("nan"), True])
def test_parameter_that_is_not_a_number_fails(tmp_path, value):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(linear_parameters(i1_a=value)))
    with pytest.raises(ModelError, match="i1_a"):
        model.load(path)


def test_negative_capacitance_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(linear_parameters(c2_f=-1e-12)))
    with pytest.raises(ModelError, match="c2_f.*not positive"):
        model.load(path)


def test_dnl_command_fails_on_a_missing_file(tmp_path, capsys):
    assert model.main(["model", "dnl", str(tmp_path / "tt.json")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_dnl_command_prints_a_row_per_file(tmp_path, capsys):
    path = tmp_path / "tt.json"
    model.save(linear_parameters(corner="tt"), path)
    assert model.main(["model", "dnl", str(path)]) == 0
    assert "| tt | 129.00 |" in capsys.readouterr().out


# NETLIST
def test_ramp_capacitance_from_units_and_wiring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt core ramp1 ramp2 VSSA\n"
        "X1 ramp1 VSSA sky130_fd_pr__cap_mim_m3_1 l=8.66 w=8.66\n"
        "X2 ramp2 VSSA sky130_fd_pr__cap_mim_m3_1 l=8.66 w=8.66\n"
        "X3 ramp2 VSSA sky130_fd_pr__cap_mim_m3_1 l=8.66 w=8.66\n"
        "X4 ramp1 other VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1\n"
        "Cw1 VSSA ramp1 2e-14\n"
        "Cw2 ramp1 ramp2 3e-15\n"
        ".ends core\n")
    c1, c2 = model_bench.ramp_capacitance(str(netlist), 150e-15)
    assert c1 == pytest.approx(173e-15)
    assert c2 == pytest.approx(303e-15)


def test_ramp_capacitance_needs_both_ramps(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X1 ramp1 VSSA sky130_fd_pr__cap_mim_m3_1 l=8.66 w=8.66\n")
    with pytest.raises(model_bench.BenchError, match="no capacitance"):
        model_bench.ramp_capacitance(str(netlist), 150e-15)


def test_composed_deck_drops_its_own_copy_of_a_given_cell(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include spice/core.spice\n.include spice/bias.spice\n"
                    ".include spice/figslope_analog.spice\nXbuf a 0 0 p p y sky130_fd_sc_hd__buf_1\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt core a b\n.ends core\n.SUBCKT sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    path = model_bench.compose("bench.sp", str(tmp_path / "run"), "/h.spice", [str(cells)], str(tmp_path))
    lines = open(path).read().splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /h.spice", f".include {cells}"]
    assert not any(line.endswith("spice/core.spice") for line in lines)
    assert f".include {tmp_path}/spice/bias.spice" in lines
    assert f".include {tmp_path}/spice/figslope_analog.spice" in lines


def test_composed_deck_fails_without_its_cells(tmp_path):
    (tmp_path / "bench.sp").write_text("title line\n.end\n")
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.compose("bench.sp", str(tmp_path / "run"), "/h.spice", [str(tmp_path / "none.spice")],
                            str(tmp_path))

