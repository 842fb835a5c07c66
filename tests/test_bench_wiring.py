# ------------------------------------------------------------------------------
# test_bench_wiring.py  loop-breaking benches against the cells they copy
# ------------------------------------------------------------------------------
"""The loop and cmfb decks repeat the wiring of the top cell, the master and the
core, because they must open a loop inside them. Each copied element must equal
the cell's own, but for the nets that the deck splits to insert its probe. The
control blocks of every deck may change only sources and parameters that the
deck holds."""

import pathlib
import re

import pytest

from puktunedfilter.netlist import deck_lines, logical_lines

ROOT = pathlib.Path(__file__).resolve().parents[1]

# the cmfb deck splits each sense tap from its amplifier input and joins the
# three taps of node 1, so every tap and input net compares as one
_SENSE = re.compile(r"^cm[si]\d$")


def elements(path, subcircuit=None):
    """Element name -> (nodes and values) of a subcircuit, or of the deck's top level."""
    lines = logical_lines(pathlib.Path(path).read_text())

    found = {}
    inside = None
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1]
        elif words[0] == ".ends":
            inside = None
        elif words[0] == ".control":
            break
        elif not words[0].startswith(".") and inside == subcircuit and number > 0:
            found[words[0]] = words[1:]
    if subcircuit is not None and not found:
        raise AssertionError("%s holds no subcircuit %s" % (path, subcircuit))
    return found


def control_lines(path):
    """Logical lines between .control and .endc."""
    lines = logical_lines(pathlib.Path(path).read_text())
    starts = [number for number, line in enumerate(lines) if line.lower() == ".control"]
    if not starts:
        return []
    block = lines[starts[0] + 1:]
    return block[:[line.lower() for line in block].index(".endc")]


def _renamed(words, names):
    return [names.get(word, "cm" if _SENSE.match(word) else word) for word in words]


def assert_copied(cell, deck, names=None):
    names = names or {}
    for name, words in cell.items():
        assert name in deck, "the deck lacks %s" % name
        assert _renamed(deck[name], names) == _renamed(words, {}), \
            "%s differs from its cell: %s against %s" % (name, deck[name], words)


def test_loop_deck_copies_the_top_cell():
    top = elements(ROOT / "spice/puktunedfilter.spice", "puktunedfilter")
    deck = elements(ROOT / "benches/loop.sp")
    # the probe sits between the error amplifier's output and vctl
    assert_copied(top, deck, names={"eaout": "vctl"})


def test_cmfb_deck_copies_the_top_cell_bias_and_loads():
    top = elements(ROOT / "spice/puktunedfilter.spice", "puktunedfilter")
    deck = elements(ROOT / "benches/cmfb.sp")
    for name in [name for name in top if name.startswith(("xbias", "xerramp", "cw"))]:
        assert deck[name] == top[name], "%s differs from the top cell" % name


@pytest.mark.parametrize("cell, subcircuit", [("master", "master"), ("core", "core")])
def test_cmfb_deck_copies_master_and_core(cell, subcircuit):
    wiring = elements(ROOT / "spice" / ("%s.spice" % cell), subcircuit)
    assert_copied(wiring, elements(ROOT / "benches/cmfb.sp"))


def test_changed_copy_is_caught(tmp_path):
    deck = (ROOT / "benches/cmfb.sp").read_text()
    changed = re.sub(r"^(xota3\s+n1p\s+n1n\s+)outp\s+outn", r"\1outn outp", deck, flags=re.M)
    assert changed != deck
    path = tmp_path / "cmfb.sp"
    path.write_text(changed)
    core = elements(ROOT / "spice/core.spice", "core")
    with pytest.raises(AssertionError, match="xota3"):
        assert_copied(core, elements(path))


def ports(cell):
    """The port names of the subcircuit in spice/CELL.spice."""
    for line in logical_lines((ROOT / "spice" / ("%s.spice" % cell)).read_text()):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError("spice/%s.spice holds no subcircuit %s" % (cell, cell))


@pytest.mark.parametrize("deck, instance", [("loop", "xcore"), ("cmfb", "xbanks")])
def test_mode_reaches_the_banks(deck, instance):
    path = ROOT / "benches" / ("%s.sp" % deck)
    words = elements(path)[instance]
    pins = dict(zip(ports(words[-1]), words[:-1]))
    driven = elements(ROOT / "benches/surround.spice")["rbw5"][1]
    assert pins["bw5"] == driven, "%s takes %s, not the fixture's %s" % (instance, pins["bw5"], driven)
    assert any(re.match(r"alterparam\s+bw5_level\b", line) for line in control_lines(path)), \
        "%s never sets bw5_level" % deck


def check_control(path):
    """Every alter names an element of the deck, every alterparam a parameter that
    the deck's lines use, and a reset falls between an alterparam and the next analysis."""
    path = pathlib.Path(path)
    netlist = deck_lines(path, ROOT)
    names = {line.split()[0].lower() for line in netlist if not line.startswith(".")}
    pending = []
    for line in control_lines(path):
        words = line.lower().split()
        if words[0] == "alterparam":
            parameter = words[1].split("=")[0]
            used = re.compile(r"\{[^}]*\b%s\b[^}]*\}" % re.escape(parameter))
            assert any(used.search(text.lower()) for text in netlist), \
                "%s: alterparam %s, which no line of the deck uses" % (path.name, parameter)
            pending.append(parameter)
        elif words[0] == "alter" and "$" not in words[1]:
            name = re.sub(r"^@([^\[]+)\[.*$", r"\1", words[1])
            assert name in names, "%s: alter %s, which the deck does not hold" % (path.name, name)
        elif words[0] == "reset":
            pending = []
        elif words[0] in ("op", "ac", "dc", "tran", "noise"):
            assert not pending, "%s: %s runs before a reset applies %s" % (path.name, words[0], " ".join(pending))


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")))
def test_control_changes_only_what_the_deck_holds(deck):
    check_control(ROOT / "benches" / deck)


def test_alterparam_without_reset_is_caught(tmp_path):
    text = (ROOT / "benches/loop.sp").read_text()
    changed = re.sub(r"(?m)^(\s*alterparam bw5_level.*\n)\s*reset\n", r"\1", text)
    assert changed != text
    path = tmp_path / "loop.sp"
    path.write_text(changed)
    with pytest.raises(AssertionError, match="before a reset applies bw5_level"):
        check_control(path)


def test_alter_of_a_missing_source_is_caught(tmp_path):
    text = (ROOT / "benches/pd_wakeup.sp").read_text()
    changed = text.replace("alter @vpd[pwl]", "alter @vpdn[pwl]")
    assert changed != text
    path = tmp_path / "pd_wakeup.sp"
    path.write_text(changed)
    with pytest.raises(AssertionError, match="alter vpdn"):
        check_control(path)


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(AssertionError, match="no subcircuit"):
        elements(path, "core")
