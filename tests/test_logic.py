from functools import partial

import pytest

from conftest import ROOT, tcl_fails, tcl_value


value = partial(tcl_value, script="logic.tcl")
fails = partial(tcl_fails, script="logic.tcl")

CASES = ROOT / "tests" / "cases" / "logic"


def text(name):
    return f"[read [open {CASES / name}]]"


def summary(bench, reset, lint="lint_clean.log"):
    return f"logic::summary {text(bench)} {text(reset)} {text(lint)}"


def test_passing_run(run_tcl):
    assert value(run_tcl, summary("bench_passed.log", "reset_passed.log")) == \
        "failures 0 unknown_outputs 0 checks 50869 reset_samples 372905"


def test_failures_and_unknown_outputs_from_their_own_logs(run_tcl):
    assert value(run_tcl, summary("bench_failed.log", "reset_unknown.log")) == \
        "failures 732 unknown_outputs 179024 checks 50869 reset_samples 372905"


def test_failed_bench_with_a_clean_reset_test(run_tcl):
    assert value(run_tcl, summary("bench_failed.log", "reset_passed.log")).startswith("failures 732 unknown_outputs 0 ")


def test_clean_bench_with_unknown_outputs(run_tcl):
    assert value(run_tcl, summary("bench_passed.log", "reset_unknown.log")).startswith("failures 0 unknown_outputs 179024 ")


@pytest.mark.parametrize("log", ["bench_crashed.log", "bench_garbled.log", "bench_twice.log", "bench_no_checks.log",
                                 "reset_passed.log"])
def test_bench_log_that_cannot_be_read_fails(run_tcl, log):
    assert fails(run_tcl, summary(log, "reset_passed.log"))


@pytest.mark.parametrize("log", ["reset_no_samples.log", "bench_passed.log"])
def test_reset_log_that_cannot_be_read_fails(run_tcl, log):
    assert fails(run_tcl, summary("bench_passed.log", log))


@pytest.mark.parametrize("log", ["lint_warning.log", "lint_empty.log"])
def test_lint_warning_or_missing_report_fails(run_tcl, log):
    assert fails(run_tcl, summary("bench_passed.log", "reset_passed.log", log))


def test_count_takes_the_whole_name(run_tcl):
    assert value(run_tcl, 'logic::count "reset_checks = 5\nchecks = 12\n" checks') == "12"


def test_run_returns_the_output(run_tcl, tmp_path):
    assert value(run_tcl, f"logic::run {tmp_path / 'echo.log'} echo checks = 3") == "checks = 3"


@pytest.mark.parametrize("command", ["sh -c {exit 3}", "no_such_simulator -n bench"])
def test_run_of_a_failing_or_missing_program_fails(run_tcl, tmp_path, command):
    assert fails(run_tcl, f"logic::run {tmp_path / 'failed.log'} {command}")
