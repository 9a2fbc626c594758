from functools import partial

from conftest import ROOT, tcl_fails, tcl_value

CASES = ROOT / "tests" / "cases"

value = partial(tcl_value, script="tables.tcl")
fails = partial(tcl_fails, script="tables.tcl")


def test_values_known_answer(run_tcl):
    rows = f"tables::values [tables::read_file {CASES / 'crossings_values.csv'}]"
    assert value(run_tcl, f"llength [{rows}]") == "6"
    assert value(run_tcl, f"join [lindex [{rows}] 0] |") == "int1_stability|fast_low_supply|64.2|deg|schematic"
    assert value(run_tcl, f"join [lindex [{rows}] 4] |") == "powerdown_current|slow_cold_passives_low temp=85|0.85|uA|schematic"


def test_values_accept_every_number_form(run_tcl):
    text = "row,where,value,unit,netlist\\na,tt,-1.5e-3,V,schematic\\nb,tt,.5,V,schematic\\nc,tt,+7.,V,schematic"
    assert value(run_tcl, f'join [lmap row [tables::values "{text}"] {{lindex $row 2}}] |') == "-1.5e-3|.5|+7."


def test_split_csv_keeps_quoted_commas_and_quotes(run_tcl):
    assert value(run_tcl, 'join [tables::split_csv {a,"b,c","d""e",}] |') == 'a|b,c|d"e|'
    assert fails(run_tcl, 'tables::split_csv {a,"b}')


def test_garbled_values_fail(run_tcl):
    assert fails(run_tcl, 'tables::values "row,where,value,unit,netlist\\ngain_500n,tt,n/a,%,schematic"')
    assert fails(run_tcl, 'tables::values "row,where,value,unit,netlist\\ngain_500n,tt,1.2.3,%,schematic"')
    assert fails(run_tcl, 'tables::values "row,where,value,unit\\ngain_500n,tt,0.1,%"')
    assert fails(run_tcl, 'tables::values "row,where,value,unit,netlist\\ngain_500n,tt,0.1,%"')


def test_values_without_a_figure_fail(run_tcl):
    assert fails(run_tcl, 'tables::values ""')
    assert fails(run_tcl, 'tables::values "row,where,value,unit,netlist\\n"')


def test_missing_file_fails(run_tcl, tmp_path):
    code, _, err = run_tcl(f"tables::read_file {tmp_path / 'values.csv'}\n", "tables.tcl")
    assert code != 0
    assert "cannot read" in err


def test_table_known_answer(run_tcl):
    rows = f"tables::table [tables::read_file {CASES / 'crossings_table.md'}]"
    assert value(run_tcl, f"llength [{rows}]") == "3"
    assert value(run_tcl, f"dict get [lindex [{rows}] 2] Worst") == "1.25"
    assert value(run_tcl, f"dict get [lindex [{rows}] 2] Where") == "fast_low_supply temp=85"


def test_garbled_table_fails(run_tcl):
    assert fails(run_tcl, 'tables::table "| Row | Limit | Worst |\\n|---|---|---|\\n| a | b | c |"')
    assert fails(run_tcl, 'tables::table "| Row | Limit | Worst | Unit | Where | Status |\\n|---|\\n| a | b |"')
    assert fails(run_tcl, 'tables::table "no table here"')
