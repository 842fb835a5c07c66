# ------------------------------------------------------------------------------
# test_mismatch_table.py  parsing of the trim bench's sample records
# ------------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("mismatch_table", ROOT / "doc" / "mismatch_table.py")
mismatch_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch_table)

RECORD = """f3db_mhz = 9.9717
f90_mhz = 10.014
gain_db = -0.070818
q = 0.70428
code = 27
measurements = 5
"""

FOLDER = "ss_cold_temp_-20.0_vdd_1.62_sample_%d"


def _runs(tmp_path, records):
    for number, text in records.items():
        run = tmp_path / "spec" / "trim" / (FOLDER % number)
        run.mkdir(parents=True)
        if text is not None:
            (run / "command.log").write_text(text)
    return tmp_path


def test_known_record():
    figures, failure = mismatch_table.parse_record(RECORD, "record")
    assert failure is None
    assert figures["f3db_mhz"] == pytest.approx(9.9717)
    assert figures["gain_db"] == pytest.approx(-0.070818)
    assert figures["code"] == 27 and figures["measurements"] == 5


def test_search_beyond_the_range_is_a_failing_sample():
    text = ("trim: phase -99.45 deg at code 31 is still below -90 deg: the cutoff is low "
            "beyond the trim range\n")
    figures, failure = mismatch_table.parse_record(text, "record")
    assert figures is None
    assert "code 31" in failure


def test_garbled_record_fails():
    garbled = RECORD.replace("gain_db = -0.070818", "gain_db = -0.07O818")
    with pytest.raises(mismatch_table.RecordError, match="not a number"):
        mismatch_table.parse_record(garbled, "record")


def test_record_without_figures_fails():
    with pytest.raises(mismatch_table.RecordError, match="missing"):
        mismatch_table.parse_record("Traceback (most recent call last):\n", "record")


def test_missing_record_fails(tmp_path):
    folder = _runs(tmp_path, {70001: RECORD, 70002: None})
    with pytest.raises(mismatch_table.RecordError, match="missing record"):
        mismatch_table.read_samples(folder)


def test_table_counts_every_sample(tmp_path):
    beyond = "trim: phase -99.45 deg at code 31 is still below -90 deg: the cutoff is low\n"
    folder = _runs(tmp_path, {70001: RECORD, 70002: beyond,
                              70003: RECORD.replace("9.9717", "9.30")})
    samples = mismatch_table.read_samples(folder)
    assert len(samples) == 3
    summary = mismatch_table.summary_rows(samples)[-1]
    assert summary[:3] == ["all", "3", "2"]
    assert summary[7:] == ["1", "2", "2"]
    mismatch_table.write_table(samples, tmp_path / "table.rst")
    assert "code 31" in (tmp_path / "table.rst").read_text()
