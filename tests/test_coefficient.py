from functools import partial

import pytest

from conftest import tcl_fails, tcl_value


value = partial(tcl_value, script="coefficient.tcl")
fails = partial(tcl_fails, script="coefficient.tcl")


def test_k1_is_one_period_of_an_eight_period_ramp(run_tcl):
    assert float(value(run_tcl, "coefficient::k1_mv 0.70 0.30")) == pytest.approx(50.0)
    assert float(value(run_tcl, "coefficient::k1_mv 0.70 0.50")) == pytest.approx(25.0)


def test_k1_keeps_the_sign_of_the_ramp(run_tcl):
    assert float(value(run_tcl, "coefficient::k1_mv 0.30 0.70")) == pytest.approx(-50.0)


def test_k2_from_two_slopes(run_tcl):
    # 25 mV below vcm moves y2 by 2 * 25 mV a period when T/(R2 C2) is 2
    assert float(value(run_tcl, "coefficient::k2 0.0 0.4e6 0.700 0.675 125e-9")) == pytest.approx(2.0)
    assert float(value(run_tcl, "coefficient::k2 0.1e6 0.3e6 0.700 0.675 125e-9")) == pytest.approx(1.0)


def test_k2_cancels_a_common_slope_and_keeps_its_sign(run_tcl):
    assert float(value(run_tcl, "coefficient::k2 -0.2e6 0.2e6 0.700 0.675 125e-9")) == pytest.approx(2.0)
    assert float(value(run_tcl, "coefficient::k2 0.4e6 0.0 0.700 0.675 125e-9")) == pytest.approx(-2.0)


def test_k2_needs_two_input_levels(run_tcl):
    assert fails(run_tcl, "coefficient::k2 0.0 0.4e6 0.7 0.7 125e-9")


def test_error_is_absolute_on_either_side(run_tcl):
    assert float(value(run_tcl, "coefficient::error_pct 52.5 50")) == pytest.approx(5.0)
    assert float(value(run_tcl, "coefficient::error_pct 47.5 50")) == pytest.approx(5.0)
    assert float(value(run_tcl, "coefficient::error_pct 1.9 2")) == pytest.approx(5.0)


def test_code_bits_least_significant_first(run_tcl):
    assert value(run_tcl, "coefficient::bits 9 trimmed") == "trimmed_0 1 trimmed_1 0 trimmed_2 0 trimmed_3 1"
    assert value(run_tcl, "coefficient::bits 6 nominal") == "nominal_0 0 nominal_1 1 nominal_2 1 nominal_3 0"


@pytest.mark.parametrize("code", ["16", "-1", "7.5", "seven", "{}"])
def test_code_outside_the_bank_fails(run_tcl, code):
    assert fails(run_tcl, f"coefficient::bits {code} trimmed")


def test_c_is_half_the_direct_step_in_units_of_k1(run_tcl):
    # 100 kOhm times 1 uA is 100 mV, half of it is one nominal k1
    assert float(value(run_tcl, "coefficient::c 0.800 0.700")) == pytest.approx(1.0)
    assert float(value(run_tcl, "coefficient::c 0.755 0.700")) == pytest.approx(0.55)


def test_c_keeps_the_sign_of_the_step(run_tcl):
    assert float(value(run_tcl, "coefficient::c 0.700 0.800")) == pytest.approx(-1.0)


@pytest.mark.parametrize("steered", ["", "nan", "0.8V"])
def test_c_needs_two_numbers(run_tcl, steered):
    assert fails(run_tcl, f"coefficient::c {{{steered}}} 0.7")


def terms(ota=1.0, injection=0.5, tap=-0.25, trip=2.0, shift=3.0):
    return (f"[dict create ota_offset_mv {ota} injection_mv {injection} tap_error_mv {tap} "
            f"trip_offset_mv {trip} step_shift_mv {shift}]")


def threshold(run_tcl, step, **changes):
    return float(value(run_tcl, f"coefficient::threshold_error_mv {terms(**changes)} {step}"))


def test_threshold_error_adds_the_start_and_takes_off_the_trip(run_tcl):
    assert threshold(run_tcl, "first") == pytest.approx(-0.75)
    assert threshold(run_tcl, "first", trip=-2.0) == pytest.approx(3.25)
    assert threshold(run_tcl, "first", ota=-3.0, tap=0.25) == pytest.approx(-4.25)


def test_later_steps_take_the_shift(run_tcl):
    assert threshold(run_tcl, "later") == pytest.approx(2.25)
    assert threshold(run_tcl, "later", shift=-3.0) == pytest.approx(-3.75)
    assert float(value(run_tcl, f"coefficient::threshold_error_mv {terms()}")) == pytest.approx(2.25)


def test_first_step_leaves_out_the_shift(run_tcl):
    assert threshold(run_tcl, "first", shift=-7.0) == pytest.approx(-0.75)


def test_unknown_step_fails(run_tcl):
    assert fails(run_tcl, f"coefficient::threshold_error_mv {terms()} second")


@pytest.mark.parametrize("name", ["ota_offset_mv", "injection_mv", "tap_error_mv", "trip_offset_mv", "step_shift_mv"])
def test_threshold_error_needs_every_term(run_tcl, name):
    assert fails(run_tcl, f"coefficient::threshold_error_mv [dict remove {terms()} {name}]")


def test_threshold_error_needs_numbers(run_tcl):
    assert fails(run_tcl, "coefficient::threshold_error_mv " + terms(trip="2.0mV"))


def parts(run_tcl, setting):
    return run_tcl(f"{setting}\nputs [coefficient::parts]\n", "coefficient.tcl")


def test_parts_default_to_the_coefficients(run_tcl):
    code, out, err = parts(run_tcl, "unset -nocomplain env(COEFFICIENT_PARTS)")
    assert code == 0, err
    assert out == "coefficients"


def test_parts_name_the_terms(run_tcl):
    code, out, err = parts(run_tcl, "set env(COEFFICIENT_PARTS) {coefficients terms}")
    assert code == 0, err
    assert out == "coefficients terms"


@pytest.mark.parametrize("setting", ["terms offsets", "term", "{}"])
def test_unknown_or_no_part_fails(run_tcl, setting):
    code, _, _ = parts(run_tcl, f"set env(COEFFICIENT_PARTS) {setting}")
    assert code != 0
