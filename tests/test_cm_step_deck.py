# ------------------------------------------------------------------------------
# test_cm_step_deck.py  common-mode step source against the other benches
# ------------------------------------------------------------------------------
import pathlib
import re

import pytest

from puktunedfilter.netlist import deck_lines, logical_lines

ROOT = pathlib.Path(__file__).resolve().parents[1]

_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
_TOKEN = re.compile(r"[A-Za-z_]\w*|\d+\.?\d*(?:[eE][-+]?\d+)?[A-Za-z]*|\S")
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def _number(word):
    digits = re.match(r"\d+\.?\d*(?:[eE][-+]?\d+)?", word).group(0)
    suffix = word[len(digits):].lower()
    if suffix.startswith("meg"):
        return float(digits) * 1e6
    return float(digits) * _SCALE.get(suffix[:1], 1.0)


def evaluate(expression, parameters):
    words = []
    for token in _TOKEN.findall(expression.strip("{}")):
        if token[0].isdigit():
            words.append(repr(_number(token)))
        elif token[0].isalpha() or token[0] == "_":
            words.append(repr(evaluate(parameters[token.lower()], parameters)))
        else:
            words.append(token)
    return eval("".join(words))


def parameters(lines, control=()):
    """Every .param of the lines, the last one winning, then numeric alterparams."""
    found = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in _ASSIGNMENT.findall(line[6:]):
                found[name.lower()] = value
    for line in control:
        words = line.split()
        if words[0].lower() == "alterparam" and not words[-1].startswith("$"):
            found[words[1].lower()] = words[-1]
    return found


def pwl(lines, source, values):
    line = next(line for line in lines if line.split()[0].lower() == source)
    inside = re.search(r"pwl\s*\((.*)\)", line, re.IGNORECASE).group(1)
    numbers = [evaluate(word, values) for word in re.findall(r"\{[^}]*\}|[^\s{}]+", inside)]
    return numbers[0::2], numbers[1::2]


def control_lines(path):
    lines = logical_lines(path.read_text())
    starts = [number for number, line in enumerate(lines) if line.lower() == ".control"]
    return lines[starts[0] + 1:] if starts else []


def _decks():
    return [path for path in sorted((ROOT / "benches").glob("*.sp"))
            if "surround.spice" in " ".join(deck_lines(path, ROOT))
            or "fixture.spice" in path.read_text()]


def test_defaults_hold_vcm_still_after_the_references_arrive():
    lines = deck_lines(ROOT / "benches/surround.spice", ROOT)
    values = parameters(lines)
    times, levels = pwl(lines, "vcmref", values)
    arrival = evaluate("{ref_delay + ref_rise}", values)
    level = evaluate("{vcm_level}", values)
    assert [value for time, value in zip(times, levels) if time >= arrival] \
        == pytest.approx([level] * sum(time >= arrival for time in times))


@pytest.mark.parametrize("deck", _decks(), ids=lambda path: path.stem)
def test_vcmref_points_stay_in_order(deck):
    lines = deck_lines(deck, ROOT)
    values = parameters(lines, control_lines(deck))
    times, _ = pwl(lines, "vcmref", values)
    assert all(later > earlier for earlier, later in zip(times, times[1:])), \
        "%s: vcmref's PWL times %s are out of order" % (deck.name, times)


def test_only_the_step_deck_moves_vcm():
    for deck in _decks():
        if deck.name != "cm_step.sp":
            assert "cm_step" not in deck.read_text(), deck.name
