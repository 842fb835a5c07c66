# ------------------------------------------------------------------------------
# test_bench_wiring.py  loop-breaking benches against the cells they copy
# ------------------------------------------------------------------------------
"""The loop and cmfb decks repeat the wiring of the top cell, the master and the
core, because they must open a loop inside them. Each copied element must equal
the cell's own, but for the nets that the deck splits to insert its probe."""

import pathlib
import re

import pytest

from puktunedfilter.netlist import logical_lines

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


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(AssertionError, match="no subcircuit"):
        elements(path, "core")
