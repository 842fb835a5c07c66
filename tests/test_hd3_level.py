# ------------------------------------------------------------------------------
# test_hd3_level.py  output level of the hd3 bench
# ------------------------------------------------------------------------------
import pytest

from puktunedfilter.__main__ import HD3_OUTPUT_PEAK, hd3_output_peak
from puktunedfilter.ngspice import SimulationError


def test_level_defaults_to_the_row():
    assert hd3_output_peak({}) == HD3_OUTPUT_PEAK == 0.15


def test_level_in_millivolts():
    assert hd3_output_peak({"SIGNOFF_PEAK_MV": "250"}) == pytest.approx(0.25)


@pytest.mark.parametrize("text", ["0", "-150", "1500", "nan", "inf"])
def test_level_out_of_range_fails(text):
    with pytest.raises(SimulationError, match="outside"):
        hd3_output_peak({"SIGNOFF_PEAK_MV": text})


@pytest.mark.parametrize("text", ["", "150mV", "0.15 V", "abc"])
def test_garbled_level_fails(text):
    with pytest.raises(SimulationError, match="not a number"):
        hd3_output_peak({"SIGNOFF_PEAK_MV": text})
