import re
import shutil
import subprocess

import pytest

from conftest import ROOT

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def growth(tau, start):
    return f"min(1e-4*exp((time-{start})/{tau}), 1)"


def measure(tmp_path, source, first="5n", second="55n", signal="abs(v(out))"):
    lines = [
        "regeneration test",
        f"bout out 0 v = {source}",
        "rout out 0 1k",
        ".control",
        "tran 10p 100n",
        "let regeneration_wanted = 1",
        f"let regeneration_signal = {signal}" if signal else "",
        f"let regeneration_first = {first}",
        f"let regeneration_second = {second}",
        ".endc",
        f".include {ROOT / 'benches' / 'regeneration.inc'}",
        ".control",
        'echo "regeneration_ns = $&regeneration_ns"',
        ".endc",
        ".end",
        "",
    ]
    (tmp_path / "deck.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    found = re.findall(r"^regeneration_ns = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE)
    return done.returncode, float(found[-1]) if found else None, done.stdout


def two_decisions(first, second):
    return f"time < 50n ? {growth(first, '5n')} : {growth(second, '55n')}"


@pytest.mark.parametrize("tau", [1, 2])
def test_an_exponential_gives_its_time_constant(tmp_path, tau):
    code, value, out = measure(tmp_path, two_decisions(f"{tau}n", f"{tau}n"))
    assert code == 0, out
    assert value == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("first, second", [("1n", "2n"), ("2n", "1n")])
def test_the_slower_of_two_decisions_is_taken(tmp_path, first, second):
    code, value, out = measure(tmp_path, two_decisions(first, second))
    assert code == 0, out
    assert value == pytest.approx(2, rel=0.01)


def test_growth_before_the_start_is_not_measured(tmp_path):
    source = f"time < 30n ? {growth('3n', '5n')} : {two_decisions('1n', '1.5n')}"
    code, value, out = measure(tmp_path, source, first="30n")
    assert code == 0, out
    assert value == pytest.approx(1.5, rel=0.01)


@pytest.mark.parametrize("source", [
    f"time < 50n ? 1e-3 + 1e-2*(time - 5n)/5n : {growth('1n', '55n')}",
    "1e-3",
    f"min({two_decisions('1n', '1n')}, 50m)",
])
def test_a_linear_flat_or_short_signal_fails(tmp_path, source):
    code, value, out = measure(tmp_path, source)
    assert code != 0
    assert "error:" in out
    assert value is None


def test_a_missing_signal_gives_no_figure(tmp_path):
    code, value, _ = measure(tmp_path, two_decisions("1n", "1n"), signal=None)
    assert value is None
