import pytest

from conftest import tcl_fails, tcl_value


def error(run_tcl, word, input_ua):
    return float(tcl_value(run_tcl, f"transfer::error_pct {word} {input_ua}", "model_transfer.tcl"))


def test_error_in_percent_of_full_scale_with_its_sign(run_tcl):
    assert error(run_tcl, 2048, 0.5) == pytest.approx(0.0)
    assert error(run_tcl, 2089, 0.5) == pytest.approx(1.001, abs=1e-3)
    assert error(run_tcl, 1007, 0.25) == pytest.approx(-0.415, abs=1e-3)


def test_a_word_that_is_not_whole_fails(run_tcl):
    assert tcl_fails(run_tcl, "transfer::error_pct 2048.5 0.5", "model_transfer.tcl")
    assert tcl_fails(run_tcl, "transfer::error_pct {} 0.5", "model_transfer.tcl")
