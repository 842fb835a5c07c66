# ------------------------------------------------------------------------------
# test_master_replica.py  the master's transconductor against the slaves'
# ------------------------------------------------------------------------------
"""ota_master is a copy of ota in which only the top sources differ: each
side's nine units are one stack of two devices in series. Everything that sets
gm or the output common mode (the doublet, its tails, the cascodes, the sinks
and the common-mode loop) must stay the slaves' own, device for device, or the
master's gm no longer tracks theirs. Each stacked device keeps the slaves'
length and finger width, and the stack's W/L is the slaves' total with at most
5% more, which returns the current that its upper device's drop takes."""

import pathlib
import re

import pytest

from puktunedfilter.__main__ import HEADROOM_SKIP, headroom_devices
from puktunedfilter.netlist import read_subcircuits, transistors

ROOT = pathlib.Path(__file__).resolve().parents[1]

# the devices that ota_master may draw apart: the top sources
LOADS = re.compile(r"^xtop[pn]\w*$")

# each stack: the net its current leaves by and the gate that sets it
GROUPS = [("foldp", "vbp"), ("foldn", "vbp")]
RAILS = ("vdd", "vss")


def devices(name):
    """Instance name -> nodes and values of the cell's own subcircuit."""
    cell = read_subcircuits([ROOT / "spice" / ("%s.spice" % name)]).get(name)
    assert cell, "spice/%s.spice holds no subcircuit %s" % (name, name)
    return {words[0]: words[1:] for words in cell}


def values(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def size(words):
    return float(values(words)["w"]), float(values(words)["l"])


def finger(words):
    return float(values(words)["w"]) / int(values(words)["nf"])


def parallel_units(cell, drain, gate):
    """The slaves' units from drain to a rail: (W/L summed, lengths, area)."""
    units = [words for name, words in cell.items()
             if LOADS.match(name) and words[:3] == [drain, gate, words[2]] and words[2] in RAILS]
    assert units, "no unit from %s with gate %s" % (drain, gate)
    sizes = [size(words) for words in units]
    return (sum(w / l for w, l in sizes), {l for _, l in sizes}, sum(w * l for w, l in sizes),
            {finger(words) for words in units})


def stack(cell, drain, gate):
    """The master's two-device stack from drain to a rail: (W/L, lengths, area)."""
    upper = [words for name, words in cell.items()
             if LOADS.match(name) and words[0] == drain and words[1] == gate and words[2] not in RAILS]
    assert len(upper) == 1, "no single stack device from %s with gate %s" % (drain, gate)
    middle = upper[0][2]
    lower = [words for name, words in cell.items()
             if LOADS.match(name) and words[0] == middle and words[1] == gate]
    assert len(lower) == 1 and lower[0][2] in RAILS, "the stack from %s is not closed" % drain
    sizes = [size(upper[0]), size(lower[0])]
    return (1 / sum(l / w for w, l in sizes), {l for _, l in sizes}, sum(w * l for w, l in sizes),
            {finger(upper[0]), finger(lower[0])})


def test_gm_devices_are_the_slaves_own():
    slave, master = devices("ota"), devices("ota_master")
    for name, words in slave.items():
        if not LOADS.match(name):
            assert master.get(name) == words, "%s differs from the slave's" % name
    extra = [name for name in master if name not in slave and not LOADS.match(name)]
    assert not extra, "devices in the master only: %s" % extra


@pytest.mark.parametrize("drain, gate", GROUPS)
def test_stacks_carry_the_slaves_current(drain, gate):
    ratio, lengths, area, fingers = parallel_units(devices("ota"), drain, gate)
    stack_ratio, stack_lengths, stack_area, stack_fingers = stack(devices("ota_master"), drain, gate)
    assert 1 <= stack_ratio / ratio <= 1.05, "%s: W/L %.4g against %.4g" % (drain, stack_ratio, ratio)
    assert stack_lengths == lengths, "%s: lengths %s against %s" % (drain, stack_lengths, lengths)
    assert stack_fingers == fingers, "%s: fingers %s against %s" % (drain, stack_fingers, fingers)
    assert stack_area >= 4 * area - 1e-9, "%s: area %.4g against %.4g" % (drain, stack_area, area)


def test_headroom_leaves_out_only_the_stacks_source_side_devices():
    """The headroom bench skips the stacks' source-side devices, which work in
    triode by design, and must find exactly those two in the whole filter."""
    cells = ("puktunedfilter", "master", "core", "core_capacitors", "core_banks", "ota", "ota_master",
             "rtrim", "erramp", "bias")
    subcircuits = read_subcircuits([ROOT / "spice" / ("%s.spice" % cell) for cell in cells])
    every = transistors(subcircuits, "puktunedfilter", "xdut", skip=HEADROOM_SKIP)
    judged = headroom_devices(subcircuits)
    left_out = sorted(set(path for path, _ in every) - set(path for path, _ in judged))
    assert left_out == ["xdut.xmaster.xota5.xtopna.msky130_fd_pr__pfet_01v8",
                        "xdut.xmaster.xota5.xtoppa.msky130_fd_pr__pfet_01v8"]
    assert len(judged) == len(every) - 2
