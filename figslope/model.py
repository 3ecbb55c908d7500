"""Behavioural model of the dual-slope converter, with parameters from block simulations."""

import json
import math
import sys

import numpy as np

CLOCK = 4e-9           # counting clock period
SHORTEST = 0.1e-9      # input range
LONGEST = 1.5e-9
RECORD = 1_000_000     # conversions in a code-density record
SEED = 1

# KEYS
# Every value is in SI units; the names carry the unit.
KEYS = (
    "c1_f", "c2_f", "i1_a", "i2_a",
    "pedestal1_v", "window1_s", "settle1_s", "droop1_per_v", "read_s", "hold_rise_v_per_s",
    "pedestal2_v", "window2_s", "settle2_s", "droop2_per_v", "ramp2_from_s",
    "offset_v", "delay_s", "delay_per_v",
    "noise_sources_s2_per_s", "noise_bias_per_s", "noise_comparator_v", "noise_reset_v",
    "noise_autozero_v",
)
POSITIVE = ("c1_f", "c2_f", "i1_a", "i2_a", "settle1_s", "settle2_s", "ramp2_from_s")


class ModelError(ValueError):
    """A parameter set that is missing, garbled or not a working converter."""


# PARAMETERS
def check(parameters, source="parameters"):
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise ModelError(f"{source}: no value for {', '.join(missing)}")
    for key in KEYS:
        value = parameters[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{source}: {key} is {value!r}, not a finite number")
    for key in POSITIVE:
        if parameters[key] <= 0:
            raise ModelError(f"{source}: {key} is {parameters[key]:g}, not positive")
    return parameters


def load(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a JSON parameter file ({error.msg}, line {error.lineno})") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: not a JSON parameter file (no object at the top)")
    return check(parameters, path)


def save(parameters, path):
    check(parameters)
    with open(path, "w") as handle:
        json.dump(parameters, handle, indent=2, sort_keys=True)
        handle.write("\n")


# RAMPS
def slope1(p):
    return p["i1_a"] / p["c1_f"]


def slope2(p):
    return p["i2_a"] / p["c2_f"]


def drooped(charge, droop):
    """Level reached by a source whose current falls by droop per volt of its own ramp."""
    return charge * (1 - droop * charge / 2)


def settling(window, settle, time):
    """Window that a source's edges lose (or, if negative, gain) once settled, reached with settle."""
    return window * (1 - np.exp(-time / settle))


def ramp1_held(p, interval):
    """ramp1 read_s after stop: reset and steering pedestals, then I1 over its window."""
    interval = np.asarray(interval, dtype=float)
    window = interval - settling(p["window1_s"], p["settle1_s"], interval)
    return p["pedestal1_v"] + drooped(slope1(p) * window, p["droop1_per_v"])


def ramp2(p, after_stop):
    """ramp2 after the stop edge: its pedestal, then I2 over its window."""
    after_stop = np.asarray(after_stop, dtype=float)
    window = after_stop - settling(p["window2_s"], p["settle2_s"], after_stop)
    return p["pedestal2_v"] + drooped(slope2(p) * window, p["droop2_per_v"])


def gap_table(p, longest=LONGEST):
    """ramp2 less the held ramp1's rise since read_s, from ramp2_from_s after stop."""
    span = 1.6 * (1 + slope1(p) / slope2(p)) * longest + 100e-9
    after_stop = np.linspace(p["ramp2_from_s"], span, 200_001)
    gap = ramp2(p, after_stop) - p["hold_rise_v_per_s"] * (after_stop - p["read_s"])
    if np.any(np.diff(gap) <= 0):
        raise ModelError("ramp2 does not gain on the held ramp1 at every moment")
    return after_stop, gap


# CROSSING
def crossing_time(p, interval, table=None):
    """Start to the comparator's decision: ramp2 meets ramp1 plus the offset, then the delay."""
    interval = np.asarray(interval, dtype=float)
    after_stop, gap = table if table is not None else gap_table(p, np.max(interval))
    held = ramp1_held(p, interval)
    target = held + p["offset_v"]
    if np.any(target < gap[0]) or np.any(target > gap[-1]):
        raise ModelError("a conversion meets ramp2 outside the time that the model holds")
    meet = np.interp(target, gap, after_stop)
    level = held + p["hold_rise_v_per_s"] * (meet - p["read_s"])
    return interval + meet + p["delay_s"] + p["delay_per_v"] * level


def stretch(p, shortest=SHORTEST, longest=LONGEST, points=141):
    """Best-fit slope of crossing time against dT over the input range."""
    interval = np.linspace(shortest, longest, points)
    return np.polyfit(interval, crossing_time(p, interval), 1)[0]


def pair_stretch(p, short, long):
    times = crossing_time(p, [short, long])
    return (times[1] - times[0]) / (long - short)


def ideal_stretch(p):
    return 1 + (p["c2_f"] / p["c1_f"]) * (p["i1_a"] / p["i2_a"])


# NOISE
def input_noise(p, interval):
    """Input-referred rms: sources white over both windows, bias as a gain, fixed voltage terms."""
    interval = np.asarray(interval, dtype=float)
    voltage = p["noise_comparator_v"] ** 2 + p["noise_reset_v"] ** 2 + p["noise_autozero_v"] ** 2
    return np.sqrt(p["noise_sources_s2_per_s"] * interval + (p["noise_bias_per_s"] * interval) ** 2
                   + voltage / slope1(p) ** 2)


# CODES
def codes(p, interval, phase, noise=None):
    """Rising clock edges from start to the crossing; phase is start's lag behind the last edge."""
    interval = np.asarray(interval, dtype=float)
    if noise is not None:
        interval = interval + noise
    times = crossing_time(p, interval)
    return np.floor((times + phase) / CLOCK).astype(int)


def record(p, count=RECORD, seed=SEED, shortest=SHORTEST, longest=LONGEST, noisy=True):
    generator = np.random.default_rng(seed)
    interval = generator.uniform(shortest, longest, count)
    phase = generator.uniform(0, CLOCK, count)
    noise = generator.standard_normal(count) * input_noise(p, interval) if noisy else None
    return codes(p, interval, phase, noise)


def code_density(values, trim=2):
    """DNL and INL in LSB of the codes inside a record, less trim codes at each end."""
    values = np.asarray(values, dtype=int)
    low, high = values.min() + trim, values.max() - trim
    if high - low < 2:
        raise ModelError(f"a record of codes {values.min()} to {values.max()} is too narrow")
    inside = values[(values >= low) & (values <= high)]
    counts = np.bincount(inside - low, minlength=high - low + 1).astype(float)
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    return {
        "codes": np.arange(low, high + 1),
        "dnl": dnl,
        "inl": inl,
        "counting_error": 1 / math.sqrt(counts.mean()),
    }


def density_figures(p, count=RECORD, seed=SEED):
    density = code_density(record(p, count, seed))
    return {
        "dnl_lsb": float(np.max(np.abs(density["dnl"]))),
        "inl_lsb": float(np.max(np.abs(density["inl"]))),
        "counting_error_lsb": density["counting_error"],
        "codes": len(density["codes"]),
    }


# COMMAND LINE
def dnl_table(paths, count=RECORD, seed=SEED):
    rows = []
    for path in paths:
        p = load(path)
        figures = density_figures(p, count, seed)
        rows.append((p.get("corner", path), stretch(p), figures))
    lines = [f"code density over {count} conversions, dT uniform {SHORTEST * 1e9:g} to {LONGEST * 1e9:g} ns, "
             f"seed {seed}, with the model's noise, offset and clock phase",
             "",
             "| Corner | Stretch | Codes | DNL (LSB) | INL (LSB) | Counting error (LSB) |",
             "|---|---|---|---|---|---|"]
    for corner, factor, figures in rows:
        lines.append(f"| {corner} | {factor:.2f} | {figures['codes']} | {figures['dnl_lsb']:.3f} | "
                     f"{figures['inl_lsb']:.3f} | {figures['counting_error_lsb']:.3f} |")
    return lines


def main(argv):
    if len(argv) < 3 or argv[1] != "dnl":
        print("usage: python3 -m figslope.model dnl PARAMETERS.json ...", file=sys.stderr)
        return 2
    try:
        lines = dnl_table(argv[2:])
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
