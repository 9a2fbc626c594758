import pathlib
import shutil
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402


def test_wake_events_known_answers():
    events = plots.wake_events(plots.numbers(CASES / "wake.txt", plots.WAKE_COLUMNS))
    assert events["t_enable"] == pytest.approx(20e-9)
    assert events["t_valid"] == pytest.approx(50e-9)
    assert events["t_word"] == pytest.approx(80e-9)
    assert events["code"] == 9
    assert events["word"] == 2053


def test_wake_plot_is_written(tmp_path):
    shutil.copy(CASES / "wake.txt", tmp_path / "wake.txt")
    output = tmp_path / "wake.png"
    assert plots.main(["wake", str(tmp_path), str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_transfer_error_known_answers():
    curves = plots.transfer_error(CASES / "transfer.csv")
    assert sorted(curves) == ["slow", "tt"]
    current, error = curves["tt"]
    assert list(current) == [125, 500, 875]
    assert error[0] == pytest.approx(0)
    assert error[1] == pytest.approx(0.244140625)
    assert error[2] == pytest.approx(-0.09765625)
    current, error = curves["slow"]
    assert list(current) == [500]
    assert error[0] == pytest.approx(-0.48828125)


def test_transfer_plot_is_written(tmp_path):
    output = tmp_path / "transfer.png"
    assert plots.main(["transfer", str(CASES / "transfer.csv"), str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_sine_at_half_scale_reads_minus_6_dbfs():
    count = 4096
    index = numpy.arange(count)
    sequence = 0.5 + 0.25 * numpy.sin(2 * numpy.pi * 37 * index / count)
    frequency, level = plots.spectrum(sequence)
    peak = numpy.argmax(level)
    assert frequency[peak] == pytest.approx(37 * 8e6 / count)
    assert level[peak] == pytest.approx(-6.02, abs=0.05)


def test_bit_record_spectrum():
    frequency, level = plots.spectrum(plots.bits(CASES / "bits.txt"))
    peak = numpy.argmax(level)
    assert frequency[peak] == pytest.approx(37 * 8e6 / 4096)
    assert level[peak] == pytest.approx(-6.02, abs=0.3)


@pytest.mark.parametrize("old, new", [
    ("strobe_level", "strobe"),
    ("2.0530000000e+03", "2.05x0000000e+03"),
    ("  7.0000000000e-01", ""),
])
def test_garbled_wake_record_fails(tmp_path, old, new):
    text = (CASES / "wake.txt").read_text()
    assert old in text
    (tmp_path / "wake.txt").write_text(text.replace(old, new, 1))
    assert plots.main(["wake", str(tmp_path), str(tmp_path / "wake.png")]) == 1
    assert not (tmp_path / "wake.png").exists()


def test_missing_records_fail(tmp_path):
    assert plots.main(["wake", str(tmp_path), str(tmp_path / "wake.png")]) == 1
    assert plots.main(["spectrum", str(tmp_path / "bits.txt"), str(tmp_path / "spectrum.png")]) == 1
    assert plots.main(["transfer", str(tmp_path / "transfer.csv"), str(tmp_path / "transfer.png")]) == 1


def test_garbled_bit_record_fails(tmp_path):
    lines = (CASES / "bits.txt").read_text().splitlines()
    lines[100] = "0.5"
    (tmp_path / "bits.txt").write_text("\n".join(lines))
    with pytest.raises(plots.RecordError):
        plots.bits(tmp_path / "bits.txt")


def test_short_bit_record_fails(tmp_path):
    (tmp_path / "bits.txt").write_text("1\n0\n" * 10)
    with pytest.raises(plots.RecordError):
        plots.bits(tmp_path / "bits.txt")


@pytest.mark.parametrize("text", [
    "corner,input_ua,word\ntt,0.125,512\ntt,0.5\n",
    "corner,input_ua,word\ntt,0.125,x\n",
    "corner,input_na,word\ntt,125,512\n",
    "corner,input_ua,word\n",
])
def test_garbled_transfer_record_fails(tmp_path, text):
    (tmp_path / "transfer.csv").write_text(text)
    with pytest.raises(plots.RecordError):
        plots.transfer_error(tmp_path / "transfer.csv")
