# ------------------------------------------------------------------------------
# test_butterworth.py  response shape against the ideal Butterworth
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from puktunedfilter.filterbench import response_figures
from puktunedfilter.ngspice import SimulationError

SHAPE = ("ideal_half_db", "ideal_2fc_db", "ideal_4fc_db", "ideal_10fc_db")


def _biquad(frequency, f0, q, gain=1.0):
    s = 1j * frequency / f0
    return gain / (s ** 2 + s / q + 1)


def test_butterworth_matches_itself():
    frequency = np.logspace(5, 9, 801)
    figures = response_figures(frequency, _biquad(frequency, 10e6, 1 / np.sqrt(2), gain=0.9))
    for name in SHAPE:
        assert figures[name] == pytest.approx(0.0, abs=0.01)
    assert figures["atten_10fc_db"] == pytest.approx(40.0, abs=0.01)


def test_low_q_departs_from_butterworth():
    # Q = 0.6 read at its own -3 dB frequency, 0.827 f0
    frequency = np.logspace(5, 9, 801)
    figures = response_figures(frequency, _biquad(frequency, 12e6, 0.6))
    expected = (-0.390, 2.045, 2.983, 3.248)
    for name, value in zip(SHAPE, expected):
        assert figures[name] == pytest.approx(value, abs=0.01)
    assert figures["atten_10fc_db"] == pytest.approx(36.752, abs=0.01)


def test_sweep_short_of_ten_times_cutoff_fails():
    frequency = np.logspace(5, np.log10(90e6), 600)
    with pytest.raises(SimulationError, match="short of 10 fc"):
        response_figures(frequency, _biquad(frequency, 10e6, 1 / np.sqrt(2)))
