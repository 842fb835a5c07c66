# ------------------------------------------------------------------------------
# test_crossings_table.py  the crossing-corner table from signoff's run folders
# ------------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings_table", ROOT / "doc" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings_table)

ROWS = ("cutoff_after_trim", "passband_gain", "hd3", "tuning_loop_pm", "cmfb_pm",
        "tuning_startup", "tuning_startup_from_vdd", "tuning_startup_late_references",
        "headroom_margin", "trim_span_down", "trim_span_up")


def _run(folder, corner, headroom="62.5", erramp=True):
    """One signoff sim folder at one corner, with every row the table reads."""
    where = "%s temp=-20.0 vdd=1.62" % corner
    lines = ["row,where,value,unit,netlist"]
    for row in ROWS:
        value = headroom if row == "headroom_margin" else "1.5"
        lines.append("%s,%s,%s,x,schematic" % (row, where, value))
    for leg, value in (("0.85", "9.8"), ("1.15", "10.1")):
        lines.append("divider_spread_cutoff,%s pdiff=%s temp=-20.0 vdd=1.62,%s,MHz,schematic"
                     % (corner, leg, value))
    for sample, value in ((1, "9.7"), (2, "10.2"), (3, "9.9")):
        lines.append("trim_mismatch_cutoff,%s sample %d,%s,MHz,schematic" % (where, sample, value))
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    if erramp:
        log = spec / "erramp_cm" / ("%s_temp_-20.0_vdd_1.62" % corner) / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("gain_db_min = 70.5\noffset_mv_max = 1.25\n")
    return folder


def _all(tmp_path):
    return [_run(tmp_path / corner, corner) for corner in crossings_table.CORNERS]


def test_table_holds_every_corner(tmp_path):
    rows = crossings_table.table_rows(*crossings_table.collect(_all(tmp_path)))
    assert [row[0] for row in rows][-1].startswith("erramp_cm")
    assert all(len(row) == 1 + len(crossings_table.CORNERS) for row in rows)
    mismatch = [row for row in rows if row[0].startswith("trim_mismatch_cutoff")][0]
    assert mismatch[1] == "9.700 to 10.200"
    crossings_table.write_table(rows, tmp_path / "table.rst")
    assert "ff_rchigh_hot" in (tmp_path / "table.rst").read_text()


def test_a_later_folder_gives_the_rerun_figure(tmp_path):
    folders = _all(tmp_path) + [_run(tmp_path / "rerun", "ss_cold", headroom="71.0", erramp=False)]
    rows = crossings_table.table_rows(*crossings_table.collect(folders))
    headroom = [row for row in rows if row[0].startswith("headroom_margin")][0]
    assert headroom[1] == "71.0" and headroom[2] == "62.5"


def test_missing_corner_fails(tmp_path):
    folders = _all(tmp_path)[:-1]
    with pytest.raises(crossings_table.RecordError, match="ff_rchigh_hot"):
        crossings_table.table_rows(*crossings_table.collect(folders))


def test_garbled_value_fails(tmp_path):
    folders = _all(tmp_path)
    values = folders[0] / "spec" / "values.csv"
    values.write_text(values.read_text().replace("62.5", "6Z.5"))
    with pytest.raises(crossings_table.RecordError, match="not a number"):
        crossings_table.collect(folders)


def test_missing_erramp_figure_fails(tmp_path):
    folders = _all(tmp_path)
    log = next((folders[0] / "spec" / "erramp_cm").glob("*/run.log"))
    log.write_text("gain_db_min = 70.5\n")
    with pytest.raises(crossings_table.RecordError, match="offset_mv_max"):
        crossings_table.collect(folders)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(crossings_table.RecordError, match="cannot read"):
        crossings_table.collect([tmp_path / "nowhere"])
