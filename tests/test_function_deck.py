# ------------------------------------------------------------------------------
# test_function_deck.py  trim register and drivers in the function bench
# ------------------------------------------------------------------------------
"""In the function bench the trim register runs in Icarus, and the kit's
buffers carry its code to the trim pins on the macro's own supply. No ideal
source of the fixture may reach a trim pin there, and every other bench that
instantiates the macro must still drive its trim pins. Every bench drives the
mode pin bw5 of each macro, core or bank that it holds."""

import pathlib
import re

import pytest

from puktunedfilter import netlist
from puktunedfilter.netlist import logical_lines

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/function.sp"
TRIM_PINS = ["t%d" % bit for bit in range(5)]
BUFFER = "sky130_fd_sc_hd__buf_2"
VVP = "$ROOT/build/cosim/trim_reg.vvp"

# sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
BUFFER_PORTS = ["a", "vgnd", "vnb", "vpb", "vpwr", "x"]
MACRO_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "refp", "refn", "ibias",
               "t0", "t1", "t2", "t3", "t4", "vctl", "pd", "bw5"]


def deck_lines(path):
    return netlist.deck_lines(path, ROOT)


def top_elements(path):
    """Element name -> line, outside any subcircuit."""
    found, inside = {}, 0
    for line in deck_lines(path):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            inside += 1
        elif keyword == ".ends":
            inside -= 1
        elif not inside and not keyword.startswith("."):
            found[keyword] = line.lower()
    return found


def nodes(line):
    """The nets of an element line, bracketed vectors of XSPICE devices included."""
    words = re.sub(r"%v?d?\(([^)]*)\)", r"\1", line).replace("[", " ").replace("]", " ").split()
    return {word for word in words[1:] if "=" not in word}


def bracketed(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def subcircuit_ports(cell):
    """Port names of the subcircuit in spice/CELL.spice."""
    for line in deck_lines(ROOT / "spice" / ("%s.spice" % cell)):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError("spice/%s.spice holds no subcircuit %s" % (cell, cell))


def model_card(path, name):
    for line in deck_lines(path):
        words = line.split()
        if words[0].lower() == ".model" and words[1].lower() == name:
            return line
    raise AssertionError("%s holds no .model %s" % (path.name, name))


def macro_nets(elements):
    duts = [line.split() for line in elements.values() if line.split()[-1] == "puktunedfilter"]
    assert len(duts) == 1, "the deck instantiates puktunedfilter %d times" % len(duts)
    return dict(zip(MACRO_PORTS, duts[0][1:-1]))


def trim_drivers(path):
    """Trim pin -> the buffer that drives it, checked for kind and supply."""
    elements = top_elements(path)
    macro = macro_nets(elements)
    drivers = {}
    for name, line in elements.items():
        words = line.split()
        if words[-1] == "puktunedfilter":
            continue
        touched = [pin for pin in TRIM_PINS if macro[pin] in nodes(line)]
        if not touched:
            continue
        assert words[-1] == BUFFER, "%s reaches trim pin %s and is no %s" % (name, touched[0], BUFFER)
        pins = dict(zip(BUFFER_PORTS, words[1:-1]))
        assert [pins["x"]] == [macro[pin] for pin in touched], \
            "%s touches %s other than by its output" % (name, " ".join(touched))
        assert pins["vpwr"] == pins["vpb"] == macro["vdd"], "%s is not on the macro's vdd" % name
        assert pins["vgnd"] == pins["vnb"] == macro["vss"], "%s is not on the macro's vss" % name
        assert touched[0] not in drivers, "trim pin %s has two drivers" % touched[0]
        drivers[touched[0]] = pins
    return drivers


def register_ports():
    """(input bits, output bits) of trim_reg, each vector most significant bit first."""
    text = (ROOT / "rtl/trim_reg.sv").read_text()
    bits = {"input": [], "output": []}
    for direction, high, low, name in re.findall(
            r"\b(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text):
        width = int(high) - int(low) + 1 if high else 1
        bits[direction] += [(name, index) for index in reversed(range(width))] if high else [(name, None)]
    assert bits["input"] and bits["output"], "no ports read from rtl/trim_reg.sv"
    return bits["input"], bits["output"]


def assert_bits_reach_their_pins(path):
    """Each trim bit of the register, through the output bridge and a buffer, to its own pin."""
    elements = top_elements(path)
    register = [line for line in elements.values() if line.split()[-1] == "trim_reg"]
    assert len(register) == 1, "the deck runs trim_reg %d times" % len(register)
    inputs, outputs = bracketed(register[0])
    module_inputs, module_outputs = register_ports()
    assert len(inputs) == len(module_inputs) and len(outputs) == len(module_outputs)

    bridge = {}
    for line in elements.values():
        if line.split()[-1] == "cmos_output":
            digital, analog = bracketed(line)
            bridge.update(zip(digital, analog))
    drivers = trim_drivers(path)
    for net, (name, index) in zip(outputs, module_outputs):
        if name == "trim":
            assert drivers["t%d" % index]["a"] == bridge.get(net), \
                "trim[%d] does not reach t%d" % (index, index)


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_every_trim_pin_is_driven_by_a_kit_buffer():
    assert sorted(trim_drivers(DECK)) == TRIM_PINS


def test_function_deck_leaves_out_the_fixture_trim_sources():
    included = [line.split()[1] for line in logical_lines(DECK.read_text())
                if line.split()[0].lower() == ".include"]
    assert "benches/fixture.spice" not in included
    fixture = top_elements(ROOT / "benches/fixture.spice")
    sources = [name for name in fixture if re.fullmatch(r"[vr]t[0-4]", name)]
    assert len(sources) == 10, "the fixture's trim sources have moved: %s" % sources
    assert not set(sources) & set(top_elements(DECK))


def test_register_runs_in_icarus_from_the_makefile_build():
    card = model_card(DECK, "trim_reg")
    assert re.search(r'\bd_cosim\b', card) and re.search(r'simulation\s*=\s*"ivlng"', card)
    assert re.search(r'sim_args\s*=\s*\[\s*"%s"\s*\]' % re.escape(VVP), card)
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(r"^COSIM\s*:=\s*%s\s*$" % re.escape(VVP.replace("$ROOT/", "")), makefile, re.M)
    assert re.search(r"^\$\(COSIM\):\s*rtl/trim_reg\.sv", makefile, re.M)
    assert re.search(r"^test:.*\bcosim\b.*\bpytest\b", makefile, re.M)


def test_register_bits_reach_the_pins_of_their_weight():
    assert_bits_reach_their_pins(DECK)


def test_changed_deck_is_caught(tmp_path):
    text = DECK.read_text()
    text = text.replace(".include benches/surround.spice", ".include benches/fixture.spice")
    text = re.sub(r"(?m)^xdrive2 .*\n", "", text)
    path = tmp_path / "function.sp"
    path.write_text(text)
    with pytest.raises(AssertionError, match="reaches trim pin t"):
        trim_drivers(path)


def test_swapped_bits_are_caught(tmp_path):
    text = DECK.read_text()
    swapped = text.replace("[sdo_d q4 q3 q2 q1 q0]", "[sdo_d q0 q1 q2 q3 q4]", 1)
    assert swapped != text
    path = tmp_path / "function.sp"
    path.write_text(swapped)
    with pytest.raises(AssertionError, match=r"trim\[4\] does not reach t4"):
        assert_bits_reach_their_pins(path)


def test_macro_ports_follow_the_top_cell():
    assert subcircuit_ports("puktunedfilter") == MACRO_PORTS


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")))
def test_benches_drive_the_mode_pin(deck):
    elements = top_elements(ROOT / "benches" / deck)
    for user, line in elements.items():
        cell = line.split()[-1]
        if cell not in ("puktunedfilter", "core", "core_banks"):
            continue
        net = dict(zip(subcircuit_ports(cell), line.split()[1:-1]))["bw5"]
        driven = [name for name, other in elements.items() if name != user and net in nodes(other)]
        assert driven, "%s leaves bw5 of %s open" % (deck, user)


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")))
def test_other_benches_drive_the_trim_pins(deck):
    elements = top_elements(ROOT / "benches" / deck)
    users = [name for name, line in elements.items() if line.split()[-1] in ("puktunedfilter", "master", "rtrim")]
    for user in users:
        for net in [word for word in elements[user].split()[1:-1] if re.fullmatch(r"t[0-4]", word)]:
            driven = [name for name, line in elements.items() if name != user and net in nodes(line)]
            assert driven, "%s leaves trim pin %s open" % (deck, net)
