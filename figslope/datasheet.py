"""Datasheet of the macro, written from the figures of a whole sign-off run and the model's record."""

import argparse
import csv
import glob
import os
import re
import sys
import tomllib

import numpy as np

from figslope import model
from figslope.measure import STRETCH, fit_line
from figslope.raw import RawFileError, read_raw


class DatasheetError(ValueError):
    """A run, a figure or a record that the datasheet needs is missing or garbled."""


# SOURCES OF THE FIGURES
# A simulated bench's netlist is the cells.spice of its run, whose header names each cell that was
# extracted ("* core, extracted by Magic"). Benches that run no netlist of their own are named here.
SOURCE_NAMES = {"model": "model", "flow": "routed logic", "logic": "RTL"}
EXTRACTED_LINE = re.compile(r"^\* (\S+), extracted by ")


CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


# RUN FILES
def read_rows(paths):
    rows, corners = [], []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        rows.extend(config.get("spec", []))
        corners.extend(config.get("corner", []))
    if not rows or not corners:
        raise DatasheetError("no rows or no corners in " + ", ".join(paths))
    return rows, corners


def read_ports(path):
    """Rows of the Ports table of the README, as the macro's users read it."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    section = re.search(r"^## Ports\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in (section.group(1).splitlines() if section else []) if line.startswith("|")]
    if len(rows) < 3 or any(len(row) != 3 for row in rows):
        raise DatasheetError(f"{path}: no Ports table of three columns")
    return [tuple(row) for row in rows[2:]]


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
            if missing:
                raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
            for line in reader:
                try:
                    value = float(line["value"])
                except ValueError:
                    raise DatasheetError(f"{path}: value '{line['value']}' of {line['row']} is not a number") from None
                values.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def conversion_records(runs, corners):
    """Interval and crossing time of each convert conversion, from the run logs, by corner."""
    pattern = re.compile(r"conversion dt=\s*([-\d.]+)ps code=\s*(\d+) ideal=\s*[-\d.]+ crossing=\s*([-\d.]+)ns")
    records = {}
    for corner in corners:
        path = os.path.join(runs, "convert", corner, "post.log")
        try:
            with open(path) as handle:
                found = [pattern.search(line) for line in handle]
        except OSError as error:
            raise DatasheetError(f"{path}: {error.strerror}") from None
        found = [match for match in found if match]
        if len(found) < 2:
            raise DatasheetError(f"{path}: fewer than two conversions")
        records[corner] = np.array([[float(m.group(1)) * 1e-12, int(m.group(2)), float(m.group(3)) * 1e-9]
                                    for m in found])
    return records


def dnl_records(runs, corners):
    """Code density of the model fitted in each corner's model run."""
    records = {}
    for corner in corners:
        path = os.path.join(runs, "model", corner, "model.json")
        try:
            density = model.code_density(model.record(model.load(path)))
        except model.ModelError as error:
            raise DatasheetError(str(error)) from None
        records[corner] = density
    return records


# ROWS
def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    text = ", ".join(parts) if parts else "printed"
    return f"{text} {unit}".strip()


def worst(row, figures):
    """The figure nearest its limit or furthest past it; for a printed row the largest."""
    def margin(value):
        gaps = []
        if "min" in row:
            gaps.append(value - row["min"])
        if "max" in row:
            gaps.append(row["max"] - value)
        return min(gaps) if gaps else -abs(value)
    return min(figures, key=lambda entry: margin(entry[1]))


def source(row, runs):
    """What the row's bench simulated, read from the header of its run's cells.spice."""
    bench = row["figure"].split(".")[0]
    if bench in SOURCE_NAMES:
        return SOURCE_NAMES[bench]
    paths = sorted(glob.glob(os.path.join(runs, bench, "*", "cells.spice")))
    if not paths:
        raise DatasheetError(f"{runs}/{bench}: no cells.spice to name the source of row {row['name']}")
    extracted = set()
    with open(paths[0]) as handle:
        for line in handle:
            if not line.startswith("*"):
                break
            match = EXTRACTED_LINE.match(line)
            if match:
                extracted.add(match.group(1))
    return f"extracted {', '.join(sorted(extracted))}" if extracted else "schematic"


def status(row, value):
    if "min" in row and value < row["min"] or "max" in row and value > row["max"]:
        return "missed"
    return "printed" if row.get("stretch") else "met"


def read_open_rows(path, config="figslope"):
    """Names of the spec rows that stand open in the pending list, keyed CONFIG:spec:ROW."""
    try:
        handle = open(path)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    prefix = f"{config}:spec:"
    with handle:
        keys = [line.split()[0] for line in handle if line.strip()]
    return {key[len(prefix):] for key in keys if key.startswith(prefix)}


def row_table(rows, values, runs, open_rows=frozenset()):
    """A row with no figure in the run is written as such only while it stands in the pending
    list; anywhere else it stops the datasheet."""
    lines = []
    for row in rows:
        figures = values.get(row["name"])
        if not figures and row["name"] in open_rows:
            lines.append((row["name"], row.get("about", ""), limit_text(row), "none", "",
                          source(row, runs), "no value (signoff/pending)"))
            continue
        if not figures:
            raise DatasheetError(f"no figure for row {row['name']} in the run's values.csv")
        where, value = worst(row, figures)
        lines.append((row["name"], row.get("about", ""), limit_text(row), f"{value:.4g}", where, source(row, runs),
                      status(row, value)))
    return lines


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_transfer(records, folder):
    plt = pyplot()
    figure, (transfer, deviation) = plt.subplots(2, 1, figsize=(5.5, 6), sharex=True)
    for corner, record in records.items():
        interval, crossing = record[:, 0], record[:, 2]
        slope, offset, residual = fit_line(interval, crossing)
        colour = CORNER_COLOURS.get(corner)
        transfer.plot(interval * 1e12, crossing * 1e9, "o-", color=colour, label=f"{corner} ({slope:.1f})")
        deviation.plot(interval * 1e12, residual / STRETCH * 1e12, "o-", color=colour, label=corner)
    transfer.set_ylabel("crossing after start (ns)")
    transfer.legend(title="corner (stretch)")
    transfer.grid(alpha=0.3)
    deviation.axhspan(-15, 15, color="0.9")
    deviation.set_xlabel("dT (ps)")
    deviation.set_ylabel("deviation, input-referred (ps)")
    deviation.grid(alpha=0.3)
    save(plt, figure, os.path.join(folder, "transfer.png"))


def plot_dnl(records, folder):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3))
    for corner, density in records.items():
        axes.step(density["codes"], density["dnl"], where="mid", color=CORNER_COLOURS.get(corner), label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.legend()
    axes.grid(alpha=0.3)
    save(plt, figure, os.path.join(folder, "dnl.png"))


def plot_wake(path, folder):
    plt = pyplot()
    try:
        waves = read_raw(path)
    except RawFileError as error:
        raise DatasheetError(str(error)) from None
    for name in ("time", "sleep", "start", "stop", "crossed", "valid", "ramp1", "ramp2"):
        if name not in waves:
            raise DatasheetError(f"{path}: no vector '{name}'")
    time = waves["time"]
    window = (time > 480e-9) & (time < 860e-9)
    figure, (ramps, logic) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True, height_ratios=(3, 2))
    ramps.plot(time[window] * 1e9, waves["ramp1"][window], label="ramp1")
    ramps.plot(time[window] * 1e9, waves["ramp2"][window], label="ramp2")
    ramps.set_ylabel("V")
    ramps.legend()
    ramps.grid(alpha=0.3)
    names = ("sleep", "start", "stop", "crossed", "valid")
    for offset, name in enumerate(names):
        logic.plot(time[window] * 1e9, waves[name][window] / 2 + 2.5 * (len(names) - 1 - offset))
    logic.set_yticks([2.5 * (len(names) - 1 - index) for index in range(len(names))], names)
    logic.set_xlabel("time (ns)")
    logic.grid(alpha=0.3)
    save(plt, figure, os.path.join(folder, "wake.png"))


# DOCUMENT
def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def text(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, text(header), rule, *[text(line) for line in lines], rule])


def document(rows, corners, values, run, records, ports, runs, open_rows=frozenset()):
    conditions = [(c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typical"),
                   c.get("cap", "typical")) for c in corners]
    transfer = [(corner, f"{fit_line(r[:, 0], r[:, 2])[0]:.2f}",
                 f"{fit_line(r[:, 0], r[:, 2])[1] / STRETCH * 1e12:.1f}") for corner, r in records.items()]
    parts = [
        "figslope datasheet",
        "==================",
        "",
        "This file is written by ``make datasheet`` (figslope/datasheet.py). Do not edit it. The figures",
        f"and plots come from ``{run}``, and the code density from the",
        "model that its model bench fitted at each corner.",
        "",
        "figslope is a SKY130 hard macro for clock-skew and droop monitors. It is a dual-slope",
        "time-stretching TDC: I1 charges C1 from start to stop, then I1/16 charges C2 = 8 C1 until an",
        "auto-zeroed comparator sees the two ramps meet, 129 dT after start. A counter on the 250 MHz",
        "clock resolves that time, so a 0.1 to 1.5 ns interval reads as a count with a 31 ps step.",
        "The macro sleeps between bursts and gives its first code within 300 ns of waking.",
        "",
        "Ports",
        "-----",
        "",
        rst_table(("Port", "Direction", "Description"), ports),
        "",
        "Operating conditions",
        "--------------------",
        "",
        "Every row is judged at these corners unless the table says otherwise.",
        "",
        rst_table(("Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"), conditions),
        "",
        "Figures",
        "-------",
        "",
        "The worst figure over the corners (or over the mismatch statistic) is given with its corner.",
        "Extracted core means that the run's cells.spice held the drawn core as Magic extracted it, with its wiring capacitance; the bias and the logic cells stay schematics.",
        "Printed rows gate nothing.",
        "",
        rst_table(("Row", "What", "Limit", "Worst", "Corner", "Source", "Status"), row_table(rows, values, runs, open_rows)),
        "",
        "Missed rows stand open in signoff/pending, each with the attempts recorded in doc/failures.rst.",
        "Jitter is an estimate from .noise, because ngspice has no periodic noise analysis.",
        "",
        "The comparator auto-zeroes from clear's rise until the start latch fires, and after a long",
        "conversion it needs about 30 ns at ss_cold. clear is therefore held for 8 clocks, or 6 after a",
        "code of 47 or more, and ready rises on the rising clk edge after clear's fall. No wait after",
        "ready remains: rows rearm_crossing and rearm_lost hold starts made 1 ns after ready, after a",
        "0.1 ns, a 1.5 ns and an over-range conversion. At 4 MS/s a 1.5 ns conversion at ss_cold leaves",
        "the next start 26 to 30 ns of auto-zero, a few ns before ready.",
        "",
        "Transfer curve",
        "--------------",
        "",
        "Crossing time against dT at each corner and its deviation from the best-fit line, from the",
        "convert runs (extracted core). The grey band is the 15 ps linearity limit.",
        "",
        rst_table(("Corner", "Stretch", "Intercept (ps)"), transfer),
        "",
        ".. image:: datasheet/transfer.png",
        "",
        "Code density",
        "------------",
        "",
        f"DNL of the model over {model.RECORD} conversions with dT uniform over 0.1 to 1.5 ns (seed",
        f"{model.SEED}), with the model's noise, offset and clock phase, as ``make dnl`` computes it.",
        "",
        ".. image:: datasheet/dnl.png",
        "",
        "Wake-up conversion",
        "------------------",
        "",
        "The wake run at tt (extracted core): sleep falls, a 1.5 ns interval starts 60 ns later, and",
        "its code is strobed by valid.",
        "",
        ".. image:: datasheet/wake.png",
        "",
        "Core layout",
        "-----------",
        "",
        "Sources, capacitor array, comparator and reset switches drawn as one cell (layout/core.tcl).",
        "",
        ".. image:: ../core_layout.png",
        "",
    ]
    return "\n".join(parts)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m figslope.datasheet")
    parser.add_argument("--runs", default="build/signoff/figslope/spec",
                        help="folder with values.csv and the bench runs, BENCH/CORNER/")
    parser.add_argument("--run", default="signoff run signoff/figslope.toml")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    try:
        rows, corners = read_rows(["signoff/figslope.limits.toml", "signoff/figslope.toml"])
        names = [corner["name"] for corner in corners]
        values = read_values(os.path.join(args.runs, "values.csv"))
        records = conversion_records(args.runs, names)
        dnl = dnl_records(args.runs, names)
        wake = glob.glob(os.path.join(args.runs, "wake", "tt", "*.raw"))
        if len(wake) != 1:
            raise DatasheetError(f"{args.runs}/wake/tt: {len(wake)} raw files, expected one")
        plots = os.path.join(args.out, "datasheet")
        os.makedirs(plots, exist_ok=True)
        plot_transfer(records, plots)
        plot_dnl(dnl, plots)
        plot_wake(wake[0], plots)
        text = document(rows, corners, values, args.run, records, read_ports("README.md"), args.runs,
                        read_open_rows(args.pending))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(args.out, "datasheet.rst"), "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
