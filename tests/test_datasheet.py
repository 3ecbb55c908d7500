import pytest

from figslope.datasheet import (DatasheetError, conversion_records, read_open_rows, read_ports, read_values,
                                row_table, worst)

STRETCH_ROW = {"name": "stretch", "figure": "convert.stretch", "min": 123.84, "max": 134.16}
CURRENT_ROW = {"name": "sleep_current", "figure": "sleep.ivdda_ua", "max": 1, "unit": "uA"}
MARGIN_ROW = {"name": "sources_margin", "figure": "sources.margin_units_mv", "min": 50, "unit": "mV"}


# WORST FIGURE
@pytest.mark.parametrize("figures", [
    [("tt", 126.7), ("ss_cold", 133.0), ("ff_hot", 123.2)],
    [("ff_hot", 123.2), ("ss_cold", 133.0), ("tt", 126.7)],
])
def test_worst_of_a_window_is_nearest_its_edge(figures):
    assert worst(STRETCH_ROW, figures) == ("ff_hot", 123.2)


@pytest.mark.parametrize("figures", [
    [("tt", 0.02), ("ff_hot", 0.12)],
    [("ff_hot", 0.12), ("tt", 0.02)],
])
def test_worst_of_a_maximum_is_the_largest(figures):
    assert worst(CURRENT_ROW, figures) == ("ff_hot", 0.12)


@pytest.mark.parametrize("figures", [
    [("tt", 305.0), ("ss_cold", 93.0)],
    [("ss_cold", 93.0), ("tt", 305.0)],
])
def test_worst_of_a_minimum_is_the_smallest(figures):
    assert worst(MARGIN_ROW, figures) == ("ss_cold", 93.0)


def cells(runs, bench, header):
    folder = runs / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(header + ".subckt core a b\n.ends core\n")
    return runs


def test_a_figure_past_its_limit_reads_missed(tmp_path):
    runs = cells(tmp_path, "sleep", "* The cells of bench sleep\n* core, extracted by Magic\n")
    line = row_table([CURRENT_ROW], {"sleep_current": [("tt", 0.5), ("ff_hot", 2.0)]}, runs)[0]
    assert line[3:5] == ("2", "ff_hot")
    assert line[-1] == "missed"


def test_the_source_is_read_from_the_run_netlist(tmp_path):
    runs = cells(tmp_path, "sleep", "* The cells of bench sleep\n* core, extracted by Magic\n")
    assert row_table([CURRENT_ROW], {"sleep_current": [("tt", 0.5)]}, runs)[0][5] == "extracted core"
    runs = cells(tmp_path / "b", "sources", "* The cells of bench sources\n")
    assert row_table([MARGIN_ROW], {"sources_margin": [("tt", 93.0)]}, runs)[0][5] == "schematic"


def test_a_bench_without_its_netlist_fails(tmp_path):
    with pytest.raises(DatasheetError, match="sleep_current"):
        row_table([CURRENT_ROW], {"sleep_current": [("tt", 0.5)]}, tmp_path)


def test_a_row_without_a_figure_fails(tmp_path):
    with pytest.raises(DatasheetError, match="sleep_current"):
        row_table([CURRENT_ROW], {}, tmp_path)
    with pytest.raises(DatasheetError, match="sleep_current"):
        row_table([CURRENT_ROW], {}, tmp_path, {"stretch_mismatch"})


def test_an_open_row_without_a_figure_reads_no_value(tmp_path):
    runs = cells(tmp_path, "sleep", "* The cells of bench sleep\n* core, extracted by Magic\n")
    line = row_table([CURRENT_ROW], {}, runs, {"sleep_current"})[0]
    assert line[3] == "none"
    assert line[-1] == "no value (signoff/pending)"


def test_open_rows_are_the_spec_keys_of_the_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("figslope:spec:stretch_mismatch  10 of 30 samples\njitter  stretch row\n"
                    "core:faults:x  another configuration\n")
    assert read_open_rows(str(path)) == {"stretch_mismatch"}
    with pytest.raises(DatasheetError, match="missing"):
        read_open_rows(str(tmp_path / "missing"))


# RUN FILES
def test_values_are_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstretch,tt,126.67,,schematic\nstretch,ff_hot,123.15,,schematic\n")
    assert read_values(str(path)) == {"stretch": [("tt", 126.67), ("ff_hot", 123.15)]}


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(str(tmp_path / "values.csv"))


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nstretch,tt,many,\n")
    with pytest.raises(DatasheetError, match="not a number"):
        read_values(str(path))


def test_values_without_their_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nstretch,126.67\n")
    with pytest.raises(DatasheetError, match="where"):
        read_values(str(path))


def test_conversions_are_read_from_the_convert_log(tmp_path):
    folder = tmp_path / "convert" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(
        "conversion dt=  100.0ps code=  8 ideal=  3.22 crossing=  31.163ns\n"
        "conversion dt= 1500.0ps code= 53 ideal= 48.37 crossing= 209.531ns\n"
        "stretch = 126.67\n")
    record = conversion_records(str(tmp_path), ["tt"])["tt"]
    assert record[:, 0] == pytest.approx([100e-12, 1500e-12])
    assert record[:, 1].tolist() == [8, 53]
    assert record[:, 2] == pytest.approx([31.163e-9, 209.531e-9])


def test_a_convert_log_without_conversions_fails(tmp_path):
    folder = tmp_path / "convert" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("stretch = 126.67\n")
    with pytest.raises(DatasheetError, match="fewer than two"):
        conversion_records(str(tmp_path), ["tt"])


def test_ports_come_from_the_readme_table(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# x\n\n## Ports\n\n| Port | Direction | Description |\n|---|---|---|\n"
                    "| clk | in | counting clock |\n| ready | out | converter armed |\n\n## Results\n\n| a | b | c |\n")
    assert read_ports(str(path)) == [("clk", "in", "counting clock"), ("ready", "out", "converter armed")]


def test_a_readme_without_ports_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# x\n\n## Results\n\n| a | b | c |\n|---|---|---|\n| 1 | 2 | 3 |\n")
    with pytest.raises(DatasheetError, match="Ports"):
        read_ports(str(path))
