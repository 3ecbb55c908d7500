"""Bench model: block decks at one corner, the model's fit, and a transistor conversion pair."""

import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import curve_fit

from figslope import jitter, model
from figslope.measure import Conversions, MeasureError, crossings
from figslope.raw import RawFileError, read_raw

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")
SCHEMATIC_BLOCKS = ("bias", "sources", "caparray", "resetsw", "comparator")
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_AREA = 8.66 * 8.66      # um2 of the array's unit, as the deck's MIM unit

# FRAMES OF bench/model_ramps.sp
# (kind, dT): read frames end after ramp1's held level; slow and long run to the crossing with
# the core's own I2, fast with an extra ideal current into ramp2.
FRAMES = (("read", 0.1e-9), ("read", 0.2e-9), ("read", 0.35e-9), ("read", 0.6e-9),
          ("read", 0.9e-9), ("slow", 0.15e-9), ("fast", 0.15e-9), ("long", 1.3e-9))
READ = 3e-9             # ramp1's held level is read this long after stop
RAMP2_FROM = 6e-9       # ramp2 is fitted from here, clear of the stop edge's pedestal
WORST_RESIDUAL = {"ramp1": 5e-3, "ramp2": 2e-3}   # volts; a fit that misses by more fails


class BenchError(RuntimeError):
    """A simulation or a fit that failed."""


# DECKS
def absolute_includes(lines, root):
    out = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(root, match.group(1))}"
        out.append(line)
    return out


def defined_cells(paths):
    names = set()
    for path in paths:
        try:
            with open(path) as handle:
                names.update(match.group(1).lower() for match in
                             re.finditer(r"^\s*\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
        except OSError as error:
            raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    return names


def compose(deck, folder, header, cells, root):
    """A run deck: the deck's title, the corner's header, the given cells, then the deck's body.
    The deck's own include of a cell that the given files define is dropped, as signoff does."""
    with open(os.path.join(root, deck)) as handle:
        lines = handle.read().splitlines()
    given = defined_cells(cells)
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+spice/(\w+)\.spice\s*$", line, re.IGNORECASE)
        if not (match and match.group(1).lower() in given):
            body.append(line)
    body = absolute_includes(body, root)
    os.makedirs(folder, exist_ok=True)
    includes = [f".include {header}"] + [f".include {path}" for path in cells]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join([lines[0]] + includes + body) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    return os.path.join(folder, "run.sp")


def simulate(deck, folder, header, cells, root, products):
    path = compose(deck, folder, header, cells, root)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    trouble = re.search(r"^.*(error|aborted|timestep too small|singular matrix).*$", text,
                        re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or trouble:
        line = trouble.group(0).strip() if trouble else f"exit status {result.returncode}"
        raise BenchError(f"{deck}: ngspice failed ({line}); see {log}")
    for product in products:
        if not os.path.isfile(os.path.join(folder, product)):
            raise BenchError(f"{deck}: ngspice wrote no {product}; see {log}")


def tran_stop(deck, root):
    with open(os.path.join(root, deck)) as handle:
        match = re.search(r"^\s*tran\s+\S+\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"{deck}: no tran line")
    text = match.group(1).lower()
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}.get(text[-1], 1)
    return float(text.rstrip("pnu")) * scale


def complete(waves, stop, deck):
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{deck}: the run ends at {waves['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return waves


# NETLIST
def ramp_capacitance(netlist, unit):
    """C1 and C2: MIM area on each ramp, scaled from the unit, plus every wiring capacitor on it."""
    total = {"ramp1": 0.0, "ramp2": 0.0}
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{netlist}: cannot read ({error.strerror})") from None
    for line in lines:
        words = line.split()
        if len(words) < 4 or line[:1] not in "xXcC":
            continue
        nets = [word.lower() for word in words[1:3]]
        ramp = next((net for net in nets if net in total), None)
        if ramp is None:
            continue
        if line[:1] in "xX" and words[3].lower() == MIM:
            if "vssa" not in nets:
                raise BenchError(f"{netlist}: MIM on {ramp} not to VSSA: {line.strip()}")
            size = {key.lower(): float(value) for key, value in (word.split("=") for word in words[4:] if "=" in word)}
            total[ramp] += unit * size["w"] * size["l"] / UNIT_AREA
        elif line[:1] in "cC" and nets[0] != nets[1]:
            total[ramp] += float(words[3])
    if total["ramp1"] <= 0 or total["ramp2"] <= 0:
        raise BenchError(f"{netlist}: no capacitance on ramp1 or ramp2")
    return total["ramp1"], total["ramp2"]


# FIT
def edges(waves):
    threshold = 0.5 * np.max(waves["start"])
    time = waves["time"]
    starts = crossings(time, waves["start"], threshold)
    stops = crossings(time, waves["stop"], threshold)
    decisions = crossings(time, waves["crossed"], 0.5 * np.max(waves["crossed"]))
    if starts.size != len(FRAMES) or stops.size != len(FRAMES):
        raise BenchError(f"{starts.size} starts and {stops.size} stops, expected {len(FRAMES)} frames")
    for (kind, interval), start, stop in zip(FRAMES, starts, stops):
        if abs(stop - start - interval) > 5e-12:
            raise BenchError(f"frame {kind} at {start * 1e9:.2f} ns has dT {(stop - start) * 1e12:.1f} ps, "
                             f"expected {interval * 1e12:.1f} ps")
    return starts, stops, decisions


def decision(waves, stop, decisions):
    """Meeting of the ramps after stop, the decision, and the gap's slope and ramp1 at the meeting."""
    time, gap = waves["time"], waves["ramp2"] - waves["ramp1"]
    later = (time > stop + 2e-9)
    meets = crossings(time[later], gap[later], 0.0)
    if meets.size == 0:
        raise BenchError(f"the ramps do not meet after the stop at {stop * 1e9:.2f} ns")
    meet = meets[0]
    after = decisions[decisions > meet]
    if after.size == 0:
        raise BenchError(f"no decision after the ramps meet at {meet * 1e9:.2f} ns")
    slope = (np.interp(meet + 1e-9, time, gap) - np.interp(meet - 1e-9, time, gap)) / 2e-9
    return meet, after[0], slope, np.interp(meet, time, waves["ramp1"])


def ramp1_transfer(interval, pedestal, slope, window, settle, droop):
    p = {"pedestal1_v": pedestal, "i1_a": slope, "c1_f": 1.0, "window1_s": window,
         "settle1_s": settle, "droop1_per_v": droop}
    return model.ramp1_held(p, interval)


def ramp2_curve(after_stop, pedestal, slope, window, settle, droop):
    p = {"pedestal2_v": pedestal, "i2_a": slope, "c2_f": 1.0, "window2_s": window,
         "settle2_s": settle, "droop2_per_v": droop}
    return model.ramp2(p, after_stop)


def fit(function, x, y, guesses, bounds, what):
    """Least squares from each starting point; the best of them."""
    best = None
    for guess in guesses:
        try:
            values, _ = curve_fit(function, x, y, p0=guess, bounds=bounds, maxfev=20000)
        except (RuntimeError, ValueError):
            continue
        error = np.sum((function(x, *values) - y) ** 2)
        if best is None or error < best[0]:
            best = (error, values)
    if best is None:
        raise BenchError(f"{what} fit failed from every starting point")
    values = best[1]
    residual = np.max(np.abs(function(x, *values) - y))
    if residual > WORST_RESIDUAL[what]:
        raise BenchError(f"{what} fit misses a point by {residual * 1e3:.2f} mV")
    return values, residual


def fit_ramps(waves, c1, c2):
    time, ramp1, ramp2 = waves["time"], waves["ramp1"], waves["ramp2"]
    starts, stops, decisions = edges(waves)
    kinds = [kind for kind, _ in FRAMES]
    lines = []

    # FIRST SLOPE
    chosen = [index for index, kind in enumerate(kinds) if kind != "fast"]
    interval = stops[chosen] - starts[chosen]
    held = np.interp(stops[chosen] + READ, time, ramp1)
    rough = np.polyfit(interval, held, 1)
    guesses = [[rough[1], rough[0], window, settle, 0.0]
               for window in (-30e-12, 30e-12) for settle in (0.03e-9, 0.1e-9, 0.3e-9, 1e-9)]
    (pedestal1, s1, window1, settle1, droop1), residual1 = fit(
        ramp1_transfer, interval, held, guesses,
        ([-0.2, 0.2 * rough[0], -0.5e-9, 10e-12, -2.0], [0.2, 5 * rough[0], 0.5e-9, 2e-9, 2.0]), "ramp1")
    lines.append("ramp1 held levels: " + ", ".join(f"{dt * 1e12:.0f} ps {v * 1e3:.2f} mV" for dt, v in zip(interval, held)))
    lines.append(f"ramp1 fit: worst residual {residual1 * 1e6:.1f} uV")

    # SECOND SLOPE AND DECISIONS
    meets = {}
    for kind in ("slow", "fast", "long"):
        index = kinds.index(kind)
        meets[kind] = decision(waves, stops[index], decisions)
    long_stop = stops[kinds.index("long")]
    long_meet = meets["long"][0]
    after_stop = np.arange(RAMP2_FROM, long_meet - long_stop - 3e-9, 0.5e-9)
    level2 = np.interp(long_stop + after_stop, time, ramp2)
    rough = np.polyfit(after_stop, level2, 1)
    guesses = [[rough[1], rough[0], window, settle, 0.0]
               for window in (-2e-9, 2e-9) for settle in (3e-9, 10e-9, 30e-9)]
    (pedestal2, s2, window2, settle2, droop2), residual2 = fit(
        ramp2_curve, after_stop, level2, guesses,
        ([-0.2, 0.2 * rough[0], -50e-9, 0.1e-9, -2.0], [0.2, 5 * rough[0], 50e-9, 100e-9, 2.0]), "ramp2")
    lines.append(f"ramp2 fit over {after_stop[0] * 1e9:.0f} to {after_stop[-1] * 1e9:.0f} ns after stop: "
                 f"worst residual {residual2 * 1e6:.1f} uV")

    hold = (time > long_stop + 10e-9) & (time < long_meet - 5e-9)
    if np.count_nonzero(hold) < 10:
        raise BenchError("too few points of the held ramp1 in the long frame")
    hold_rise = np.polyfit(time[hold], ramp1[hold], 1)[0]

    # COMPARATOR
    # delay = delay_s + offset_v / slope + delay_per_v * level, from three decisions
    rows, delays = [], []
    for kind in ("slow", "fast", "long"):
        meet, decided, slope, level = meets[kind]
        rows.append([1.0, 1.0 / slope, level])
        delays.append(decided - meet)
        lines.append(f"decision {kind}: ramp1 {level * 1e3:.1f} mV, gap slope {slope * 1e-6:.3f} mV/ns, "
                     f"delay {(decided - meet) * 1e9:.3f} ns")
    rows = np.array(rows)
    if abs(np.linalg.det(rows / np.abs(rows).max(axis=0))) < 1e-3:
        raise BenchError("the three decisions do not separate delay, offset and level")
    delay, offset, per_volt = np.linalg.solve(rows, np.array(delays))

    parameters = {
        "c1_f": c1, "c2_f": c2, "i1_a": s1 * c1, "i2_a": s2 * c2,
        "pedestal1_v": pedestal1, "window1_s": window1, "settle1_s": settle1, "droop1_per_v": droop1,
        "read_s": READ, "hold_rise_v_per_s": hold_rise,
        "pedestal2_v": pedestal2, "window2_s": window2, "settle2_s": settle2, "droop2_per_v": droop2,
        "ramp2_from_s": RAMP2_FROM,
        "offset_v": offset, "delay_s": delay, "delay_per_v": per_volt,
    }
    return {key: float(value) for key, value in parameters.items()}, lines


# NOISE
def fit_noise(folder):
    try:
        values = jitter.read_values(os.path.join(folder, jitter.VALUES))
        spectra = jitter.read_spectra(os.path.join(folder, jitter.SPECTRA))
        terms, _ = jitter.estimate(values, spectra)
    except jitter.JitterError as error:
        raise BenchError(f"noise: {error}") from None
    interval = jitter.INTERVAL
    to_volts = values["i1"] / values["c1"]
    return {
        "noise_sources_s2_per_s": float((terms["i1"] ** 2 + terms["i2"] ** 2) / interval),
        "noise_bias_per_s": float(terms["bias"] / interval),
        "noise_comparator_v": float(terms["comparator"] * to_volts),
        "noise_reset_v": float(terms["reset"] * to_volts),
        "noise_autozero_v": float(terms["autozero"] * to_volts),
    }


# PAIR
def transistor_pair(waves):
    try:
        conversions = Conversions(waves)
    except MeasureError as error:
        raise BenchError(f"pair: {error}") from None
    if conversions.intervals.size != 2:
        raise BenchError(f"pair: {conversions.intervals.size} conversions, expected 2")
    short, long = conversions.intervals
    factor = (conversions.outputs[1] - conversions.outputs[0]) / (long - short)
    return short, long, factor


# BENCH
def run(root, folder, header, netlist, corner):
    lines = []
    schematic = [os.path.join(root, "spice", f"{block}.spice") for block in SCHEMATIC_BLOCKS]

    ramps = os.path.join(folder, "ramps")
    simulate("bench/model_ramps.sp", ramps, header, [netlist], root, ["model_ramps.raw", "model_ramps.txt"])
    waves = complete(read_raw(os.path.join(ramps, "model_ramps.raw")), tran_stop("bench/model_ramps.sp", root),
                     "bench/model_ramps.sp")
    with open(os.path.join(ramps, "model_ramps.txt")) as handle:
        words = handle.read().split()
    if len(words) != 2 or words[0] != "c_unit":
        raise BenchError(f"{ramps}/model_ramps.txt: garbled")
    unit = float(words[1])
    c1, c2 = ramp_capacitance(netlist, unit)
    parameters, fit_lines = fit_ramps(waves, c1, c2)
    lines += fit_lines

    noise = os.path.join(folder, "noise")
    simulate("bench/jitter.sp", noise, header, schematic, root, [jitter.VALUES, jitter.SPECTRA])
    parameters.update(fit_noise(noise))
    parameters["corner"] = corner
    model.save(parameters, os.path.join(folder, "model.json"))

    pair = os.path.join(folder, "pair")
    simulate("bench/mismatch.sp", pair, header, [netlist], root, ["mismatch.raw"])
    waves = complete(read_raw(os.path.join(pair, "mismatch.raw")), tran_stop("bench/mismatch.sp", root),
                     "bench/mismatch.sp")
    short, long, transistor = transistor_pair(waves)

    modelled = model.pair_stretch(parameters, short, long)
    figures = model.density_figures(parameters)
    gap = model.slope2(parameters) - parameters["hold_rise_v_per_s"]
    lines.append(f"C1 {c1 * 1e15:.1f} fF, C2 {c2 * 1e15:.1f} fF (MIM and wiring), I1 {parameters['i1_a'] * 1e6:.2f} uA, "
                 f"I2 {parameters['i2_a'] * 1e6:.4f} uA, I1/I2 {parameters['i1_a'] / parameters['i2_a']:.3f}")
    lines.append(f"slopes {model.slope1(parameters) * 1e-6:.2f} and {model.slope2(parameters) * 1e-6:.4f} mV/ns, "
                 f"held ramp1 rise {parameters['hold_rise_v_per_s'] * 1e-6:.4f} mV/ns: "
                 f"1 + (C2/C1)(I1/I2) {model.ideal_stretch(parameters):.2f}, "
                 f"with the rise {1 + model.slope1(parameters) / gap:.2f}")
    lines.append(f"pair {short * 1e12:.1f} and {long * 1e12:.1f} ps: model {modelled:.3f}, transistors {transistor:.3f}")
    return lines, {
        "stretch_error_pct": abs(modelled / transistor - 1) * 100,
        "stretch_error_signed_pct": (modelled / transistor - 1) * 100,
        "stretch": model.stretch(parameters),
        "pair_stretch_model": modelled,
        "pair_stretch_transistors": transistor,
        "dnl_lsb": figures["dnl_lsb"],
        "inl_lsb": figures["inl_lsb"],
        "noise_ps": float(model.input_noise(parameters, model.LONGEST) * 1e12),
    }


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set; run it through signoff", file=sys.stderr)
        return 1
    try:
        lines, figures = run(os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"])
    except (BenchError, RawFileError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
