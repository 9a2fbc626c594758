import pytest

from conftest import tcl_fails, tcl_value

from test_model import CASES, constant, bench  # noqa: F401  (bench is a fixture)


def value(run_tcl, expression):
    return float(tcl_value(run_tcl, expression, "agree.tcl"))


def fails(run_tcl, expression):
    return tcl_fails(run_tcl, expression, "agree.tcl")


def test_word_difference_in_percent_of_full_scale(run_tcl):
    # 41 codes of 4096 is 1.0%
    assert value(run_tcl, "agree::word_difference_pct 1270 1229") == pytest.approx(1.000977, rel=1e-5)
    assert value(run_tcl, "agree::word_difference_pct 1229 1270") == pytest.approx(1.000977, rel=1e-5)
    assert value(run_tcl, "agree::word_difference_pct 2048 2048") == 0


@pytest.mark.parametrize("words", ["1229 x", "4097 1229", "-1 1229", "1229.5 1229", "{} 1229"])
def test_word_difference_fails_on_a_garbled_word(run_tcl, words):
    assert fails(run_tcl, f"agree::word_difference_pct {words}")


def test_swing_difference_takes_the_worse_integrator(run_tcl):
    # y1 10% apart and y2 25% apart, then the other way round
    assert value(run_tcl, "agree::swing_difference_pct 110 100 300 400") == pytest.approx(25.0)
    assert value(run_tcl, "agree::swing_difference_pct 75 100 440 400") == pytest.approx(25.0)
    # a model swing twice the transistors' is 100% apart, half of it 50%
    assert value(run_tcl, "agree::swing_difference_pct 200 100 400 400") == pytest.approx(100.0)
    assert value(run_tcl, "agree::swing_difference_pct 50 100 400 400") == pytest.approx(50.0)


@pytest.mark.parametrize("swings", ["100 0 400 400", "100 100 x 400", "-5 100 400 400", "100 100 400"])
def test_swing_difference_fails_on_a_garbled_swing(run_tcl, swings):
    assert fails(run_tcl, f"agree::swing_difference_pct {swings}")


def test_model_swings_follow_the_input(bench):  # noqa: F811
    # at mid scale y1 swings less than near the ends of the range, where the bit stream has long runs
    failed, middle = constant(bench, CASES / "nominal.parameters", 0.5)
    assert not failed
    failed, low = constant(bench, CASES / "nominal.parameters", 0.1)
    assert not failed
    assert 20 < middle["y1_pp_mv"] < 200
    assert 100 < middle["y2_pp_mv"] < 1000
    assert low["y1_pp_mv"] > middle["y1_pp_mv"]
