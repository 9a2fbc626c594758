import pathlib
import shutil

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def values(run_tcl, name, key):
    script = f"set handle [open {CASES / name}]\nputs [ngspice::figure [ngspice::values [read $handle]] {key}]\n"
    return run_tcl(script, "ngspice.tcl")


def test_reads_the_last_value_of_a_name(run_tcl):
    code, out, err = values(run_tcl, "ngspice_values.log", "trim_code")
    assert code == 0, err
    assert float(out) == 9.0
    code, out, err = values(run_tcl, "ngspice_values.log", "slope_low")
    assert float(out) == pytest.approx(4.1e5)


def test_names_are_read_without_case(run_tcl):
    code, out, _ = values(run_tcl, "ngspice_values.log", "y1_start")
    assert code == 0 and float(out) == pytest.approx(0.7012)


@pytest.mark.parametrize("key", ["missing_figure", "garbled", "not_a_number", "infinite"])
def test_a_missing_or_garbled_figure_fails(run_tcl, key):
    code, _, err = values(run_tcl, "ngspice_values.log", key)
    assert code != 0
    assert key in err


@pytest.mark.parametrize("name", ["ngspice_error.log", "ngspice_failed_measure.log", "ngspice_cosim_ports.log"])
def test_a_log_that_reports_a_fault_fails(run_tcl, name):
    code, _, err = run_tcl(f"set handle [open {CASES / name}]\nngspice::check [read $handle] case\n", "ngspice.tcl")
    assert code != 0, name


def test_a_clean_log_passes(run_tcl):
    code, _, err = run_tcl(f"set handle [open {CASES / 'ngspice_values.log'}]\nngspice::check [read $handle] case\n", "ngspice.tcl")
    assert code == 0, err


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_simulates_a_divider_with_known_answer(run_tcl, tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(".subckt divider top bottom middle\nr1 top middle 1k\nr2 middle bottom 3k\n.ends\n")
    deck = tmp_path / "deck.sp"
    (tmp_path / "part.inc").write_text("x1 supply 0 middle divider\n")
    deck.write_text(f"divider\n.include $ROOT/part.inc\nvsupply supply 0 {{vdd}}\n.control\nop\nlet middle = v(middle)\necho \"middle = $&middle\"\n.endc\n")
    script = (f"set text [ngspice::simulate divider {deck} {tmp_path} {tmp_path} {tmp_path / 'header.spice'} {tmp_path / 'cells.spice'}]\n"
              "puts [ngspice::figure [ngspice::values $text] middle]\n")
    code, out, err = run_tcl(script, "ngspice.tcl")
    assert code == 0, err
    assert float(out) == pytest.approx(1.35, rel=1e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_a_deck_that_ngspice_rejects_fails(run_tcl, tmp_path):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("broken\nr1 a 0 1k\nx1 a b nosuchcell\n.control\nop\n.endc\n")
    script = f"ngspice::simulate broken {deck} {tmp_path} {tmp_path} {tmp_path / 'header.spice'} {tmp_path / 'cells.spice'}\n"
    code, _, err = run_tcl(script, "ngspice.tcl")
    assert code != 0


def test_the_cosimulation_image_is_linked_once(run_tcl, tmp_path):
    image = tmp_path / "Image"
    image.write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text(f'title\n.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/Image"]\n')
    code, out, err = run_tcl(f"puts [ngspice::body {deck} {tmp_path} {tmp_path}]\n", "ngspice.tcl")
    assert code == 0, err
    assert 'sim_args=["./cosim_image"]' in out
    assert (tmp_path / "cosim_image").resolve() == image
    assert len(list(tmp_path.glob("cosim_*"))) == 1
