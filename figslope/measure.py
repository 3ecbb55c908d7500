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


BENCHES = {"convert": convert_figures, "mismatch": mismatch_figures, "wake": wake_figures,
           "freerun": freerun_figures}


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
