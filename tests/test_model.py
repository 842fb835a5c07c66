# ------------------------------------------------------------------------------
# test_model.py  fits and records of the Verilog-A model bench
# ------------------------------------------------------------------------------
import pathlib
import re

import numpy as np
import pytest

from puktunedfilter.model import (CORE, MODEL_DECK, ModelError, bank_switched, burst_phase,
                                  coherent_spectrum, conductances_agree, core_with_node1,
                                  cutoff_errors, cutoff_shift, drive_a3, fit_pole, fit_shape,
                                  fit_transconductance, fit_trim, harmonic, load_osdi,
                                  mode_cutoffs, node_capacitance, phase_slope, read_record,
                                  series_rc, settling_time, single_pole, solve, transconductance,
                                  write_card, write_record)
from puktunedfilter.netlist import logical_lines

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).resolve().parent / "cases"
GM = ("vctl_v", "gm_s")
TRIM = ("code", "low_s", "high_s")


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_record_reads_its_columns():
    record = read_record(CASES / "model_gm_sweep.csv", GM)
    assert record["vctl_v"].size == 161
    assert record["vctl_v"][0] == pytest.approx(0.4)
    assert record["vctl_v"][59] == pytest.approx(0.695)
    assert record["gm_s"][59] == pytest.approx(3.145282158e-4, rel=1e-9)


def test_garbled_record_fails_on_its_first_bad_row():
    with pytest.raises(ModelError, match="line 31: could not convert"):
        read_record(CASES / "model_gm_garbled.csv", GM)


def test_record_with_other_columns_fails():
    with pytest.raises(ModelError, match="header must be vctl_v,gm_s,gm_drive_s"):
        read_record(CASES / "model_gm_sweep.csv", GM + ("gm_drive_s",))


def test_missing_record_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        read_record(tmp_path / "nothing.csv", GM)


def test_record_written_is_read_back(tmp_path):
    path = tmp_path / "record.csv"
    write_record(path, GM, [(0.7, 3.4e-4), (0.71, 3.5e-4)], "a note")
    record = read_record(path, GM)
    assert list(record["gm_s"]) == [3.4e-4, 3.5e-4]


def test_empty_record_fails(tmp_path):
    path = tmp_path / "record.csv"
    write_record(path, GM, [], "no rows")
    with pytest.raises(ModelError, match="no rows"):
        read_record(path, GM)


# ------------------------------------------------------------------------------
# gm against vctl
# ------------------------------------------------------------------------------

def test_gm_curve_is_recovered():
    record = read_record(CASES / "model_gm_sweep.csv", GM)
    curve = fit_transconductance(record["vctl_v"], record["gm_s"], 0.66, 0.76)
    assert curve["threshold"] == pytest.approx(0.635, abs=1e-3)
    assert curve["power"] == pytest.approx(0.8, rel=1e-2)
    assert transconductance(0.705, **curve) == pytest.approx(
        np.interp(0.705, record["vctl_v"], record["gm_s"]), rel=1e-4)


def test_gm_that_falls_inside_the_window_fails():
    record = read_record(CASES / "model_gm_falling.csv", GM)
    with pytest.raises(ModelError, match="does not rise"):
        fit_transconductance(record["vctl_v"], record["gm_s"], 0.66, 0.76)


def test_gm_that_rises_below_the_window_only_is_fitted():
    record = read_record(CASES / "model_gm_falling.csv", GM)
    curve = fit_transconductance(record["vctl_v"], record["gm_s"], 0.6, 0.68)
    assert curve["threshold"] == pytest.approx(0.635, abs=2e-3)


def test_gm_curve_that_the_form_cannot_follow_fails():
    vctl = np.arange(0.4, 1.2, 0.005)
    gm = 1e-3 * (vctl - 0.3) + 1e-5 * np.sin(60 * vctl)
    with pytest.raises(ModelError, match="fits within"):
        fit_transconductance(vctl, gm, 0.66, 0.76)


# ------------------------------------------------------------------------------
# Pole, shape and master drive
# ------------------------------------------------------------------------------

def test_pole_and_feedthrough_are_recovered():
    record = read_record(CASES / "model_gm_ac.csv", ("vctl_v", "frequency_hz", "real_s", "imag_s"))
    pole, feed = fit_pole(record["frequency_hz"], record["real_s"] + 1j * record["imag_s"])
    assert pole == pytest.approx(500e6, rel=1e-3)
    assert feed == pytest.approx(0.18e-12, rel=1e-3)


def test_pole_fit_of_an_inverted_gm_fails():
    record = read_record(CASES / "model_gm_ac.csv", ("vctl_v", "frequency_hz", "real_s", "imag_s"))
    with pytest.raises(ModelError, match="not a positive"):
        fit_pole(record["frequency_hz"], -(record["real_s"] + 1j * record["imag_s"]))


def test_shape_coefficients_are_recovered():
    vin = np.linspace(-0.21, 0.21, 85)
    current = 345e-6 * vin * (1 - 1.8 * vin ** 2 + 22.0 * vin ** 4) + 1e-9
    a3, a5 = fit_shape(vin, current)
    assert a3 == pytest.approx(-1.8, rel=1e-6)
    assert a5 == pytest.approx(22.0, rel=1e-6)


def test_shape_sign_follows_the_curve():
    vin = np.linspace(-0.2, 0.2, 81)
    expanding, _ = fit_shape(vin, 2e-4 * vin * (1 + 3.0 * vin ** 2))
    compressing, _ = fit_shape(vin, 2e-4 * vin * (1 - 3.0 * vin ** 2))
    assert expanding == pytest.approx(3.0) and compressing == pytest.approx(-3.0)


def test_shape_from_a_short_sweep_fails():
    vin = np.linspace(-0.05, 0.05, 21)
    with pytest.raises(ModelError, match="does not span"):
        fit_shape(vin, 3e-4 * vin)


def test_master_drive_coefficient():
    assert drive_a3(347.8e-6, 346.9e-6, 0.0536) == pytest.approx(
        (346.9 / 347.8 - 1) / 0.0536 ** 2)
    with pytest.raises(ModelError):
        drive_a3(347.8e-6, -1.0, 0.0536)


# ------------------------------------------------------------------------------
# Trim, amplifier and core
# ------------------------------------------------------------------------------

def test_trim_branches_are_recovered():
    record = read_record(CASES / "model_trim.csv", TRIM)
    fixed, bits = fit_trim(record["code"], (record["low_s"] + record["high_s"]) / 2)
    assert fixed == pytest.approx(56.3e-6 * 1.0005, rel=1e-9)
    assert bits == pytest.approx([2.5e-6 * 1.0005 * 2 ** bit for bit in range(5)], rel=1e-9)


def test_trim_with_a_missing_code_fails():
    record = read_record(CASES / "model_trim_missing_code.csv", TRIM)
    with pytest.raises(ModelError, match="every code"):
        fit_trim(record["code"], record["low_s"])


def test_trim_that_is_not_a_sum_of_branches_fails():
    record = read_record(CASES / "model_trim.csv", TRIM)
    bent = record["low_s"] * (1 + 0.02 * (record["code"] == 21))
    with pytest.raises(ModelError, match="not a sum"):
        fit_trim(record["code"], bent)


def test_solver_finds_a_root_from_a_flat_end():
    root = solve(lambda x: np.tanh(300 * (x - 1.234e-3)), -0.02, 0.02, tolerance=1e-9)
    assert root == pytest.approx(1.234e-3, abs=1e-8)


def test_solver_without_a_bracket_fails():
    with pytest.raises(ModelError, match="no solution"):
        solve(lambda x: x * x + 1, -1, 1)


def test_amplifier_pole():
    frequency = np.logspace(0, 7, 141)
    gain, pole = single_pole(frequency, 5900 / (1 + 1j * frequency / 150))
    assert gain == pytest.approx(5900, rel=1e-4)
    assert pole == pytest.approx(150, rel=1e-3)


def test_node_capacitance_less_the_damping_transconductor():
    frequency = 10e6
    omega = 2 * np.pi * frequency
    gm = 345e-6 - 17e-6j
    admittance = gm + 7e-6 + 1j * omega * 3.3e-12
    assert node_capacitance(admittance, gm, frequency) == pytest.approx(3.3e-12)


def test_core_conductance_against_the_transconductors():
    conductances_agree(7.0e-6, 3 * 2.2e-6, "node 1", 0.705)
    with pytest.raises(ModelError, match="node 1"):
        conductances_agree(7.0e-6, 3 * 4.4e-6, "node 1", 0.705)
    with pytest.raises(ModelError, match="output"):
        conductances_agree(2.1e-6, 1.1e-6, "the output node", 0.705)


def test_core_gets_node1_ports():
    text = core_with_node1((CASES / "model_core.spice").read_text())
    assert (".SUBCKT core inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns vdd vss bw5 "
            "n1p n1n\n") in text
    assert ".subckt core_capacitors n1p n1n outp outn vss\n" in text
    assert ".subckt core_banks n1p n1n outp outn bw5 vdd vss\n" in text


def test_core_without_node1_fails():
    with pytest.raises(ModelError, match="no node n1p"):
        core_with_node1((CASES / "model_core_no_node1.spice").read_text())


def test_netlist_without_core_fails():
    with pytest.raises(ModelError, match="0 times"):
        core_with_node1((CASES / "netlist_two_levels.spice").read_text())


# ------------------------------------------------------------------------------
# Ports of the decks
# ------------------------------------------------------------------------------

def subcircuit_ports(path, name):
    for line in logical_lines(path.read_text()):
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError("%s holds no subcircuit %s" % (path, name))


def instance_ports(deck, name):
    for line in logical_lines(deck):
        words = line.lower().split()
        if words[0] == name:
            return words[1:-1]
    raise AssertionError("the deck has no %s" % name)


def test_core_deck_has_the_cell_ports_and_node1():
    ports = subcircuit_ports(ROOT / "spice/core.spice", "core")
    assert "bw5" in ports
    assert instance_ports(CORE, "xcore") == ports + ["n1p", "n1n"]


def test_model_deck_has_the_top_cell_ports():
    ports = subcircuit_ports(ROOT / "spice/puktunedfilter.spice", "puktunedfilter")
    assert ports[-2:] == ["pd", "bw5"]
    assert instance_ports(MODEL_DECK, "ndut") == ports


def test_verilog_a_module_has_the_top_cell_ports():
    source = (ROOT / "model/puktunedfilter.va").read_text()
    header = re.search(r"^module\s+puktunedfilter\s*\(([^)]*)\)", source, re.MULTILINE)
    ports = [port.strip() for port in header.group(1).split(",")]
    assert ports == subcircuit_ports(ROOT / "spice/puktunedfilter.spice", "puktunedfilter")


# ------------------------------------------------------------------------------
# 5 MHz mode
# ------------------------------------------------------------------------------

def test_series_rc_is_recovered():
    frequency = 5e6
    omega = 2 * np.pi * frequency
    admittance = 1j * omega * 3.76e-12 / (1 + 1j * omega * 40.6 * 3.76e-12)
    resistance, capacitance = series_rc(admittance, frequency, "node 1")
    assert resistance == pytest.approx(40.6, rel=1e-9)
    assert capacitance == pytest.approx(3.76e-12, rel=1e-9)


def test_series_rc_of_a_bank_that_is_not_a_capacitance_fails():
    with pytest.raises(ModelError, match="not a capacitance"):
        series_rc(1e-6 - 1e-9j, 5e6, "the output")


def test_series_rc_with_a_negative_resistance_fails():
    omega = 2 * np.pi * 5e6
    admittance = 1 / (-5.0 + 1 / (1j * omega * 7.3e-12))
    with pytest.raises(ModelError, match="not positive"):
        series_rc(admittance, 5e6, "the output")


def test_banks_that_double_the_node_pass():
    bank_switched(2.70e-12, 7.01e-12, "c1", 0.705)
    bank_switched(6.45e-12, 14.1e-12, "c2", 0.705)


@pytest.mark.parametrize("slow", [6.50e-12, 2.0e-12, float("nan")])
def test_bank_that_never_switched_fails(slow):
    with pytest.raises(ModelError, match="c2 at vctl 0.7050 V"):
        bank_switched(6.45e-12, slow, "c2", 0.705)


def test_cutoffs_of_both_modes_are_read():
    figures = {"f3db_code00_mhz": 6.80, "f3db_code13_mhz": 10.87, "f3db_code31_mhz": 16.37,
               "bw5_f3db_code00_mhz": 3.28, "bw5_f3db_code13_mhz": 5.23,
               "bw5_f3db_code31_mhz": 7.84}
    normal, slow = mode_cutoffs(figures)
    assert normal == {0: 6.80, 13: 10.87, 31: 16.37}
    assert slow == {0: 3.28, 13: 5.23, 31: 7.84}


def test_missing_cutoff_of_the_5mhz_mode_fails():
    figures = {"f3db_code00_mhz": 6.80, "f3db_code13_mhz": 10.87, "f3db_code31_mhz": 16.37,
               "bw5_f3db_code00_mhz": 3.28, "bw5_f3db_code31_mhz": 7.84}
    with pytest.raises(ModelError, match="bw5_f3db_code13_mhz"):
        mode_cutoffs(figures)


# ------------------------------------------------------------------------------
# Comparison, spectrum and card
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 13, 31), (31, 13, 0)])
def test_largest_error_is_the_largest_magnitude(order):
    model = {0: 6.0, 13: 10.3, 31: 15.0}
    transistors = {0: 6.2, 13: 10.0, 31: 15.0}
    errors, worst = cutoff_errors({code: model[code] for code in order}, transistors)
    assert errors[0] == pytest.approx(-3.2258, rel=1e-4)
    assert errors[13] == pytest.approx(3.0, rel=1e-9)
    assert worst == pytest.approx(3.2258, rel=1e-4)


def test_comparison_at_other_codes_fails():
    with pytest.raises(ModelError, match="different codes"):
        cutoff_errors({0: 6.0, 13: 10.0}, {0: 6.0, 31: 15.0})


def test_third_harmonic_of_a_known_tone():
    frequency = 2e6
    time = np.arange(0, 70 / frequency, 1 / (frequency * 512))
    omega = 2 * np.pi * frequency
    output = 0.15 * np.sin(omega * time) + 0.0015 * np.sin(3 * omega * time + 0.4) + 1.0
    spectrum = coherent_spectrum(time, output, frequency, 64)
    assert harmonic(spectrum, 1) == pytest.approx(0.15, rel=1e-4)
    assert 20 * np.log10(harmonic(spectrum, 3) / harmonic(spectrum, 1)) == pytest.approx(
        -40.0, abs=0.01)


def test_spectrum_of_a_short_record_fails():
    time = np.linspace(0, 10 / 2e6, 5000)
    with pytest.raises(ModelError, match="shorter than 64"):
        coherent_spectrum(time, np.sin(2 * np.pi * 2e6 * time), 2e6, 64)


def test_card_holds_every_parameter(tmp_path):
    path = tmp_path / "card.spice"
    write_card(path, {"k": 0.256, "gm_scale": 2.7e-3}, "fitted at tt")
    text = path.read_text()
    assert text.startswith("* fitted at tt\n.model filter_model puktunedfilter\n")
    assert "+ gm_scale       = 0.0027\n" in text and "+ k              = 0.256\n" in text


def test_compiled_model_must_be_named(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(ModelError, match="no compiled model"):
        load_osdi(None, {"SPICE_USERINIT_DIR": str(tmp_path)})
    (tmp_path / ".spiceinit").write_text("osdi '%s'\n" % (tmp_path / "missing.osdi"))
    with pytest.raises(ModelError, match="missing"):
        load_osdi(None, {"SPICE_USERINIT_DIR": str(tmp_path)})
    with pytest.raises(ModelError, match="unset"):
        load_osdi(None, {})


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def butterworth(frequency, cutoff):
    x = np.asarray(frequency) / cutoff
    return 1 / (1 - x ** 2 + 1j * np.sqrt(2) * x)


def butterworth_phase(frequency, cutoff):
    return float(np.degrees(np.angle(butterworth(frequency, cutoff))))


def test_phase_slope_of_a_butterworth_at_its_cutoff():
    frequency = np.logspace(5, np.log10(2e8), 1000)
    slope = phase_slope(frequency, butterworth(frequency, 10e6), 10e6)
    assert slope == pytest.approx(-np.degrees(np.sqrt(2)), rel=1e-3)


def test_phase_slope_outside_the_sweep_fails():
    frequency = np.logspace(5, 6.5, 100)
    with pytest.raises(ModelError, match="does not hold"):
        phase_slope(frequency, butterworth(frequency, 10e6), 10e6)


def test_phase_slope_of_a_rising_phase_fails():
    frequency = np.logspace(5, np.log10(2e8), 1000)
    with pytest.raises(ModelError, match="does not fall"):
        phase_slope(frequency, np.conj(butterworth(frequency, 10e6)), 10e6)


@pytest.mark.parametrize("moved", [10.02e6, 9.98e6])
def test_cutoff_shift_of_a_moved_butterworth(moved):
    frequency = np.logspace(5, np.log10(2e8), 1000)
    slope = phase_slope(frequency, butterworth(frequency, 10e6), 10e6)
    shift = cutoff_shift(butterworth_phase(10e6, 10e6), butterworth_phase(10e6, moved), slope)
    assert shift == pytest.approx(100 * (moved / 10e6 - 1), rel=5e-3)


def test_cutoff_shift_across_the_phase_wrap():
    assert cutoff_shift(179.95, -179.95, -81.0) == pytest.approx(
        100 * (np.exp(-0.1 / -81.0) - 1), rel=1e-6)


def test_cutoff_shift_of_a_missing_phase_fails():
    with pytest.raises(ModelError, match="cannot convert"):
        cutoff_shift(-90.0, float("nan"), -81.0)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 1e-3, 20001)
    tau = 40e-6
    value = np.where(time < 2e-6, 0.0, 0.7 * (1 - np.exp(-(time - 2e-6) / tau)))
    settle = settling_time(time, value, 2e-6, hold=200e-6)
    assert settle == pytest.approx(tau * np.log(200), rel=1e-3)


def test_settling_time_of_a_value_still_moving_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(ModelError, match="before the end of the record"):
        settling_time(time, 0.1 + 600 * time, 2e-6, hold=200e-6)


def test_settling_time_of_a_garbled_record_fails():
    time = np.linspace(0, 1e-3, 1001)
    value = np.full(time.size, 0.7)
    value[500] = np.nan
    with pytest.raises(ModelError, match="not a number"):
        settling_time(time, value, 2e-6, hold=200e-6)
    with pytest.raises(ModelError, match="does not span"):
        settling_time(time, np.full(time.size, 0.7), 2e-3, hold=200e-6)


def bursts(lag, end):
    """Two 10 MHz bursts of five cycles, from 0 and from 2 us, the output lagging by lag."""
    frequency = 10e6
    time = np.arange(0, end, 1 / (frequency * 50))
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for start in (0.0, 2e-6):
        inside = (time >= start) & (time <= start + 5 / frequency)
        angle = 2 * np.pi * frequency * (time[inside] - start)
        source[inside] = 0.05 * np.sin(angle)
        output[inside] = 0.035 * np.sin(angle - np.radians(lag)) + 1e-3
    return time, source, output


def test_burst_phase_reads_each_burst():
    time, source, output = bursts(88.0, 2.5e-6 + 1e-12)
    assert burst_phase(time, source, output, 0.0, 10e6) == pytest.approx(-88.0, abs=1e-3)
    assert burst_phase(time, source, output, 2e-6, 10e6) == pytest.approx(-88.0, abs=1e-3)


def test_burst_cut_short_fails():
    time, source, output = bursts(88.0, 2.3e-6)
    with pytest.raises(ModelError, match="ends before the burst"):
        burst_phase(time, source, output, 2e-6, 10e6)


def test_burst_without_a_tone_fails():
    time, source, output = bursts(88.0, 2.5e-6 + 1e-12)
    with pytest.raises(ModelError, match="not a clean tone"):
        burst_phase(time, source, np.zeros_like(output), 2e-6, 10e6)
