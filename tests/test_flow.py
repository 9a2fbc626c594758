import pathlib
import shutil

from conftest import tcl_fails, tcl_value

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"
REPORTS = ["timing_slow.rpt", "timing_fast.rpt", "5_route_drc.rpt", "6_finish.rpt"]


def folders(tmp_path, change=None):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir(parents=True)
    logs.mkdir()
    for name in REPORTS:
        shutil.copy(CASES / name, reports / name)
    shutil.copy(CASES / "5_2_route.log", logs / "5_2_route.log")
    if change:
        change(reports, logs)
    return reports, logs


def figures(run_tcl, tmp_path, change=None):
    reports, logs = folders(tmp_path, change)
    code, out, err = run_tcl(f"puts [flow::figures {reports} {logs}]\n", "flow.tcl")
    if code != 0:
        return None, err
    words = out.split()
    return {name: float(value) for name, value in zip(words[0::2], words[1::2])}, err


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_answers(run_tcl, tmp_path):
    values, err = figures(run_tcl, tmp_path)
    assert values is not None, err
    assert values["setup_slack_ns"] == 23.396
    assert values["hold_slack_ns"] == 0.352
    assert values["setup_slack_fast_ns"] == 41.207
    assert values["hold_slack_slow_ns"] == 0.781
    assert values["drc_violations"] == 0
    assert values["antenna_nets"] == 1
    assert values["violations"] == 1
    assert abs(values["leakage_nw"] - 7360) < 0.01


def test_negative_slack_keeps_its_sign(run_tcl, tmp_path):
    def change(reports, logs):
        replace(reports / "timing_fast.rpt", "worst slack min 0.352", "worst slack min -0.352")
    values, err = figures(run_tcl, tmp_path, change)
    assert values is not None, err
    assert values["hold_slack_ns"] == -0.352


def test_worst_slack_in_both_orders(run_tcl, tmp_path):
    def swap(reports, logs):
        slow = (reports / "timing_slow.rpt").read_text()
        fast = (reports / "timing_fast.rpt").read_text()
        (reports / "timing_slow.rpt").write_text(fast.replace("corner fast", "corner slow"))
        (reports / "timing_fast.rpt").write_text(slow.replace("corner slow", "corner fast"))
    values, err = figures(run_tcl, tmp_path, swap)
    assert values is not None, err
    assert values["setup_slack_ns"] == 23.396
    assert values["hold_slack_ns"] == 0.352
    assert values["setup_slack_fast_ns"] == 23.396
    assert values["hold_slack_slow_ns"] == 0.352


def test_worst_over_a_list_in_both_orders(run_tcl):
    assert tcl_value(run_tcl, "flow::worst {slow 1.5 fast -0.25}", "flow.tcl") == "-0.25"
    assert tcl_value(run_tcl, "flow::worst {slow -0.25 fast 1.5}", "flow.tcl") == "-0.25"


def test_routing_violations_add_to_antenna_nets(run_tcl, tmp_path):
    def change(reports, logs):
        shutil.copy(CASES / "5_route_drc_two.rpt", reports / "5_route_drc.rpt")
        replace(logs / "5_2_route.log", "Number of violations = 0.", "Number of violations = 2.")
    values, err = figures(run_tcl, tmp_path, change)
    assert values is not None, err
    assert values["drc_violations"] == 2
    assert values["violations"] == 3


def test_report_and_log_that_disagree_fail(run_tcl, tmp_path):
    def change(reports, logs):
        shutil.copy(CASES / "5_route_drc_two.rpt", reports / "5_route_drc.rpt")
    values, err = figures(run_tcl, tmp_path, change)
    assert values is None
    assert "ends with 0 violations" in err


def test_leakage_is_taken_at_the_hot_corner(run_tcl, tmp_path):
    def change(reports, logs):
        replace(reports / "6_finish.rpt", "Corner: hot", "Corner: warm")
    values, err = figures(run_tcl, tmp_path, change)
    assert values is None
    assert "no corner hot" in err


def test_missing_reports_fail(run_tcl, tmp_path):
    for index, name in enumerate(REPORTS):
        values, err = figures(run_tcl, tmp_path / str(index), lambda reports, logs: (reports / name).unlink())
        assert values is None, name
        assert "cannot read" in err
    values, err = figures(run_tcl, tmp_path / "log", lambda reports, logs: (logs / "5_2_route.log").unlink())
    assert values is None


def test_garbled_reports_fail(run_tcl, tmp_path):
    cases = [
        ("timing_slow.rpt", "worst slack max 23.396", "worst slack max 23.3x6"),
        ("timing_fast.rpt", "worst slack min 0.352\n", ""),
        ("timing_fast.rpt", "corner fast", "corner slow"),
        ("6_finish.rpt", "7.36e-06   7.85e-05", "n/a"),
        ("5_2_route.log", "Found 1 net violations.", "Found one net violations."),
    ]
    for index, (name, old, new) in enumerate(cases):
        def change(reports, logs):
            folder = logs if name.endswith(".log") else reports
            replace(folder / name, old, new)
            if name.endswith(".log"):
                replace(folder / name, "Found 2 net violations.", "Found two net violations.")
        values, err = figures(run_tcl, tmp_path / str(index), change)
        assert values is None, (name, old)


def test_unreadable_drc_report_fails(run_tcl, tmp_path):
    def change(reports, logs):
        (reports / "5_route_drc.rpt").write_text("[ERROR DRT-0001] cannot write\n")
    values, err = figures(run_tcl, tmp_path, change)
    assert values is None


def test_a_single_report_reader_rejects_two_lines(run_tcl):
    assert tcl_fails(run_tcl, 'flow::worst_slack "worst slack max 1.0\\nworst slack max 2.0" max', "flow.tcl")
