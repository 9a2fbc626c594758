import subprocess

import numpy as np
import pytest
from scipy import signal

from conftest import ROOT

LENGTH = 16384
CYCLES = 23


def measure(path, cycles=CYCLES, osr=64):
    done = subprocess.run(["tclsh", str(ROOT / "scripts" / "sndr.tcl"), str(path), str(cycles), str(osr)],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        return None
    key, value = done.stdout.strip().split(" = ")
    assert key == "sndr_db"
    return float(value)


def write(path, samples):
    np.savetxt(path, samples, fmt="%.12g")
    return path


def sine(amplitude=0.25, cycles=CYCLES, length=LENGTH):
    n = np.arange(length)
    return 0.5 + amplitude * np.sin(2 * np.pi * cycles * n / length + 0.3)


def noise(sigma, length=LENGTH, seed=1):
    return np.random.default_rng(seed).normal(0.0, sigma, length)


def scipy_sndr(samples, cycles, osr, guard=2):
    _, power = signal.periodogram(samples, window="hann", detrend="constant", scaling="spectrum")
    band = len(samples) // (2 * osr)
    bins = np.arange(guard + 1, band + 1)
    in_signal = np.abs(bins - cycles) <= guard
    return 10 * np.log10(power[bins[in_signal]].sum() / power[bins[~in_signal]].sum())


def expected_sndr(amplitude, sigma, osr, guard=2):
    band = LENGTH // (2 * osr)
    noise_bins = band - guard - (2 * guard + 1)
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * noise_bins * 2 / LENGTH))


def test_sine_in_white_noise_of_known_power(tmp_path):
    # 512 noise bins at OSR 16 hold the estimate's own spread near 0.2 dB
    samples = sine() + noise(1e-3)
    value = measure(write(tmp_path / "record.txt", samples), osr=16)
    assert value == pytest.approx(expected_sndr(0.25, 1e-3, 16), abs=0.5)
    assert value == pytest.approx(scipy_sndr(samples, CYCLES, 16), abs=0.01)


def test_agrees_with_scipy_at_osr_64(tmp_path):
    samples = sine() + noise(2e-4, seed=3)
    value = measure(write(tmp_path / "record.txt", samples))
    assert value == pytest.approx(scipy_sndr(samples, CYCLES, 64), abs=0.01)
    assert value == pytest.approx(expected_sndr(0.25, 2e-4, 64), abs=1.5)


def test_half_the_amplitude_loses_6_db(tmp_path):
    full = measure(write(tmp_path / "full.txt", sine(0.25) + noise(1e-3)), osr=16)
    half = measure(write(tmp_path / "half.txt", sine(0.125) + noise(1e-3)), osr=16)
    assert full - half == pytest.approx(6.02, abs=0.1)


def test_twice_the_noise_power_loses_3_db(tmp_path):
    once = measure(write(tmp_path / "once.txt", sine() + noise(1e-3)), osr=16)
    twice = measure(write(tmp_path / "twice.txt", sine() + np.sqrt(2) * noise(1e-3)), osr=16)
    assert once - twice == pytest.approx(3.01, abs=0.05)


def test_harmonic_in_band_counts_as_distortion(tmp_path):
    n = np.arange(LENGTH)
    samples = sine() + 0.25e-3 * np.sin(2 * np.pi * 3 * CYCLES * n / LENGTH)
    assert measure(write(tmp_path / "record.txt", samples)) == pytest.approx(60.0, abs=0.1)


def test_noise_outside_the_band_is_left_out(tmp_path):
    n = np.arange(LENGTH)
    tone = 0.1 * np.sin(2 * np.pi * 1000 * n / LENGTH)
    clean = measure(write(tmp_path / "clean.txt", sine() + noise(1e-4)))
    loud = measure(write(tmp_path / "loud.txt", sine() + noise(1e-4) + tone))
    assert loud == pytest.approx(clean, abs=0.05)


def test_bit_stream_is_measured(tmp_path):
    # a first-order modulator of the same sine, whose in-band noise lies well below the signal
    target = sine()
    state = 0.0
    bits = np.empty(LENGTH)
    for i, value in enumerate(target):
        bits[i] = 1.0 if state >= 0 else 0.0
        state += value - bits[i]
    value = measure(write(tmp_path / "bits.txt", bits.astype(int)))
    assert value == pytest.approx(scipy_sndr(bits, CYCLES, 64), abs=0.01)
    assert 30 < value < 70


@pytest.mark.parametrize("cycles", [129, 200, 127, 2, 4])
def test_signal_outside_the_band_fails(tmp_path, cycles):
    assert measure(write(tmp_path / "record.txt", sine(cycles=cycles) + noise(1e-3)), cycles=cycles) is None


def test_short_record_fails(tmp_path):
    assert measure(write(tmp_path / "record.txt", sine(length=2048, cycles=3)), cycles=3, osr=8) is None


def test_length_not_a_power_of_two_fails(tmp_path):
    assert measure(write(tmp_path / "record.txt", sine(length=LENGTH - 1))) is None


def test_empty_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("")
    assert measure(path) is None


def test_missing_record_fails(tmp_path):
    assert measure(tmp_path / "absent.txt") is None


def test_garbled_record_fails(tmp_path):
    path = write(tmp_path / "record.txt", sine())
    lines = path.read_text().splitlines()
    lines[100] = "0.5x"
    path.write_text("\n".join(lines) + "\n")
    assert measure(path) is None
