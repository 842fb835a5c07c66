# ------------------------------------------------------------------------------
# test_datasheet_tables.py  datasheet tables from a sign-off run folder
# ------------------------------------------------------------------------------
import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet_tables",
                                              ROOT / "doc" / "datasheet_tables.py")
datasheet_tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet_tables)


def _run_folder(tmp_path, values, codes={"tt": 13, "ss_cold": 20}):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    for corner, code in codes.items():
        folder = spec / "trim" / corner
        folder.mkdir(parents=True)
        (folder / "command.log.cmd").write_text("python3 -m puktunedfilter trim\n")
        (folder / "command.log").write_text("f3db_mhz = 10\ncode = %d\n" % code)
        os.utime(folder / "command.log.cmd", (1000, 1000))
        os.utime(folder / "command.log", (1030, 1030))
    return tmp_path


def test_range_over_points_and_samples_left_out(tmp_path):
    folder = _run_folder(tmp_path, "\n".join((
        "cutoff_after_trim,tt temp=-20 vdd=1.62,9.78,MHz,schematic",
        "cutoff_after_trim,tt temp=85 vdd=1.98,10.02,MHz,schematic",
        "cutoff_after_trim,ss_cold temp=27 vdd=1.8 sample 1,9.0,MHz,schematic",
        "hd3,ss_cold,-65.3,dBc,schematic", "")))
    header, lines = datasheet_tables.characteristics(
        datasheet_tables.read_values(folder / "spec" / "values.csv"),
        datasheet_tables.trim_codes(folder))
    rows = {line[0]: dict(zip(header, line)) for line in lines}
    cutoff = rows["Cutoff (-3 dB), -20 C to 85 C, 1.62 V to 1.98 V"]
    assert cutoff["tt"] == "9.78 to 10.02"
    assert cutoff["ss_cold"] == "--"
    assert rows["HD3, 2 MHz, 300 mVpp differential output"]["ss_cold"] == "-65.3"
    codes = rows["Trim code found at 27 C and 1.8 V"]
    assert (codes["tt"], codes["ss_cold"], codes["ff_hot"]) == ("13", "20", "--")


def test_garbled_value_fails(tmp_path):
    folder = _run_folder(tmp_path, "hd3,tt,nan-ish,dBc,schematic\n")
    with pytest.raises(datasheet_tables.TableError, match="not a number"):
        datasheet_tables.read_values(folder / "spec" / "values.csv")


def test_missing_values_fail(tmp_path):
    assert datasheet_tables.main(["x", str(tmp_path), str(tmp_path / "out"), "test"]) == 1


def test_trim_log_with_two_codes_fails(tmp_path):
    folder = _run_folder(tmp_path, "hd3,tt,-50,dBc,schematic\n")
    log = folder / "spec" / "trim" / "tt" / "command.log"
    log.write_text("code = 13\ncode = 14\n")
    with pytest.raises(datasheet_tables.TableError, match="2 codes"):
        datasheet_tables.trim_codes(folder)


def test_run_times_from_file_times(tmp_path):
    folder = _run_folder(tmp_path, "hd3,tt,-50,dBc,schematic\n")
    times = datasheet_tables.bench_times(folder / "spec")
    assert sorted(times) == ["trim"]
    assert times["trim"] == [pytest.approx(30.0)] * 2


def test_run_without_command_file_fails(tmp_path):
    folder = _run_folder(tmp_path, "hd3,tt,-50,dBc,schematic\n")
    (folder / "spec" / "trim" / "tt" / "command.log.cmd").unlink()
    with pytest.raises(datasheet_tables.TableError, match="no command file"):
        datasheet_tables.bench_times(folder / "spec")


def _logic_logs(folder, flow_text):
    for bench, text in (("flow", flow_text), ("logic", "checks = 322\nfailures = 0\n"
                                                        "reset_unknowns = 0\n")):
        run = folder / "spec" / bench / "tt"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)


FLOW_LOG = "".join("%s = %s\n" % pair for pair in (
    ("setup_slack_slow_ns", "7.47"), ("hold_slack_slow_ns", "0.87"),
    ("setup_slack_fast_ns", "8.79"), ("hold_slack_fast_ns", "0.21"),
    ("drc_violations", "0"), ("antenna_violations", "0"), ("abstract_width_um", "70.15"),
    ("abstract_height_um", "69.87")))


def test_logic_figures_from_the_logs(tmp_path):
    folder = _run_folder(tmp_path, "hd3,tt,-50,dBc,schematic\n")
    _logic_logs(folder, FLOW_LOG)
    header, lines = datasheet_tables.logic_figures(folder)
    values = {line[0]: line[2] for line in lines}
    assert values["Hold slack, fast corner"] == "0.21"
    assert values["Failed checks"] == "0"


def test_flow_log_without_a_figure_fails(tmp_path):
    folder = _run_folder(tmp_path, "hd3,tt,-50,dBc,schematic\n")
    _logic_logs(folder, FLOW_LOG.replace("antenna_violations = 0\n", ""))
    with pytest.raises(datasheet_tables.TableError, match="antenna_violations"):
        datasheet_tables.logic_figures(folder)


def test_mismatch_table_reads_the_samples_alone(tmp_path):
    folder = _run_folder(tmp_path, "\n".join((
        "supply_rejection,ff_hot temp=-20 vdd=1.62,65.4,dB,schematic",
        "supply_rejection,ff_hot temp=-20 vdd=1.62 sample 2,33.8,dB,schematic",
        "supply_rejection,ff_hot temp=85 vdd=1.98 sample 1,36.9,dB,schematic",
        "output_offset,ss_cold temp=27 vdd=1.8 sample 3,8.72,mV,schematic",
        "output_offset,ss_cold temp=27 vdd=1.8 sample 1,5.02,mV,schematic", "")))
    header, lines = datasheet_tables.mismatch(
        datasheet_tables.read_values(folder / "spec" / "values.csv", samples=True))
    rows = {line[0]: dict(zip(header, line)) for line in lines}
    rejection = rows["Supply rejection, vdd to differential output, 1 MHz"]
    assert (rejection["ff_hot"], rejection["ss_cold"]) == ("33.8 to 36.9", "--")
    assert rows["Differential output offset, magnitude"]["ss_cold"] == "5.02 to 8.72"


def _corner_log(folder, bench, corner, name, text):
    log = folder / "spec" / bench / corner / name
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


def test_corner_figures_from_each_corner_log(tmp_path):
    _corner_log(tmp_path, "wakeup", "tt", "run.log", "settle_us = 4.2356\ncm_error_mv = 7.397\n")
    _corner_log(tmp_path, "wakeup", "ss_cold", "run.log", "settle_us = 5.7363\ncm_error_mv = 19.475\n")
    header, lines = datasheet_tables.corner_figures(tmp_path, datasheet_tables.WAKEUP_FIGURES[:2])
    rows = {line[0]: dict(zip(header, line)) for line in lines}
    settle = rows["Wake-up, output common mode within 10 mV of its settled value"]
    assert (settle["tt"], settle["ss_cold"], settle["ff_hot"]) == ("4.24", "5.74", "--")


def test_corner_figure_given_twice_fails(tmp_path):
    _corner_log(tmp_path, "wakeup", "tt", "run.log", "settle_us = 4.2\nsettle_us = 4.3\n")
    with pytest.raises(datasheet_tables.TableError, match="2 times"):
        datasheet_tables.corner_figures(tmp_path, datasheet_tables.WAKEUP_FIGURES[:1])


def test_corner_figure_missing_everywhere_fails(tmp_path):
    _corner_log(tmp_path, "wakeup", "tt", "run.log", "cm_error_mv = 7.4\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.corner_figures(tmp_path, datasheet_tables.WAKEUP_FIGURES[:1])


def test_macro_figures_from_the_macro_run(tmp_path):
    folder = tmp_path / "puktunedfilter_macro"
    for corner, shift in (("tt", "-9.0"), ("ss_cold", "-8.5")):
        run = folder / "spec" / "extraction" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text("shift_pct = %s\n" % shift)
    header, lines = datasheet_tables.corner_figures(folder, datasheet_tables.MACRO_FIGURES[:1])
    assert lines[0][2:4] == ["-9.0", "-8.5"]
    assert lines[0][4] == "--"
    with pytest.raises(datasheet_tables.TableError, match="cm_step"):
        datasheet_tables.corner_figures(folder, datasheet_tables.MACRO_FIGURES[1:2])
