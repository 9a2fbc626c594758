import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "convergence"


def run(*logs, corner="slow"):
    return subprocess.run(["tclsh", str(ROOT / "scripts" / "convergence.tcl"), corner, *map(str, logs)],
                          capture_output=True, text=True, timeout=60)


def test_reads_both_figures_and_their_difference():
    done = run(CASES / "bench.log", CASES / "fine.log")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == ("slow: hysteresis 1.75 uV at the bench's step, 2.50 uV at half the step "
                                   "with reltol 1e-5, 0.75 uV apart, converged")


@pytest.mark.parametrize("bench, fine", [(1.0, 2.5), (2.5, 1.0)])
def test_more_than_one_microvolt_apart_is_not_converged(run_tcl, bench, fine):
    code, out, err = run_tcl(f"puts [convergence::line fast {bench} {fine}]\n", "convergence.tcl")
    assert code == 0, err
    assert out.endswith("1.50 uV apart, not converged} 0")


def test_just_within_one_microvolt_is_converged(run_tcl):
    code, out, err = run_tcl("puts [convergence::line tt 3.0 2.0]\n", "convergence.tcl")
    assert code == 0, err
    assert out.endswith("1.00 uV apart, converged} 1")


def test_not_converged_fails_after_printing(tmp_path):
    far = tmp_path / "far.log"
    far.write_text("hysteresis_uv = 6.0\n")
    done = run(CASES / "bench.log", far)
    assert done.returncode == 1
    assert "4.25 uV apart, not converged" in done.stdout


@pytest.mark.parametrize("name", ["garbled.log", "error.log", "missing.log"])
def test_garbled_failed_or_missing_log_fails(name):
    done = run(CASES / "bench.log", CASES / name)
    assert done.returncode == 1
    assert "convergence:" in done.stderr


def test_log_without_the_figure_fails(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("offset_uv = 3.0\n")
    done = run(empty, CASES / "fine.log")
    assert done.returncode == 1
    assert "hysteresis_uv" in done.stderr


def test_wrong_argument_count_fails():
    assert run(CASES / "bench.log").returncode == 1
