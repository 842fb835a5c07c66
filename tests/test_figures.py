# ------------------------------------------------------------------------------
# test_figures.py  response, harmonic and netlist measurements
# ------------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from puktunedfilter.__main__ import band_noise, harmonic_levels, rank_margins
from puktunedfilter.filterbench import Conditions, rejection_db, response_figures
from puktunedfilter.netlist import read_subcircuits, transistors
from puktunedfilter.ngspice import SimulationError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def _biquad(frequency, f0, q, gain=1.0):
    s = 2j * np.pi * frequency / (2 * np.pi * f0)
    return gain / (s ** 2 + s / q + 1)


def test_butterworth_figures():
    frequency = np.logspace(5, 8.3, 1400)
    figures = response_figures(frequency, _biquad(frequency, 10e6, 1 / np.sqrt(2)))
    assert figures["f3db_mhz"] == pytest.approx(10.0, rel=2e-3)
    assert figures["f90_mhz"] == pytest.approx(10.0, rel=2e-3)
    assert figures["q"] == pytest.approx(0.7071, rel=5e-3)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-3)


def test_low_q_splits_cutoff_from_ninety_degrees():
    frequency = np.logspace(5, 8.3, 1400)
    figures = response_figures(frequency, _biquad(frequency, 12e6, 0.5, gain=0.5))
    assert figures["f90_mhz"] == pytest.approx(12.0, rel=2e-3)
    assert figures["f3db_mhz"] == pytest.approx(12.0 * 0.6436, rel=5e-3)
    assert figures["q"] == pytest.approx(0.5, rel=5e-3)
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_inverted_output_is_not_taken_for_a_filter():
    frequency = np.logspace(5, 8.3, 1400)
    with pytest.raises(SimulationError, match="inverted"):
        response_figures(frequency, -_biquad(frequency, 10e6, 0.7071))


def test_sweep_that_never_falls_fails():
    frequency = np.logspace(5, 6, 100)
    with pytest.raises(SimulationError, match="never crosses"):
        response_figures(frequency, _biquad(frequency, 10e6, 0.7071))


def test_sweep_with_not_a_number_fails():
    frequency = np.logspace(5, 8.3, 1400)
    transfer = _biquad(frequency, 10e6, 0.7071)
    transfer[700] = np.nan
    with pytest.raises(SimulationError, match="not a number"):
        response_figures(frequency, transfer)


def test_third_harmonic_level():
    frequency = 2e6
    time = np.sort(np.concatenate([np.linspace(0, 3e-6, 4001), [1.2345e-6]]))
    omega = 2 * np.pi * frequency
    signal = 0.15 * np.sin(omega * time) + 0.0015 * np.sin(3 * omega * time + 0.4)
    fundamental, third = harmonic_levels(time, signal, frequency, 4)
    assert fundamental == pytest.approx(0.15, rel=1e-3)
    assert 20 * np.log10(third / fundamental) == pytest.approx(-40.0, abs=0.05)


def test_short_record_for_harmonics_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(Exception, match="shorter"):
        harmonic_levels(time, np.sin(2 * np.pi * 2e6 * time), 2e6, 4)


def test_band_noise_of_two_levels():
    frequency = np.logspace(4, np.log10(25e6), 171)
    density = np.where(frequency < 1e6, 3e-8, 1e-8)
    expected = np.sqrt(9e-16 * (1e6 - 1e4) + 1e-16 * (20e6 - 1e6))
    # the step between grid points is spread over one interval
    assert band_noise(frequency, density, 1e4, 20e6) == pytest.approx(expected, rel=0.02)


def test_band_noise_stops_at_its_band():
    frequency = np.logspace(4, 8, 201)
    density = np.full(frequency.size, 1e-8)
    assert band_noise(frequency, density, 1e4, 20e6) == pytest.approx(1e-8 * np.sqrt(20e6 - 1e4),
                                                                      rel=1e-6)


def test_noise_sweep_short_of_its_band_fails():
    frequency = np.logspace(4, np.log10(19.95e6), 166)
    with pytest.raises(SimulationError, match="does not span"):
        band_noise(frequency, np.full(frequency.size, 1e-8), 1e4, 20e6)


def test_noise_density_not_a_number_fails():
    frequency = np.logspace(4, 8, 201)
    density = np.full(frequency.size, 1e-8)
    density[50] = np.nan
    with pytest.raises(SimulationError, match="not a number"):
        band_noise(frequency, density, 1e4, 20e6)


def test_netlist_transistor_paths():
    subcircuits = read_subcircuits([CASES / "netlist_two_levels.spice"])
    found = transistors(subcircuits, "top", "xdut", skip=("switch",))
    paths = sorted(path for path, _ in found)
    assert paths == [
        "xdut.xa.xm1.msky130_fd_pr__nfet_01v8",
        "xdut.xa.xm2.msky130_fd_pr__pfet_01v8_lvt",
        "xdut.xb.xm1.msky130_fd_pr__nfet_01v8",
        "xdut.xb.xm2.msky130_fd_pr__pfet_01v8_lvt",
        "xdut.xm9.msky130_fd_pr__nfet_01v8_lvt",
    ]


def test_netlist_unknown_subcircuit_fails(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text(".subckt top a b\nx1 a b missing_cell\n.ends top\n")
    with pytest.raises(SimulationError, match="unknown subcircuit"):
        transistors(read_subcircuits([path]), "top", "xdut")


def test_netlist_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        read_subcircuits([tmp_path / "absent.spice"])


def _environment(tmp_path, **extra):
    environ = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice",
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-20"}
    environ.update(extra)
    return environ


def test_conditions_read_the_divider_factor(tmp_path):
    assert Conditions(_environment(tmp_path)).pdiff == 1.0
    assert Conditions(_environment(tmp_path, SIGNOFF_PDIFF="1.15")).pdiff == 1.15


def test_garbled_divider_factor_fails(tmp_path):
    with pytest.raises(SimulationError, match="not a number"):
        Conditions(_environment(tmp_path, SIGNOFF_PDIFF="1,15"))
    with pytest.raises(SimulationError, match="outside"):
        Conditions(_environment(tmp_path, SIGNOFF_PDIFF="15"))


def test_conditions_outside_signoff_fail(tmp_path):
    environ = _environment(tmp_path)
    del environ["SIGNOFF_NETLIST"]
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        Conditions(environ)


def test_least_margin_found_in_either_order():
    readings = [("m1", 0.30, 0.10, 1e-5, "a"), ("m2", -0.25, -0.15, -1e-5, "a"),
                ("m1", 0.12, 0.10, 1e-5, "b"), ("m2", -0.40, -0.15, -1e-5, "b")]
    for ordered in (readings, readings[::-1]):
        ranked = rank_margins(ordered)
        assert [path for path, _, _ in ranked] == ["m1", "m2"]
        assert ranked[0][1] == pytest.approx(0.02)
        assert ranked[0][2] == "b"
        assert ranked[1][1] == pytest.approx(0.10)


def test_device_that_is_off_is_not_judged():
    readings = [("m1", 0.01, 0.10, 1e-12, "a"), ("m2", 0.30, 0.10, 1e-5, "a")]
    assert [path for path, _, _ in rank_margins(readings)] == ["m2"]


def test_no_conducting_device_fails():
    with pytest.raises(SimulationError, match="no transistor"):
        rank_margins([("m1", 0.3, 0.1, 0.0, "a")])


def test_rejection_of_known_gains():
    assert rejection_db(0.01) == pytest.approx(40.0, abs=1e-9)
    assert rejection_db(0.02) == pytest.approx(33.979, abs=1e-3)
    assert rejection_db(1.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("gain", [0.0, -0.01, float("nan"), float("inf")])
def test_rejection_of_no_gain_fails(gain):
    with pytest.raises(SimulationError):
        rejection_db(gain)



def test_divider_pieces_found_in_the_drawn_master(tmp_path):
    from puktunedfilter.filterbench import divider_legs
    path = tmp_path / "cells.spice"
    path.write_text(".subckt master refp refn vdd vss\n"
                    "X1 refp a vdd sky130_fd_pr__res_generic_pd__hv w=1 l=25\n"
                    "X2 a dpt vdd sky130_fd_pr__res_generic_pd__hv w=1 l=25\n"
                    "X3 dpt dn vss sky130_fd_pr__res_high_po w=1.41 l=17.4\n"
                    "X4 dnb b vdd sky130_fd_pr__res_generic_pd__hv w=1 l=25\n"
                    "X5 b refn vdd sky130_fd_pr__res_generic_pd__hv w=1 l=25\n"
                    ".ends master\n")
    assert divider_legs(path) == ["xdut.xmaster.x1.r0", "xdut.xmaster.x2.r0",
                                  "xdut.xmaster.x4.r0", "xdut.xmaster.x5.r0"]


def test_divider_with_a_missing_piece_fails(tmp_path):
    from puktunedfilter.filterbench import divider_legs
    path = tmp_path / "cells.spice"
    path.write_text(".subckt master refp refn vdd vss\n"
                    "X1 refp a vdd sky130_fd_pr__res_generic_pd__hv w=1 l=50\n"
                    "X3 a refn vss sky130_fd_pr__res_high_po w=1.41 l=17.4\n"
                    ".ends master\n")
    with pytest.raises(SimulationError, match="1 sky130_fd_pr__res_generic_pd__hv pieces"):
        divider_legs(path)


def test_divider_of_the_schematic_master_has_two_legs(tmp_path):
    from puktunedfilter.filterbench import divider_legs
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core a\n.ends core\n")
    assert divider_legs(path) == ["xdut.xmaster.xrtopd.r0", "xdut.xmaster.xrbotd.r0"]
