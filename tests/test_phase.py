# ------------------------------------------------------------------------------
# test_phase.py  tone phase measurement
# ------------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from puktunedfilter.phase import RecordError, load_record, tone_phase

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TONE_HZ = 10e6


def test_known_lag():
    time, source, output = load_record(CASES / "record_lag_30deg.csv")
    phase, ratio = tone_phase(time, source, output, TONE_HZ)
    assert phase == pytest.approx(-30.0, abs=0.2)
    assert ratio == pytest.approx(0.7, rel=0.01)


def test_swapped_pair_flips_sign():
    time, source, output = load_record(CASES / "record_lag_30deg.csv")
    phase, ratio = tone_phase(time, output, source, TONE_HZ)
    assert phase == pytest.approx(30.0, abs=0.2)
    assert ratio == pytest.approx(1 / 0.7, rel=0.01)


def test_lag_past_ninety_degrees():
    time = np.arange(2000) / (200 * TONE_HZ)
    omega = 2 * np.pi * TONE_HZ
    phase, _ = tone_phase(time, np.sin(omega * time), np.sin(omega * time - np.radians(135)),
                          TONE_HZ)
    assert phase == pytest.approx(-135.0, abs=0.05)


def test_wrong_frequency_fails():
    time, source, output = load_record(CASES / "record_lag_30deg.csv")
    with pytest.raises(RecordError):
        tone_phase(time, source, output, 2 * TONE_HZ)


def test_truncated_record_fails():
    time, source, output = load_record(CASES / "record_truncated.csv")
    with pytest.raises(RecordError, match="whole cycles"):
        tone_phase(time, source, output, TONE_HZ)


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="line"):
        load_record(CASES / "record_garbled.csv")


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        load_record(tmp_path / "absent.csv")


def test_not_a_number_fails():
    time = np.arange(1000) / (100 * TONE_HZ)
    signal = np.sin(2 * np.pi * TONE_HZ * time)
    broken = signal.copy()
    broken[500] = np.nan
    with pytest.raises(RecordError, match="not a number"):
        tone_phase(time, signal, broken, TONE_HZ)
