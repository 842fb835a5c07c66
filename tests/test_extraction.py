# ------------------------------------------------------------------------------
# test_extraction.py  wired schematic reference and figure reading
# ------------------------------------------------------------------------------
import re

import pytest

from puktunedfilter.extraction import read_figures, schematic_reference, wired
from puktunedfilter.ngspice import SimulationError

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


def test_reference_holds_every_cell_once_with_its_wire_loads(tmp_path):
    text = schematic_reference(tmp_path).read_text().lower()
    for cell in ("puktunedfilter", "core", "core_capacitors", "core_banks", "ota", "master",
                 "ota_master", "rtrim", "erramp", "bias"):
        assert len(re.findall(r"^\.subckt\s+%s\s" % cell, text, re.MULTILINE)) == 1, cell
    assert text.count("cwvctl") == 1 and text.count("cwn1p") == 1
