# ------------------------------------------------------------------------------
# run_flow.py  stock OpenROAD flow of trim_reg, slack and violations
# ------------------------------------------------------------------------------
"""PYTHONPATH=python python3 flow/run_flow.py, from the project's root, under signoff.

Runs the stock sky130hd flow in $SIGNOFF_DIR/flow, times the routed block at
the slow and the fast corner, writes its abstract, and prints the least
slack, the count of route DRC and antenna violations and the abstract's
size. A failed step or an unread figure exits non-zero.
"""

import os
import pathlib
import re
import sys
import time

from puktunedfilter.logic import LogicError, print_figures, read_summary, route_violations, \
    run_logged, signoff_dir

FLOW = pathlib.Path(__file__).resolve().parent
CORNERS = ("slow", "fast")
SETTINGS = ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SDC_FILE", "PLATFORM_TCL",
            "SLOW_LIB_FILES", "FAST_LIB_FILES")

TIMING_FIGURES = {"unconstrained_checks": int, "setup_slack_ns": float, "hold_slack_ns": float,
                  "antenna_nets": int}
TIMING_END = "end of timing.tcl"


def flow_settings(make, log):
    """The flow's own paths and Liberty lists, as its Makefile resolves them."""
    text = run_logged(make + ["print-%s" % name for name in SETTINGS], log)
    settings = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in SETTINGS:
            settings[name] = value.strip()
    missing = [name for name in SETTINGS if not settings.get(name)]
    if missing:
        raise LogicError("the flow does not set %s (%s)" % (", ".join(missing), log))
    return settings


def abstract_size(path):
    """Width and height in um from the SIZE statement of a LEF macro."""
    try:
        text = path.read_text()
    except OSError as error:
        raise LogicError("the flow left no abstract: %s" % error) from None
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if len(sizes) != 1:
        raise LogicError("%s gives %d SIZE statements, one expected" % (path, len(sizes)))
    try:
        return float(sizes[0][0]), float(sizes[0][1])
    except ValueError:
        raise LogicError("%s gives an unreadable SIZE" % path) from None


def run():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise LogicError("%s is not set" % name)
    work = signoff_dir() / "flow"
    work.mkdir(exist_ok=True)
    make = ["make", "-C", os.environ["FLOW_HOME"], "DESIGN_CONFIG=%s" % (FLOW / "config.mk"),
            "WORK_HOME=%s" % work]
    settings = flow_settings(make, work / "settings.log")

    start = time.monotonic()
    run_logged(make + ["finish"], work / "flow.log")
    results = pathlib.Path(settings["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise LogicError("the flow left no %s" % (results / name))

    # One session for each corner, with that corner's Liberty alone
    figures = {}
    antenna = []
    for corner in CORNERS:
        environ = dict(os.environ, LIB_FILES=settings[corner.upper() + "_LIB_FILES"],
                       RESULTS_DIR=settings["RESULTS_DIR"], SDC_FILE=settings["SDC_FILE"],
                       PLATFORM_TCL=settings["PLATFORM_TCL"])
        text = run_logged(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")],
                          work / ("timing_%s.log" % corner), env=environ)
        timing = read_summary(text, TIMING_FIGURES, TIMING_END)
        if timing["unconstrained_checks"]:
            raise LogicError("%d checks are unconstrained at the %s corner (timing_%s.log)"
                             % (timing["unconstrained_checks"], corner, corner))
        figures["setup_slack_%s_ns" % corner] = timing["setup_slack_ns"]
        figures["hold_slack_%s_ns" % corner] = timing["hold_slack_ns"]
        antenna.append(timing["antenna_nets"])

    route_log = pathlib.Path(settings["LOG_DIR"]) / "5_2_route.log"
    route_report = pathlib.Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt"
    try:
        drc = route_violations(route_log.read_text(), route_report.read_text())
    except OSError as error:
        raise LogicError("cannot read the route results: %s" % error) from None

    # the block's abstract, as the flow writes it for the level above
    run_logged(make + ["generate_abstract"], work / "abstract.log")
    width, height = abstract_size(results / "trim_reg.lef")
    figures["abstract_width_um"] = width
    figures["abstract_height_um"] = height

    figures["drc_violations"] = drc
    figures["antenna_violations"] = max(antenna)
    figures["worst_slack_ns"] = min(value for name, value in figures.items() if "slack" in name)
    figures["violations"] = drc + max(antenna)
    sys.stderr.write("flow and timing: %.0f s\n" % (time.monotonic() - start))
    return figures


if __name__ == "__main__":
    sys.exit(print_figures(run, "flow"))
