# ------------------------------------------------------------------------------
# test_hd3_level.py  output level of the hd3 bench
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from puktunedfilter.__main__ import (HD3_LEVEL_TOLERANCE, HD3_OUTPUT_PEAK, hd3_output_peak,
                                      tone_hd3)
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


# ------------------------------------------------------------------------------
# Level search
# ------------------------------------------------------------------------------

class ToneBench:
    """A filter of fixed gain with a cubic term, recorded by the hd3 bench's grid."""

    def __init__(self, gain, cubic=0.01):
        self.gain = gain
        self.cubic = cubic
        self.amplitude = None
        self.passes = 0

    def tone(self, amplitude, frequency):
        self.amplitude = amplitude
        self.frequency = frequency

    def transient(self, frequency, settle_cycles, record_cycles, points):
        self.passes += 1
        period = 1.0 / frequency
        time = np.linspace(0, (settle_cycles + record_cycles) * period,
                           (settle_cycles + record_cycles) * points + 1)
        wave = self.gain * self.amplitude * np.sin(2 * np.pi * frequency * time)
        return time, None, wave + self.cubic * wave ** 3


def test_level_search_stops_within_its_tolerance():
    bench = ToneBench(gain=0.98)
    hd3, fundamental, amplitude = tone_hd3(bench, 0.15, 1e6, 0.15, 2)
    assert bench.passes == 2
    assert fundamental == pytest.approx(0.15, rel=HD3_LEVEL_TOLERANCE)
    assert amplitude == pytest.approx(0.15 / 0.98, rel=1e-3)
    assert hd3 < -60


def test_level_search_that_never_settles_fails():
    # an output that ignores the source level never reaches the target
    bench = ToneBench(gain=1.0)
    bench.tone = lambda amplitude, frequency: setattr(bench, "amplitude", 0.1)
    with pytest.raises(SimulationError, match="after 3 passes"):
        tone_hd3(bench, 0.15, 1e6, 0.15, 2)
    assert bench.passes == 3
