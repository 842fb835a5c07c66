# ------------------------------------------------------------------------------
# extraction.py  extracted core against the wired schematic
# ------------------------------------------------------------------------------
"""The untrimmed cutoff at the reset code, once on the netlist that signoff
gives (the extracted core) and once on the schematic core with the wire loads
that were estimated before the layout existed. Each cutoff is simulated in a
process of its own, because libngspice holds one circuit a process."""

import os
import pathlib
import re
import subprocess
import sys

from .ngspice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[2]

# estimated wire loads of the schematic core before the layout
WIRE_LOADS = (
    ("cwn1p", "n1p", "30f"),
    ("cwn1n", "n1n", "30f"),
    ("cwoutp", "outp", "30f"),
    ("cwoutn", "outn", "30f"),
)

_FIGURE = re.compile(r"^(\w+) = (\S+)$")


def without_subcircuit(text, name):
    """The netlist with subcircuit `name` taken out; it must be there once."""
    kept, inside, found = [], False, 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, found = True, found + 1
            continue
        if inside:
            if keyword == ".ends":
                inside = False
            continue
        kept.append(line)
    if found != 1 or inside:
        raise SimulationError("the netlist holds subcircuit %s %d times%s"
                              % (name, found, ", unclosed" if inside else ""))
    return "\n".join(kept) + "\n"


def wired_core(text):
    """spice/core.spice with the estimated wire loads put back into core."""
    loads = "".join("%-7s %-7s vss     %s\n" % load for load in WIRE_LOADS)
    wired, count = re.subn(r"^\.ends\s+core\s*$", loads + ".ends core", text,
                           flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise SimulationError("spice/core.spice must close subcircuit core exactly once")
    return wired


def schematic_reference(netlist, folder):
    """Write the signoff netlist with the wired schematic core in place of its core."""
    try:
        text = pathlib.Path(netlist).read_text()
        core = (ROOT / "spice" / "core.spice").read_text()
    except OSError as error:
        raise SimulationError("cannot read a netlist: %s" % error) from error
    text = without_subcircuit(text, "core")
    path = pathlib.Path(folder) / "schematic_wired.spice"
    path.write_text(text + wired_core(core))
    return path


def read_figures(output):
    """'name = value' lines of a command bench's output."""
    figures = {}
    for line in output.splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError("unreadable figure line %r" % line) from None
    return figures


def untrimmed_cutoff(netlist, folder):
    """f3db in MHz at the reset code, simulated on `netlist` in a child process."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environ = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                   PYTHONPATH=str(ROOT / "python"))
    child = subprocess.run([sys.executable, "-m", "puktunedfilter", "untrimmed"], cwd=ROOT,
                           env=environ, capture_output=True, text=True)
    (folder / "command.log").write_text(child.stdout + child.stderr)
    if child.returncode != 0:
        raise SimulationError("untrimmed cutoff on %s failed: %s"
                              % (netlist, child.stderr.strip().splitlines()[-1:]))
    figures = read_figures(child.stdout)
    if "f3db_mhz" not in figures:
        raise SimulationError("untrimmed cutoff on %s printed no f3db_mhz" % netlist)
    return figures["f3db_mhz"]
