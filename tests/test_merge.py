# ------------------------------------------------------------------------------
# test_merge.py  parallel fingers of an extracted netlist joined
# ------------------------------------------------------------------------------
import pytest

from puktunedfilter.merge import MergeError, merge, spice_number

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.6 ps=4 w=2 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.9 ps=7 w=2 l=0.5
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.6 ps=4 w=2 l=1
X3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.2k pd=1 as=1 ps=1 w=4 l=1
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=24
C0 a b 1e-15
C1 b a 2f
C2 a vss 3e-15
.ends
"""


def _lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_parallel_fingers_join_with_their_areas_on_the_right_side():
    lines = _lines(merge(NETLIST))
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 4
    joined = [line for line in devices if "w=4 l=0.5 nf=2" in line]
    assert len(joined) == 1
    words = joined[0].split()
    assert words[1:5] == ["a", "g", "vss", "vss"]
    assert "ad=1.4 " in joined[0] and "as=1.3 " in joined[0]
    assert "pd=10 " in joined[0] and "ps=9 " in joined[0]
    assert any("l=1 nf=1" in line and "nfet" in line for line in devices)
    assert any("ad=1200" in line for line in devices)
    assert "X4 a b vss sky130_fd_pr__res_high_po_0p35 l=24" in lines


def test_parallel_capacitances_are_summed():
    lines = _lines(merge(NETLIST))
    capacitors = sorted(line for line in lines if line.startswith("C"))
    assert capacitors == ["C0 a b 3e-15", "C2 a vss 3e-15"]


def test_ports_and_ends_stay():
    lines = _lines(merge(NETLIST))
    assert lines[0] == ".subckt cell a b g vdd vss" and lines[-1] == ".ends"


def test_garbled_lines_fail():
    with pytest.raises(MergeError, match="no number"):
        merge(NETLIST.replace("w=2 l=0.5\nX1", "w=two l=0.5\nX1"))
    with pytest.raises(MergeError, match="without w"):
        merge(NETLIST.replace("ps=4 w=2 l=1", "ps=4 l=1"))
    with pytest.raises(MergeError, match="ends inside"):
        merge(NETLIST.replace(".ends\n", ""))


def test_spice_numbers_with_scale():
    assert spice_number("1.16948k") == pytest.approx(1169.48)
    assert spice_number("2f") == pytest.approx(2e-15)
    assert spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        spice_number("1.2x")
