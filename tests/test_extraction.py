# ------------------------------------------------------------------------------
# test_extraction.py  wired schematic reference and figure reading
# ------------------------------------------------------------------------------
import pytest

from puktunedfilter.extraction import read_figures, wired, without_subcircuit
from puktunedfilter.ngspice import SimulationError

NETLIST = """* cells
.subckt ota a b
r1 a b 1k
.ends
.subckt core inp outp
x1 inp outp ota
.ends
.subckt bias x
r2 x 0 1k
.ends
"""


def test_subcircuit_is_taken_out_and_the_rest_kept():
    text = without_subcircuit(NETLIST, "core")
    assert ".subckt core" not in text
    assert ".subckt ota a b" in text and ".subckt bias x" in text
    assert text.count(".ends") == 2


def test_missing_or_repeated_subcircuit_fails():
    with pytest.raises(SimulationError, match="0 times"):
        without_subcircuit(NETLIST, "master")
    with pytest.raises(SimulationError, match="2 times"):
        without_subcircuit(NETLIST + NETLIST, "core")


def test_unclosed_subcircuit_fails():
    with pytest.raises(SimulationError, match="unclosed"):
        without_subcircuit(".subckt core a\nr1 a 0 1k\n", "core")


def test_wire_loads_go_inside_core():
    text = wired(".subckt core n1p n1n outp outn vss\nx1 a b c\n.ends core\n"
                 ".subckt core_capacitors a\n.ends core_capacitors\n", "core")
    body = text.split(".ends core\n")[0]
    for node in ("n1p", "n1n", "outp", "outn"):
        assert "%s     vss" % node in body or " %s " % node in body
    assert body.count("30f") == 4
    assert "30f" not in text.split(".ends core\n")[1]


def test_core_that_never_closes_fails():
    with pytest.raises(SimulationError, match="exactly once"):
        wired(".subckt core a\nr1 a 0 1k\n", "core")


def test_top_cell_wire_loads_go_inside_the_top_cell():
    text = wired(".subckt puktunedfilter vdd vss vctl\nx1 a b c\n.ends puktunedfilter\n",
                 "puktunedfilter")
    body = text.split(".ends puktunedfilter\n")[0]
    assert body.count("150f") == 6 and body.count("20f") == 5


def test_figures_are_read_and_garbled_ones_fail():
    assert read_figures("noise\nf3db_mhz = 9.87\ncode = 13\n") == {"f3db_mhz": 9.87, "code": 13.0}
    with pytest.raises(SimulationError, match="unreadable"):
        read_figures("f3db_mhz = 9,87\n")
