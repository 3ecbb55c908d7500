import numpy as np
import pytest

from figslope import jitter
from figslope.jitter import JitterError, dense_grid, window, windowed_variance

NS = 1e-9
KT = 1.380649e-23 * 300.15


def base_values():
    return {
        "temperature": 27.0, "supply": 1.8, "steer_one": 0.0, "steer_two": 0.0,
        "i1": 40e-6, "i2": 2.5e-6, "c1": 160e-15, "c2": 1280e-15,
        "c_store1": 85e-15, "c_store2": 85e-15, "gain_store": 3.0,
        "c_couple": 20e-15, "gain_couple": 24.0, "comparator_v": 0.5e-3,
    }


def base_spectra(device1=2e-12, device2=5e-13, gate=1e-9, transfer1=-250e-6, transfer2=-250e-6 / 16):
    frequency = np.geomspace(1e3, 1e11, 161)
    flat = np.ones_like(frequency)
    return {
        "frequency": frequency,
        "s_ramp1": np.hypot(device1, gate * transfer1) * flat,
        "s_gate": gate * flat,
        "s_ramp1_device": device1 * flat,
        "s_ramp2": np.hypot(device2, gate * transfer2) * flat,
        "s_ramp2_device": device2 * flat,
        "g1_re": transfer1 * flat, "g1_im": 1e-12 * flat,
        "g2_re": transfer2 * flat, "g2_im": 1e-12 * flat,
    }


def write_run(folder, values, spectra):
    with open(folder / jitter.VALUES, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")
    with open(folder / jitter.SPECTRA, "w") as handle:
        handle.write(" " + " ".join(jitter.COLUMNS) + "\n")
        for row in zip(*(spectra[name] for name in jitter.COLUMNS)):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# WINDOWS
@pytest.mark.parametrize("length", [1.5 * NS, 128 * 1.5 * NS])
def test_white_noise_through_a_window_gives_s_t_over_2(length):
    density = 4e-24
    grid = dense_grid(1e3, 1e11, length)
    variance = windowed_variance(grid, density * np.ones_like(grid), window(grid, 1.5 * NS, length))
    assert variance / (density * length / 2) == pytest.approx(1, rel=5e-3)


def test_window_transform_at_low_frequency_is_its_length():
    assert abs(window(np.array([1.0]), 3 * NS, 1.5 * NS)[0]) / (1.5 * NS) == pytest.approx(1, rel=1e-9)


def test_shared_white_noise_adds_both_windows():
    interval = 1.5 * NS
    grid = dense_grid(1e3, 1e11, 128 * interval)
    weight = window(grid, 0, interval) - window(grid, interval, 128 * interval) / 128
    variance = windowed_variance(grid, np.ones_like(grid), weight)
    assert variance / (interval / 2 * (1 + 1 / 128)) == pytest.approx(1, rel=5e-3)


def test_shared_slow_noise_cancels_between_windows():
    interval = 1.5 * NS
    grid = dense_grid(1e3, 1e11, 128 * interval)
    slow = np.where(grid < 1e4, 1.0, 0.0)
    first = window(grid, 0, interval)
    shared = windowed_variance(grid, slow, first - window(grid, interval, 128 * interval) / 128)
    assert shared < 1e-3 * windowed_variance(grid, slow, first)


# WHOLE ESTIMATE
def test_estimate_from_known_spectra(tmp_path, capsys):
    values = base_values()
    write_run(tmp_path, values, base_spectra())
    assert jitter.main(["jitter", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    i1, c1, c2 = values["i1"], values["c1"], values["c2"]
    interval = jitter.INTERVAL
    assert found["i1_ps"] == pytest.approx(np.sqrt(4e-24 * interval / 2) / i1 * 1e12, rel=5e-3)
    assert found["i2_ps"] == pytest.approx(c1 / c2 * np.sqrt(25e-26 * 128 * interval / 2) / i1 * 1e12, rel=5e-3)
    shared = (250e-6 * 1e-9) ** 2 * interval / 2 * (1 + 1 / 128)
    assert found["bias_ps"] == pytest.approx(np.sqrt(shared) / i1 * 1e12, rel=5e-3)
    assert found["comparator_ps"] == pytest.approx(0.5e-3 * c1 / i1 * 1e12, rel=1e-3)
    assert found["reset_ps"] == pytest.approx(np.sqrt(KT / c1 + KT / c2) * c1 / i1 * 1e12, rel=1e-3)
    autozero = np.sqrt(2 * KT / 85e-15 / 9 + KT / 20e-15 / 24 ** 2) * c1 / i1 * 1e12
    assert found["autozero_ps"] == pytest.approx(autozero, rel=1e-3)
    terms = [found[name] for name in ("i1_ps", "i2_ps", "bias_ps", "comparator_ps", "reset_ps", "autozero_ps")]
    assert found["rms_ps"] == pytest.approx(np.sqrt(np.sum(np.square(terms))), rel=1e-3)


def test_slow_gate_noise_cancels_in_the_estimate():
    spectra = base_spectra()
    frequency = spectra["frequency"]
    slow = 1e-6 * np.sqrt(1e3 / frequency) / (1 + (frequency / 1e4) ** 2)
    spectra["s_gate"] = slow
    spectra["s_ramp1"] = np.hypot(spectra["s_ramp1_device"], slow * 250e-6)
    spectra["s_ramp2"] = np.hypot(spectra["s_ramp2_device"], slow * 250e-6 / 16)
    terms, _ = jitter.estimate(base_values(), spectra)
    grid = dense_grid(frequency[0], frequency[-1], 1.5 * NS)
    alone = windowed_variance(grid, jitter.log_interpolate(grid, frequency, (slow * 250e-6) ** 2),
                              window(grid, 0, jitter.INTERVAL))
    assert terms["bias"] < 0.01 * np.sqrt(alone) / 40e-6


def test_missing_files_fail(tmp_path, capsys):
    assert jitter.main(["jitter", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "cannot read" in captured.err
    assert figures(captured.out) == {}


def test_missing_value_fails(tmp_path, capsys):
    values = base_values()
    del values["c1"]
    write_run(tmp_path, values, base_spectra())
    assert jitter.main(["jitter", str(tmp_path)]) == 1
    assert "c1" in capsys.readouterr().err


def test_garbled_spectra_fail(tmp_path, capsys):
    write_run(tmp_path, base_values(), base_spectra())
    path = tmp_path / jitter.SPECTRA
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    assert jitter.main(["jitter", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_truncated_spectra_fail(tmp_path):
    write_run(tmp_path, base_values(), base_spectra())
    path = tmp_path / jitter.SPECTRA
    path.write_text("\n".join(path.read_text().splitlines()[:6]) + "\n")
    with pytest.raises(JitterError, match="too few"):
        jitter.read_spectra(path)


def test_ramp_pair_off_fails(tmp_path):
    values = base_values()
    values["steer_one"] = 1.8
    write_run(tmp_path, values, base_spectra())
    with pytest.raises(JitterError, match="not conducting"):
        jitter.estimate(jitter.read_values(tmp_path / jitter.VALUES), jitter.read_spectra(tmp_path / jitter.SPECTRA))


def test_split_that_does_not_add_up_fails(tmp_path):
    spectra = base_spectra()
    spectra["s_ramp1"] = 2 * spectra["s_ramp1"]
    with pytest.raises(JitterError, match="real bias"):
        jitter.estimate(base_values(), spectra)
