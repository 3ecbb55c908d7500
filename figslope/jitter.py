import os
import sys

import numpy as np

INTERVAL = 1.5e-9      # longest dT
BOLTZMANN = 1.380649e-23
VALUES = "jitter_values.txt"
SPECTRA = "jitter_spectra.txt"
KEYS = ("temperature", "supply", "steer_one", "steer_two", "i1", "i2", "c1", "c2", "c_store1",
        "c_store2", "gain_store", "c_couple", "gain_couple", "comparator_v")
COLUMNS = ("frequency", "s_ramp1", "s_gate", "s_ramp1_device", "s_ramp2", "s_ramp2_device",
           "g1_re", "g1_im", "g2_re", "g2_im")
POINTS_PER_PERIOD = 64


class JitterError(ValueError):
    """Bench output that is missing, garbled or out of the converting state."""


# INPUT FILES
def read_values(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise JitterError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise JitterError(f"{path}: garbled line {line[:60]!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise JitterError(f"{path}: garbled value in {line[:60]!r}") from None
        if not np.isfinite(value):
            raise JitterError(f"{path}: {fields[0]} is not finite")
        values[fields[0]] = value
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise JitterError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_spectra(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read().splitlines()
    except OSError as error:
        raise JitterError(f"{path}: cannot read ({error.strerror})") from None
    if tuple(header) != COLUMNS:
        raise JitterError(f"{path}: columns {' '.join(header) or 'none'}, expected {' '.join(COLUMNS)}")
    table = []
    for row in rows:
        fields = row.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise JitterError(f"{path}: garbled row {row[:60]!r}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise JitterError(f"{path}: garbled row {row[:60]!r}") from None
    table = np.array(table)
    if table.shape[0] < 20:
        raise JitterError(f"{path}: {table.shape[0]} frequency points, too few to integrate")
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: non-finite values")
    spectra = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    if spectra["frequency"][0] <= 0 or np.any(np.diff(spectra["frequency"]) <= 0):
        raise JitterError(f"{path}: frequencies are not positive and rising")
    for name in COLUMNS[1:6]:
        if np.any(spectra[name] <= 0):
            raise JitterError(f"{path}: {name} has a density of zero or below")
    return spectra


# WINDOWS
def window(frequency, begin, length):
    """Fourier transform of a unit window from begin to begin + length."""
    frequency = np.asarray(frequency, dtype=float)
    centre = begin + length / 2
    return length * np.sinc(frequency * length) * np.exp(-2j * np.pi * frequency * centre)


def dense_grid(low, high, longest):
    """Log spacing below 1/longest, then linear steps fine enough for the window ripple."""
    knee = min(max(1 / longest, low), high)
    below = np.geomspace(low, knee, 2000)
    above = np.arange(knee, high, 1 / (POINTS_PER_PERIOD * longest))
    return np.unique(np.concatenate([below, above, [high]]))


def log_interpolate(grid, frequency, density):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def transfer_interpolate(grid, frequency, real, imaginary):
    values = real + 1j * imaginary
    if np.any(np.abs(values) == 0):
        raise JitterError("source_gate transfer of zero")
    magnitude = log_interpolate(grid, frequency, np.abs(values))
    phase = np.interp(np.log(grid), np.log(frequency), np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)


def windowed_variance(frequency, density, weight):
    """Integral of a one-sided power density times |weight|^2 over the listed frequencies."""
    return np.trapezoid(density * np.abs(weight) ** 2, frequency)


# ESTIMATE
def check_state(values):
    for key in ("i1", "i2", "c1", "c2", "c_store1", "c_store2", "gain_store", "c_couple",
                "gain_couple", "comparator_v", "supply"):
        if values[key] <= 0:
            raise JitterError(f"{key} is {values[key]:g}, not positive")
    for key in ("steer_one", "steer_two"):
        if values[key] > 0.1 * values["supply"]:
            raise JitterError(f"{key} at {values[key]:.3f} V, so the ramp pair is not conducting")
    current_ratio = values["i1"] / values["i2"]
    capacitor_ratio = values["c2"] / values["c1"]
    if not 8 < current_ratio < 32:
        raise JitterError(f"I1/I2 is {current_ratio:.3g}, not near 16")
    if not 4 < capacitor_ratio < 16:
        raise JitterError(f"C2/C1 is {capacitor_ratio:.3g}, not near 8")


def estimate(values, spectra, interval=INTERVAL):
    """Input-referred rms terms in seconds, and lines for the log."""
    check_state(values)
    i1, c1, c2 = values["i1"], values["c1"], values["c2"]
    ramp2_time = interval * (c2 / c1) * (values["i1"] / values["i2"])
    ratio = c1 / c2
    kelvin = values["temperature"] + 273.15
    thermal = BOLTZMANN * kelvin

    frequency = spectra["frequency"]
    grid = dense_grid(frequency[0], frequency[-1], max(interval, ramp2_time))
    first = window(grid, 0, interval)
    second = window(grid, interval, ramp2_time)
    gate = log_interpolate(grid, frequency, spectra["s_gate"] ** 2)
    ramp1_device = log_interpolate(grid, frequency, spectra["s_ramp1_device"] ** 2)
    ramp2_device = log_interpolate(grid, frequency, spectra["s_ramp2_device"] ** 2)
    ramp1_total = log_interpolate(grid, frequency, spectra["s_ramp1"] ** 2)
    ramp2_total = log_interpolate(grid, frequency, spectra["s_ramp2"] ** 2)
    transfer1 = transfer_interpolate(grid, frequency, spectra["g1_re"], spectra["g1_im"])
    transfer2 = transfer_interpolate(grid, frequency, spectra["g2_re"], spectra["g2_im"])

    storage = thermal / values["c_store1"] + thermal / values["c_store2"]
    coupling = thermal / values["c_couple"]

    # A charge error q on C1 is an input error q/I1, and on C2 it is (C1/C2) q/I1 of the other sign.
    terms = {
        "i1": np.sqrt(windowed_variance(grid, ramp1_device, first)) / i1,
        "i2": ratio * np.sqrt(windowed_variance(grid, ramp2_device, second)) / i1,
        "bias": np.sqrt(windowed_variance(grid, gate, transfer1 * first - ratio * transfer2 * second)) / i1,
        "comparator": values["comparator_v"] * c1 / i1,
        "reset": np.sqrt(thermal / c1 + thermal / c2) * c1 / i1,
        "autozero": np.sqrt(storage / values["gain_store"] ** 2 + coupling / values["gain_couple"] ** 2) * c1 / i1,
    }
    terms["rms"] = np.sqrt(sum(value ** 2 for value in terms.values()))

    # real bias against device plus gate
    whole1 = windowed_variance(grid, ramp1_total, first)
    parts1 = windowed_variance(grid, ramp1_device + gate * np.abs(transfer1) ** 2, first)
    whole2 = windowed_variance(grid, ramp2_total, second)
    parts2 = windowed_variance(grid, ramp2_device + gate * np.abs(transfer2) ** 2, second)
    apart = np.hypot(np.sqrt(whole1) / i1, ratio * np.sqrt(whole2) / i1)
    report = [
        f"jitter: estimate from .noise of the sources and the comparator, dT {interval * 1e9:g} ns, "
        f"ramp2 window {ramp2_time * 1e9:.1f} ns, noise from {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz",
        f"slope I1/C1 {i1 / c1 * 1e-9:.4f} mV/ps from I1 {i1 * 1e6:.2f} uA and C1 {c1 * 1e15:.1f} fF, "
        f"I1/I2 {values['i1'] / values['i2']:.3f}, C2/C1 {c2 / c1:.3f}",
        f"real bias against its parts: I1 window {whole1 / parts1:.3f}, I2 window {whole2 / parts2:.3f}",
        f"real-bias I1 and I2 taken as independent: {apart * 1e12:.3f} ps",
    ]
    for name, whole, parts in (("I1", whole1, parts1), ("I2", whole2, parts2)):
        if not 0.8 < whole / parts < 1.25:
            raise JitterError(f"{name} noise with the real bias is {whole / parts:.3f} of device plus gate noise")
    return terms, report


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m figslope.jitter [run folder]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = read_values(os.path.join(folder, VALUES))
        spectra = read_spectra(os.path.join(folder, SPECTRA))
        terms, report = estimate(values, spectra)
    except JitterError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    for name, value in terms.items():
        print(f"{name}_ps = {value * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
