import subprocess

import pytest

from conftest import ROOT, tcl_fails, tcl_value

CASES = ROOT / "tests" / "cases" / "model"
SOURCES = ["rtl/furca_ctrl.sv", "rtl/furca_sinc2.sv", "rtl/furca_logic.sv", "model/furca_model.sv",
           "model/furca_model_top.sv", "model/furca_model_bench.sv"]


def value(run_tcl, expression):
    return float(tcl_value(run_tcl, expression, "model.tcl"))


def fails(run_tcl, expression):
    return tcl_fails(run_tcl, expression, "model.tcl")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "furca_model_bench"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], cwd=ROOT, check=True, timeout=120)
    return image


def run_bench(bench, parameters, *arguments):
    record = bench.parent / "record.txt"
    done = subprocess.run(["vvp", "-n", str(bench), f"+parameters={parameters}", f"+record={record}", *arguments],
                          capture_output=True, text=True, timeout=300)
    values = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, number = line.split(" = ")
            values[name] = float(number)
    failed = done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    return failed, values


def constant(bench, parameters, input_ua):
    return run_bench(bench, parameters, f"+offset_ua={input_ua}", "+amplitude_ua=0", "+periods=384")


# measurements of the model bench

def test_coefficients_go_to_code_seven(run_tcl):
    # a larger code has the larger capacitor and the smaller coefficient
    assert value(run_tcl, "model::at_code_seven 45.0 12") == pytest.approx(45.0 * 1.12)
    assert value(run_tcl, "model::at_code_seven 55.0 2") == pytest.approx(55.0 * 0.88)
    assert value(run_tcl, "model::at_code_seven 50.0 7") == pytest.approx(50.0)


@pytest.mark.parametrize("code", ["16", "-1", "x"])
def test_code_outside_the_bank_fails(run_tcl, code):
    assert fails(run_tcl, f"model::at_code_seven 50.0 {code}")


def test_b_is_the_step_between_the_two_bits(run_tcl):
    # 1.6 uA on 1 pF is 1.6 V/us, 200 mV a period
    assert value(run_tcl, "model::b_mv 0.8e6 -0.8e6 125e-9") == pytest.approx(200.0)
    assert value(run_tcl, "model::b_mv -0.8e6 0.8e6 125e-9") == pytest.approx(-200.0)
    assert value(run_tcl, "model::b_mv 0.9e6 -0.7e6 125e-9") == pytest.approx(200.0)


def test_g_from_the_resonance_peak(run_tcl):
    # g = 8e-4 puts the peak at sqrt(8e-4)/(2 pi 125 ns) = 36.01 kHz
    assert value(run_tcl, "model::g_from_peak 36.01 125e-9") == pytest.approx(8e-4, rel=1e-3)
    assert value(run_tcl, "model::g_from_peak 72.02 125e-9") == pytest.approx(32e-4, rel=1e-3)


@pytest.mark.parametrize("peak", ["0", "-36"])
def test_g_needs_a_positive_peak(run_tcl, peak):
    assert fails(run_tcl, f"model::g_from_peak {peak} 125e-9")


def test_pole_between_the_two_codes(run_tcl):
    assert value(run_tcl, "model::pole_mhz 0 40 70") == pytest.approx(40.0)
    assert value(run_tcl, "model::pole_mhz 15 40 70") == pytest.approx(70.0)
    assert value(run_tcl, "model::pole_mhz 5 70 40") == pytest.approx(60.0)


def test_pole_needs_positive_crossovers(run_tcl):
    assert fails(run_tcl, "model::pole_mhz 7 0 40")


DELAYS = "{0.61e-9 0.52e-9 0.6e-9 0.51e-9 0.59e-9 0.5e-9 0.58e-9 0.49e-9 0.57e-9 0.48e-9}"


def test_delay_table_sorted_by_input_in_ps(run_tcl):
    table = tcl_value(run_tcl, f"lindex [model::delay_table {DELAYS}] 0", "model.tcl")
    rows = [row.split() for row in table.strip("{}").split("} {")]
    inputs = [float(row[0]) for row in rows]
    delays = [float(row[1]) for row in rows]
    assert inputs == [-100000, -10000, -1000, -100, -10, 10, 100, 1000, 10000, 100000]
    assert delays == pytest.approx([570, 580, 590, 600, 610, 520, 510, 500, 490, 480])


def test_delay_table_leaves_out_unresolved_cases(run_tcl):
    delays = "{150e-9 140e-9 0.6e-9 0.51e-9 0.59e-9 0.5e-9 0.58e-9 0.49e-9 0.57e-9 0.48e-9}"
    assert value(run_tcl, f"lindex [model::delay_table {delays}] 1") == 2
    table = tcl_value(run_tcl, f"lindex [model::delay_table {delays}] 0", "model.tcl")
    assert "-10 " not in table and "{10 " not in table


@pytest.mark.parametrize("delays", [
    "{150e-9 0.52e-9 150e-9 0.51e-9 150e-9 0.5e-9 150e-9 0.49e-9 150e-9 0.48e-9}",
    "{0.61e-9 0.52e-9 0.6e-9}",
    "{0.61e-9 0.52e-9 0.6e-9 0.51e-9 0.59e-9 x 0.58e-9 0.49e-9 0.57e-9 0.48e-9}",
    "{0.61e-9 -0.52e-9 0.6e-9 0.51e-9 0.59e-9 0.5e-9 0.58e-9 0.49e-9 0.57e-9 0.48e-9}",
])
def test_delay_table_fails_on_a_missing_sign_or_a_garbled_delay(run_tcl, delays):
    assert fails(run_tcl, f"model::delay_table {delays}")


def test_parameter_text_reads_back(run_tcl):
    text = tcl_value(run_tcl, "model::parameter_text {k1_mv 50.1 c 1.05} {{-10 600.0} {10 590.0}} {a run}", "model.tcl")
    assert text.splitlines() == ["# a run", "k1_mv 50.1", "c 1.05", "delay -10 600.000", "delay 10 590.000"]


# the model in Icarus

def test_constant_input_gives_its_share_of_full_scale(bench):
    for input_ua, word in [(0.5, 2048), (0.25, 1024), (0.75, 3072)]:
        failed, values = constant(bench, CASES / "nominal.parameters", input_ua)
        assert not failed
        assert values["model_trim_code"] == 7
        assert values["word2"] == pytest.approx(word, abs=8)


def test_charge_lost_per_one_raises_the_word(bench, tmp_path):
    # 1.25 ns lost per one is 1% of each one's charge
    parameters = tmp_path / "lossy.parameters"
    parameters.write_text((CASES / "nominal.parameters").read_text().replace("one_error_ps 0", "one_error_ps -1250"))
    _, nominal = constant(bench, CASES / "nominal.parameters", 0.5)
    failed, lossy = constant(bench, parameters, 0.5)
    assert not failed
    assert lossy["word2"] - nominal["word2"] == pytest.approx(2048 * 0.0101, abs=8)


@pytest.mark.parametrize("name, code", [("low_k1", 3), ("nominal", 7), ("high_k1", 11)])
def test_calibration_follows_k1(bench, name, code):
    failed, values = constant(bench, CASES / f"{name}.parameters", 0.5)
    assert not failed
    assert values["model_trim_code"] == code


def test_calibration_moves_with_its_offset(bench, tmp_path):
    # a trip point 30 mV above vcal ends the ramp 30 mV early, which a larger code answers
    parameters = tmp_path / "offset.parameters"
    parameters.write_text((CASES / "nominal.parameters").read_text()
                          .replace("calibration_offset_mv 0", "calibration_offset_mv 30"))
    failed, values = constant(bench, parameters, 0.5)
    assert not failed
    assert values["model_trim_code"] == 10


@pytest.mark.parametrize("name", ["unknown_name", "garbled_value", "short_delay", "one_sign", "absent"])
def test_a_bad_parameter_file_stops_the_model(bench, name):
    failed, values = constant(bench, CASES / f"{name}.parameters", 0.5)
    assert failed
    assert "word1" not in values
