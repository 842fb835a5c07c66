# ------------------------------------------------------------------------------
# test_logic.py  trim register summary and route readers
# ------------------------------------------------------------------------------
import pathlib

import pytest

from puktunedfilter.logic import BENCH_END, BENCH_FIGURES, LogicError, read_summary, \
    route_violations

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def _summary(name):
    return read_summary((CASES / name).read_text(), BENCH_FIGURES, BENCH_END)


def test_summary_read_with_fail_lines_and_finish_message():
    assert _summary("logic_summary_pass.log") == {"checks": 322, "failures": 1,
                                                  "reset_unknowns": 0}


def test_garbled_summary_fails():
    with pytest.raises(LogicError, match="garbled"):
        _summary("logic_summary_garbled.log")


def test_summary_without_end_line_fails():
    with pytest.raises(LogicError, match="end line"):
        _summary("logic_summary_no_end.log")


def test_figure_after_end_line_is_missing():
    with pytest.raises(LogicError, match="no failures"):
        _summary("logic_summary_after_end.log")


def test_figure_given_twice_fails():
    text = "failures = 0\nfailures = 0\n%s\n" % BENCH_END
    with pytest.raises(LogicError, match="twice"):
        read_summary(text, {"failures": int}, BENCH_END)


def test_negative_count_is_garbled():
    with pytest.raises(LogicError, match="garbled"):
        read_summary("failures = -1\n%s\n" % BENCH_END, {"failures": int}, BENCH_END)


def test_slack_reads_as_a_signed_number():
    text = "setup_slack_ns = 21.8040\nhold_slack_ns = -0.0125\nend of timing.tcl\n"
    figures = read_summary(text, {"setup_slack_ns": float, "hold_slack_ns": float},
                           "end of timing.tcl")
    assert figures == {"setup_slack_ns": 21.804, "hold_slack_ns": -0.0125}


def test_route_violations_agree_with_report():
    log = (CASES / "route_two_violations.log").read_text()
    report = (CASES / "route_two_violations.rpt").read_text()
    assert route_violations(log, report) == 2


def test_route_report_that_disagrees_fails():
    log = (CASES / "route_two_violations.log").read_text()
    with pytest.raises(LogicError, match="lists 0"):
        route_violations(log, "")


def test_route_log_without_count_fails():
    with pytest.raises(LogicError, match="no count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def _run_flow():
    import importlib.util
    path = pathlib.Path(__file__).resolve().parents[1] / "flow" / "run_flow.py"
    spec = importlib.util.spec_from_file_location("run_flow", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_abstract_size_is_read_from_the_lef(tmp_path):
    path = tmp_path / "trim_reg.lef"
    path.write_text("MACRO trim_reg\n  CLASS BLOCK ;\n  SIZE 70.150 BY 69.870 ;\nEND trim_reg\n")
    assert _run_flow().abstract_size(path) == (70.15, 69.87)


def test_abstract_without_one_size_fails(tmp_path):
    path = tmp_path / "trim_reg.lef"
    path.write_text("MACRO trim_reg\n  CLASS BLOCK ;\nEND trim_reg\n")
    with pytest.raises(LogicError, match="0 SIZE"):
        _run_flow().abstract_size(path)
    with pytest.raises(LogicError, match="no abstract"):
        _run_flow().abstract_size(tmp_path / "missing.lef")
