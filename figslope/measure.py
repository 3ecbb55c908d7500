"""Crossing times, best-fit line and the converter's figures, from ngspice raw files."""

import os
import sys

import numpy as np

from figslope.raw import RawFileError, read_raw

STRETCH = 129          # nominal 1 + (C2/C1)(I1/I2)
CLOCK = 4e-9           # counting clock period
CODE_BITS = 8


class MeasureError(ValueError):
    """A waveform that does not hold the events a figure needs."""


def crossings(time, signal, level, rising=True):
    """Times at which signal passes level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, moment, name):
    later = times[times > moment]
    if later.size == 0:
        raise MeasureError(f"no {name} edge after {moment * 1e9:.3f} ns")
    return later[0]


def fit_line(interval, output):
    """Least-squares line output = slope * interval + offset; returns slope, offset, residuals."""
    interval = np.asarray(interval, dtype=float)
    output = np.asarray(output, dtype=float)
    if interval.size < 2 or np.ptp(interval) == 0:
        raise MeasureError("a line needs two or more distinct intervals")
    slope, offset = np.polyfit(interval, output, 1)
    return slope, offset, output - (slope * interval + offset)


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return values[np.argmax(np.abs(values))]


def line_figures(interval, output):
    """Stretch, intercept and deviation from the best-fit line, input-referred."""
    slope, offset, residual = fit_line(interval, output)
    return {
        "stretch": slope,
        "intercept_ps": offset / STRETCH * 1e12,
        "inl_ps": np.max(np.abs(residual)) / STRETCH * 1e12,
    }


def code_errors(codes, interval):
    """Each code against 129 dT / 4 ns, in LSB."""
    return np.asarray(codes, dtype=float) - STRETCH * np.asarray(interval, dtype=float) / CLOCK


def sample_codes(time, bits, strobe, threshold):
    """Codes read from the bit waveforms half a clock after each rising strobe."""
    moments = crossings(time, strobe, threshold) + CLOCK / 2
    codes = np.zeros(moments.size, dtype=int)
    for weight, bit in enumerate(bits):
        codes += (np.interp(moments, time, bit) > threshold).astype(int) << weight
    return moments, codes


class Conversions:
    """Start, stop and crossing edges of the conversions in one raw file."""

    def __init__(self, waves, threshold=None):
        for name in ("time", "start", "stop", "crossed"):
            if name not in waves:
                raise MeasureError(f"raw file has no vector '{name}'")
        self.waves = waves
        self.time = waves["time"]
        self.threshold = threshold if threshold is not None else 0.5 * np.max(waves["start"])
        self.starts = crossings(self.time, waves["start"], self.threshold)
        if self.starts.size == 0:
            raise MeasureError("no start edge")
        stops = crossings(self.time, waves["stop"], self.threshold)
        rises = crossings(self.time, waves["crossed"], self.threshold)
        bounds = np.append(self.starts[1:], np.inf)
        self.intervals, self.outputs = [], []
        for start, bound in zip(self.starts, bounds):
            near = stops[(stops > start - 20e-9) & (stops < bound)]
            if near.size == 0:
                raise MeasureError(f"no stop edge near the start at {start * 1e9:.3f} ns")
            cross = rises[(rises > start) & (rises < bound)]
            if cross.size == 0:
                raise MeasureError(f"no crossing after the start at {start * 1e9:.3f} ns")
            self.intervals.append(near[0] - start)
            self.outputs.append(cross[0] - start)
        self.intervals = np.array(self.intervals)
        self.outputs = np.array(self.outputs)

    def codes(self):
        bits = []
        for index in range(CODE_BITS):
            name = f"code{index}"
            if name not in self.waves:
                raise MeasureError(f"raw file has no vector '{name}'")
            bits.append(self.waves[name])
        if "valid" not in self.waves:
            raise MeasureError("raw file has no vector 'valid'")
        moments, codes = sample_codes(self.time, bits, self.waves["valid"], self.threshold)
        bounds = np.append(self.starts[1:], np.inf)
        matched = []
        for start, bound in zip(self.starts, bounds):
            inside = codes[(moments > start) & (moments < bound)]
            if inside.size != 1:
                raise MeasureError(f"{inside.size} valid codes after the start at {start * 1e9:.3f} ns")
            matched.append(inside[0])
        return np.array(matched)


def convert_figures(waves):
    conversions = Conversions(waves)
    figures = line_figures(conversions.intervals, conversions.outputs)
    codes = conversions.codes()
    figures["code_error_lsb"] = np.max(np.abs(code_errors(codes, conversions.intervals)))
    report = [f"conversion dt={dt * 1e12:7.1f}ps code={code:3d} ideal={STRETCH * dt / CLOCK:6.2f} "
              f"crossing={out * 1e9:8.3f}ns"
              for dt, code, out in zip(conversions.intervals, codes, conversions.outputs)]
    return figures, report


def mismatch_figures(waves):
    conversions = Conversions(waves)
    if conversions.intervals.size != 2:
        raise MeasureError(f"mismatch needs two conversions, found {conversions.intervals.size}")
    figures = line_figures(conversions.intervals, conversions.outputs)
    del figures["inl_ps"]
    return figures, []


def wake_figures(waves):
    """Shift of a 1.5 ns conversion started 60 ns after power-down release, from crossing times."""
    conversions = Conversions(waves)
    if conversions.intervals.size != 2:
        raise MeasureError(f"wake needs two conversions, found {conversions.intervals.size}")
    if "sleep" not in waves:
        raise MeasureError("raw file has no vector 'sleep'")
    release = crossings(waves["time"], waves["sleep"], conversions.threshold, rising=False)
    release = release[release < conversions.starts[0]]
    if release.size == 0:
        raise MeasureError("no power-down release before the first start")
    moments, _ = sample_codes(conversions.time, [], waves["valid"], conversions.threshold)
    first_valid = first_after(moments - CLOCK / 2, release[-1], "valid")
    shift = (conversions.outputs[0] - conversions.outputs[1]) / CLOCK
    figures = {
        "code_shift_lsb": abs(shift),
        "first_code_ns": (first_valid - release[-1]) * 1e9,
    }
    return figures, [f"wake crossing {conversions.outputs[0] * 1e9:.3f} ns, settled {conversions.outputs[1] * 1e9:.3f} ns"]


def freerun_figures(waves, limit_lsb=9):
    """Codes of free-running start and stop, one phase after each release of the reset.

    A code is wrong when it lies more than limit_lsb from 129 dT / 4 ns, the function rows'
    envelope. A phase's valid codes are those after its last early flag.
    """
    for name in ("time", "start", "stop", "rst_n", "valid", "early"):
        if name not in waves:
            raise MeasureError(f"raw file has no vector '{name}'")
    time = waves["time"]
    threshold = 0.5 * np.max(waves["start"])
    releases = crossings(time, waves["rst_n"], threshold)
    if releases.size != 2:
        raise MeasureError(f"freerun needs two releases of the reset, found {releases.size}")
    resets = crossings(time, waves["rst_n"], threshold, rising=False)
    ends = [first_after(np.append(resets, time[-1]), release, "reset") for release in releases]

    bits = []
    for index in range(CODE_BITS):
        name = f"code{index}"
        if name not in waves:
            raise MeasureError(f"raw file has no vector '{name}'")
        bits.append(waves[name])
    moments, codes = sample_codes(time, bits, waves["valid"], threshold)
    starts = crossings(time, waves["start"], threshold)
    stops = crossings(time, waves["stop"], threshold)
    if stops.size == 0:
        raise MeasureError("no stop edge")
    earlies = crossings(time, waves["early"], threshold)

    figures, report, errors = {}, [], []
    for label, release, end in zip("ab", releases, ends):
        inside = starts[(starts > release) & (starts < min(end, stops[-1]))]
        if inside.size == 0:
            raise MeasureError(f"no start edge in phase {label}")
        interval = np.median([first_after(stops, start, "stop") - start for start in inside])
        flags = earlies[(earlies > release) & (earlies < end)]
        taken = (moments > release) & (moments < end)
        after = flags[-1] if flags.size else release
        phase_errors = code_errors(codes[taken], np.full(np.sum(taken), interval))
        errors.extend(phase_errors)
        figures[f"valid_codes_{label}"] = int(np.sum(taken & (moments > after)))
        figures[f"earlies_{label}"] = flags.size
        report.append(f"phase {label}: dt={interval * 1e12:.1f}ps ideal={STRETCH * interval / CLOCK:.2f} "
                      f"early at {' '.join(f'{flag * 1e9:.1f}' for flag in flags) or 'none'} ns")
        report += [f"phase {label}: code={code:3d} at {moment * 1e9:8.1f} ns"
                   for code, moment in zip(codes[taken], moments[taken])]
    if not errors:
        raise MeasureError("no valid code in either phase")
    errors = np.abs(errors)
    figures["code_error_lsb"] = np.max(errors)
    figures["wrong_codes"] = int(np.sum(errors > limit_lsb))
    return figures, report


def read_codes(waves, threshold):
    bits = []
    for index in range(CODE_BITS):
        name = f"code{index}"
        if name not in waves:
            raise MeasureError(f"raw file has no vector '{name}'")
        bits.append(waves[name])
    return sample_codes(waves["time"], bits, waves["valid"], threshold)


def walk_figures(waves):
    """Crossing times of free-running start and stop whose phase to clk walks.

    Each valid code is traced back to the start latch's output (started), the start pin edge
    before it, the stop pin edge after that, and the crossing in between, so a conversion is
    timed from the edge that the latch caught. Conversions dropped with early give no code and
    are left out.
    """
    for name in ("time", "start", "stop", "started", "crossed", "valid"):
        if name not in waves:
            raise MeasureError(f"raw file has no vector '{name}'")
    time = waves["time"]
    threshold = 0.5 * np.max(waves["start"])
    moments, codes = read_codes(waves, threshold)
    starts = crossings(time, waves["start"], threshold)
    stops = crossings(time, waves["stop"], threshold)
    caught = crossings(time, waves["started"], threshold)
    rises = crossings(time, waves["crossed"], threshold)

    intervals, outputs, kept, report = [], [], [], []
    for moment, code in zip(moments, codes):
        strobe = moment - CLOCK / 2
        latch = caught[caught < strobe]
        if latch.size == 0:
            raise MeasureError(f"no start latch output before the code at {moment * 1e9:.1f} ns")
        latch = latch[-1]
        edge = starts[starts < latch]
        if edge.size == 0 or latch - edge[-1] > CLOCK:
            raise MeasureError(f"no start edge within a clock before the latch output at {latch * 1e9:.1f} ns")
        edge = edge[-1]
        stop = first_after(stops, edge, "stop")
        cross = rises[(rises > latch) & (rises < strobe)]
        if cross.size == 0:
            report.append(f"walk start={edge * 1e9:8.3f}ns code={code:3d} no crossing")
            kept.append((stop - edge, code))
            continue
        intervals.append(stop - edge)
        outputs.append(cross[0] - edge)
        kept.append((stop - edge, code))
        report.append(f"walk start={edge * 1e9:8.3f}ns dt={intervals[-1] * 1e12:7.1f}ps code={code:3d} "
                      f"crossing={outputs[-1] * 1e9:8.3f}ns")
    if len(np.unique(np.round(np.array(intervals) * 1e11))) < 3:
        raise MeasureError("walk needs crossings at three or more intervals")
    figures = line_figures(np.array(intervals), np.array(outputs))
    dt, code = np.array(kept).T
    figures["code_error_lsb"] = np.max(np.abs(code_errors(code, dt)))
    figures["conversions"] = len(intervals)
    if "early" in waves:
        figures["earlies"] = crossings(time, waves["early"], threshold).size
    return figures, report


def rearm_figures(waves, near=5e-9, far=30e-9):
    """Crossings of starts made right after ready against the line of isolated ones.

    A start less than near after the last rise of ready is taken as made from ready, one more
    than far after it as isolated. The isolated conversions with a stop give the line; each
    start made from ready with a stop must give a valid code that is not over, and its
    crossing is held against that line, input-referred. The first conversion of the run, which
    follows power-down, is reported apart from the others.
    """
    for name in ("time", "start", "stop", "ready", "crossed", "valid", "over"):
        if name not in waves:
            raise MeasureError(f"raw file has no vector '{name}'")
    time = waves["time"]
    threshold = 0.5 * np.max(waves["start"])
    starts = crossings(time, waves["start"], threshold)
    if starts.size == 0:
        raise MeasureError("no start edge")
    stops = crossings(time, waves["stop"], threshold)
    readies = crossings(time, waves["ready"], threshold)
    rises = crossings(time, waves["crossed"], threshold)
    strobes = crossings(time, waves["valid"], threshold)

    bounds = np.append(starts[1:], np.inf)
    isolated, made = [], []
    for index, (start, bound) in enumerate(zip(starts, bounds)):
        before = readies[readies < start]
        if before.size == 0:
            raise MeasureError(f"no rise of ready before the start at {start * 1e9:.3f} ns")
        wait = start - before[-1]
        if near <= wait <= far:
            raise MeasureError(f"start at {start * 1e9:.3f} ns is {wait * 1e9:.1f} ns after ready")
        stop = stops[(stops > start) & (stops < start + near)]
        if stop.size == 0:
            continue
        cross = rises[(rises > start) & (rises < bound)]
        strobe = strobes[(strobes > start) & (strobes < bound)]
        over = strobe.size > 0 and np.interp(strobe[0] + CLOCK / 2, time, waves["over"]) > threshold
        record = (index, stop[0] - start, cross[0] - start if cross.size else None,
                  strobe.size == 1 and not over)
        (made if wait < near else isolated).append(record)

    lined = [(dt, out) for _, dt, out, _ in isolated if out is not None]
    if len(lined) < 2:
        raise MeasureError(f"{len(lined)} isolated conversions with a crossing, two needed")
    slope, offset, _ = fit_line(*np.array(lined).T)

    report = [f"isolated dt={dt * 1e12:7.1f}ps crossing={out * 1e9:8.3f}ns" for dt, out in lined]
    figures = {"rearm_lost": 0}
    errors = []
    for index, dt, out, coded in made:
        if out is None or not coded:
            figures["rearm_lost"] += 1
            report.append(f"from ready dt={dt * 1e12:7.1f}ps lost")
            continue
        error = (out - (slope * dt + offset)) / STRETCH * 1e12
        report.append(f"from ready dt={dt * 1e12:7.1f}ps crossing={out * 1e9:8.3f}ns "
                      f"off the line {error:+.2f}ps")
        if index == 0:
            figures["rearm_wake_error_ps"] = abs(error)
        else:
            errors.append(error)
    if not made:
        raise MeasureError("no start made from ready")
    if errors:
        figures["rearm_error_ps"] = np.max(np.abs(errors))
    return figures, report


def short_figures(waves):
    """Starts that give no valid code before the next start, or a code with over."""
    for name in ("time", "start", "valid", "over"):
        if name not in waves:
            raise MeasureError(f"raw file has no vector '{name}'")
    time = waves["time"]
    threshold = 0.5 * np.max(waves["start"])
    starts = crossings(time, waves["start"], threshold)
    if starts.size == 0:
        raise MeasureError("no start edge")
    strobes = crossings(time, waves["valid"], threshold)
    bounds = np.append(starts[1:], time[-1])
    missing, report = 0, []
    for start, bound in zip(starts, bounds):
        strobe = strobes[(strobes > start) & (strobes < bound)]
        over = strobe.size > 0 and np.interp(strobe[0] + CLOCK / 2, time, waves["over"]) > threshold
        coded = strobe.size == 1 and not over
        missing += not coded
        report.append(f"start at {start * 1e9:.1f} ns: " + ("code" if coded else "over" if over else "no code"))
    return {"missing_codes": missing}, report


def phase_figures(waves, reference_end=340e-9):
    """Free-running start and stop at two fixed phases against an isolated conversion.

    The first release of the reset gives one isolated conversion, which ends before
    reference_end; each later release starts a phase. Every valid code of a phase is traced
    back to the start edge that its start latch caught, as in walk, and its crossing is held
    against the isolated one, input-referred. A phase's codes after its last early flag are
    counted, and so are its early flags.
    """
    for name in ("time", "start", "stop", "rst_n", "started", "crossed", "valid", "early"):
        if name not in waves:
            raise MeasureError(f"raw file has no vector '{name}'")
    time = waves["time"]
    threshold = 0.5 * np.max(waves["start"])
    releases = crossings(time, waves["rst_n"], threshold)
    if releases.size != 3:
        raise MeasureError(f"phase needs three releases of the reset, found {releases.size}")
    ends = np.append(releases[1:], time[-1])
    moments, codes = read_codes(waves, threshold)
    starts = crossings(time, waves["start"], threshold)
    stops = crossings(time, waves["stop"], threshold)
    caught = crossings(time, waves["started"], threshold)
    rises = crossings(time, waves["crossed"], threshold)
    earlies = crossings(time, waves["early"], threshold)

    def conversion(moment):
        strobe = moment - CLOCK / 2
        latch = caught[caught < strobe]
        if latch.size == 0:
            raise MeasureError(f"no start latch output before the code at {moment * 1e9:.1f} ns")
        edge = starts[starts < latch[-1]]
        if edge.size == 0 or latch[-1] - edge[-1] > CLOCK:
            raise MeasureError(f"no start edge within a clock before the latch output at {latch[-1] * 1e9:.1f} ns")
        cross = rises[(rises > latch[-1]) & (rises < strobe)]
        if cross.size == 0:
            raise MeasureError(f"no crossing before the code at {moment * 1e9:.1f} ns")
        return edge[-1], first_after(stops, edge[-1], "stop") - edge[-1], cross[0] - edge[-1]

    reference = moments[(moments > releases[0]) & (moments < reference_end)]
    if reference.size != 1:
        raise MeasureError(f"{reference.size} isolated codes, one needed")
    _, reference_dt, reference_out = conversion(reference[0])
    report = [f"isolated dt={reference_dt * 1e12:7.1f}ps crossing={reference_out * 1e9:8.3f}ns"]

    figures = {"error_ps": 0.0, "codes": np.inf, "earlies": 0}
    for label, release, end in zip("ab", releases[1:], ends[1:]):
        flags = earlies[(earlies > release) & (earlies < end)]
        after = flags[-1] if flags.size else release
        taken = (moments > release) & (moments < end)
        for moment, code in zip(moments[taken], codes[taken]):
            edge, dt, out = conversion(moment)
            if abs(dt - reference_dt) > 5e-12:
                raise MeasureError(f"interval {dt * 1e12:.1f} ps at {edge * 1e9:.1f} ns, not the isolated one's")
            error = ((out - reference_out) / STRETCH - (dt - reference_dt)) * 1e12
            figures["error_ps"] = max(figures["error_ps"], abs(error))
            report.append(f"phase {label}: start={edge * 1e9:8.3f}ns code={code:3d} "
                          f"crossing={out * 1e9:8.3f}ns off the isolated {error:+.2f}ps")
        kept = int(np.sum(taken & (moments > after)))
        report.append(f"phase {label}: {kept} codes after the last early flag, early at "
                      f"{' '.join(f'{flag * 1e9:.1f}' for flag in flags) or 'none'} ns")
        figures["codes"] = min(figures["codes"], kept)
        figures["earlies"] = max(figures["earlies"], flags.size)
    return figures, report


BENCHES = {"convert": convert_figures, "mismatch": mismatch_figures, "wake": wake_figures,
           "freerun": freerun_figures, "walk": walk_figures, "rearm": rearm_figures,
           "short": short_figures, "phase": phase_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m figslope.measure {{{'|'.join(BENCHES)}}} [raw file]", file=sys.stderr)
        return 2
    bench = argv[1]
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.raw")
    try:
        figures, report = BENCHES[bench](read_raw(path))
    except (RawFileError, MeasureError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
