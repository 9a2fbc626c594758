import subprocess

import numpy as np
import pytest

from conftest import ROOT, tcl_fails, tcl_value

LENGTH = 4096
CYCLES = 5
PERIOD = 125e-9
START = 10.5e-6


def tone(amplitude, cycles, phase=0.0):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * cycles * n / LENGTH + phase)


def tcl_list(samples):
    return "[list " + " ".join(f"{value:.12g}" for value in samples) + "]"


def harmonic(run_tcl, samples, order=3, cycles=CYCLES):
    return float(tcl_value(run_tcl, f"sine::harmonic_dbc {tcl_list(samples)} {cycles} 64 {order}", "sine.tcl"))


def modulate(target):
    state = 0.0
    bits = np.empty(len(target), dtype=int)
    for i, value in enumerate(target):
        bits[i] = 1 if state >= 0 else 0
        state += value - bits[i]
    return bits


def waveform(path, bits, vdd=1.8, start=START, extra=8):
    """Rows as wrdata writes them, the bit moving 1 ns after each falling clock edge."""
    rows = []
    previous = 0
    total = len(bits) + extra
    for period in range(-2, total):
        base = start + period * PERIOD
        bit = bits[period] if 0 <= period < len(bits) else 0
        for offset in (0.0, 0.2e-9, 31e-9, 62.3e-9, 62.5e-9, 63.5e-9, 63.7e-9, 90e-9, 124e-9):
            time = base + offset
            clock = vdd if 0.2e-9 <= offset <= 62.5e-9 else 0.0
            level = vdd * (bit if offset >= 63.7e-9 else previous)
            rows.append(f"{time:.12e} {level:.6e} {clock:.6e} 0 0 0.9 0.9")
        previous = bit
    path.write_text("time bit_level clock_level data strobe_level y1 y2\n" + "\n".join(rows) + "\n")
    return path


def sample(run_tcl, path, count):
    return tcl_value(run_tcl, f"sine::sample_bits {path} bit_level {START} {count}", "sine.tcl").split()


def test_third_harmonic_of_known_level(run_tcl):
    signal = 0.5 + tone(0.25, CYCLES)
    assert harmonic(run_tcl, signal + tone(0.25e-3, 3 * CYCLES, 0.7)) == pytest.approx(-60.0, abs=0.05)
    assert harmonic(run_tcl, signal + tone(0.5e-3, 3 * CYCLES, 0.7)) == pytest.approx(-53.98, abs=0.05)


def test_second_harmonic_is_not_the_third(run_tcl):
    samples = 0.5 + tone(0.25, CYCLES) + tone(2.5e-3, 2 * CYCLES) + tone(2.5e-5, 3 * CYCLES)
    assert harmonic(run_tcl, samples) == pytest.approx(-80.0, abs=0.1)
    assert harmonic(run_tcl, samples, order=2) == pytest.approx(-40.0, abs=0.05)


def test_harmonic_outside_the_band_fails(run_tcl):
    samples = tcl_list(0.5 + tone(0.25, 11))
    assert tcl_fails(run_tcl, f"sine::harmonic_dbc {samples} 11 64 3", "sine.tcl")
    assert tcl_fails(run_tcl, f"sine::harmonic_dbc {samples} 11 64 1", "sine.tcl")


def test_fit_of_known_sine(run_tcl):
    samples = 0.4 + tone(0.2, CYCLES, 1.1)
    mean, amplitude = map(float, tcl_value(run_tcl, f"sine::fit {tcl_list(samples)} {CYCLES}", "sine.tcl").split())
    assert mean == pytest.approx(0.4, abs=1e-9)
    assert amplitude == pytest.approx(0.2, abs=1e-9)


def test_bits_are_read_once_a_period_after_the_falling_edge(run_tcl, tmp_path):
    bits = np.random.default_rng(2).integers(0, 2, 64)
    path = waveform(tmp_path / "sine.txt", bits)
    assert sample(run_tcl, path, 64) == [str(bit) for bit in bits]


def test_threshold_follows_the_clock_level(run_tcl, tmp_path):
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0] * 4)
    path = waveform(tmp_path / "sine.txt", bits, vdd=1.62)
    assert sample(run_tcl, path, len(bits)) == [str(bit) for bit in bits]


def test_short_waveform_fails(run_tcl, tmp_path):
    path = waveform(tmp_path / "sine.txt", np.ones(16, dtype=int), extra=0)
    assert tcl_fails(run_tcl, f"sine::sample_bits {path} bit_level {START} 32", "sine.tcl")


def test_missing_column_fails(run_tcl, tmp_path):
    path = waveform(tmp_path / "sine.txt", np.ones(16, dtype=int))
    assert tcl_fails(run_tcl, f"sine::sample_bits {path} bit {START} 16", "sine.tcl")
    assert tcl_fails(run_tcl, f"sine::sample_bits {tmp_path / 'absent.txt'} bit_level {START} 16", "sine.tcl")


def test_garbled_row_fails(run_tcl, tmp_path):
    path = waveform(tmp_path / "sine.txt", np.ones(16, dtype=int))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert tcl_fails(run_tcl, f"sine::sample_bits {path} bit_level {START} 16", "sine.tcl")


def test_record_parameters_come_from_the_deck(run_tcl, tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param vdd=1.8\n.param start=10.5u\n.param periods=4096\n.param cycles=5\n.end\n")
    values = tcl_value(run_tcl, f"sine::record_parameters {deck}", "sine.tcl").split()
    found = dict(zip(values[::2], values[1::2]))
    assert float(found["start"]) == pytest.approx(10.5e-6)
    assert found["periods"] == "4096"
    assert found["cycles"] == "5"
    deck.write_text("title\n.param start=10.5u\n.param periods=4096\n.end\n")
    assert tcl_fails(run_tcl, f"sine::record_parameters {deck}", "sine.tcl")


def test_page_from_a_run_folder(tmp_path):
    bits = modulate(0.5 + tone(0.25, CYCLES))
    folder = tmp_path / "run"
    folder.mkdir()
    waveform(folder / "sine.txt", bits)
    (folder / "run.sp").write_text(".param start=10.5u\n.param periods=4096\n.param cycles=5\n")
    (folder / "run.log").write_text("t_valid_us = 10.4\ntrim_code = 9\ny1_pp_mv = 300\ny2_pp_mv = 500\npower_mw = 0.85\n")
    page = tmp_path / "sine.md"
    done = subprocess.run(["tclsh", str(ROOT / "scripts" / "sine.tcl"), str(folder), str(page), "signoff sim x", "74.48"],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert (folder / "bits.txt").read_text().split() == [str(bit) for bit in bits]
    assert float(values["ones_density"]) == pytest.approx(bits.mean(), abs=1e-9)
    assert float(values["amplitude_fs"]) == pytest.approx(0.25, abs=0.01)
    assert values["trim_code"] == "9"
    text = page.read_text()
    assert "| Trim code | 9 |" in text
    assert f"| SNDR | {float(values['sndr_db']):.2f} dB |" in text


def test_run_folder_without_trim_code_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    waveform(folder / "sine.txt", modulate(0.5 + tone(0.25, CYCLES)))
    (folder / "run.sp").write_text(".param start=10.5u\n.param periods=4096\n.param cycles=5\n")
    (folder / "run.log").write_text("t_valid_us = 10.4\ny1_pp_mv = 300\ny2_pp_mv = 500\npower_mw = 0.85\n")
    done = subprocess.run(["tclsh", str(ROOT / "scripts" / "sine.tcl"), str(folder), str(tmp_path / "sine.md"), "x", "74.48"],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert done.returncode != 0
