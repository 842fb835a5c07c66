# ------------------------------------------------------------------------------
# extraction.py  extracted blocks and macro against the wired schematic
# ------------------------------------------------------------------------------
"""The untrimmed cutoff at the reset code on the netlist that signoff gives
and on the schematic with the wire loads that were estimated before the
layout existed. signoff's netlist holds every drawn block extracted, with the
top cell's schematic around them, or in the macro's configuration the whole
macro extracted flat. Each cutoff is simulated in a process of its own,
because libngspice holds one circuit a process."""

import os
import pathlib
import re
import subprocess
import sys

from .ngspice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[2]

# estimated wire loads of the schematic before the layout, by subcircuit
WIRE_LOADS = {
    "core": (
        ("cwn1p", "n1p", "30f"),
        ("cwn1n", "n1n", "30f"),
        ("cwoutp", "outp", "30f"),
        ("cwoutn", "outn", "30f"),
    ),
    "puktunedfilter": (
        ("cwvctl", "vctl", "150f"),
        ("cwvbp", "vbp", "150f"),
        ("cwvbpc", "vbpc", "150f"),
        ("cwvbnc", "vbnc", "150f"),
        ("cwvbcm", "vbcm", "150f"),
        ("cwvbns", "vbns", "150f"),
        ("cwvbea", "vbea", "20f"),
        ("cwmp", "mp", "20f"),
        ("cwmn", "mn", "20f"),
        ("cwpd", "pd", "20f"),
        ("cwpdb", "pdb", "20f"),
    ),
}

# every cell of the filter, whose schematics make the reference
SCHEMATICS = ("puktunedfilter", "core", "core_capacitors", "core_banks", "ota", "master",
              "ota_master", "rtrim", "erramp", "bias")

_FIGURE = re.compile(r"^(\w+) = (\S+)$")


def wired(text, name):
    """A schematic with its estimated wire loads put back into subcircuit `name`."""
    loads = "".join("%-7s %-7s vss     %s\n" % load for load in WIRE_LOADS[name])
    result, count = re.subn(r"^\.ends\s+%s\s*$" % name, loads + ".ends " + name, text,
                            flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise SimulationError("the schematic must close subcircuit %s exactly once" % name)
    return result


def schematic_reference(folder):
    """Write the whole filter's schematic, with the wire loads estimated
    before the layout put back into the core and the top cell."""
    try:
        schematics = {name: (ROOT / "spice" / ("%s.spice" % name)).read_text()
                      for name in SCHEMATICS}
    except OSError as error:
        raise SimulationError("cannot read a schematic: %s" % error) from error
    for name in WIRE_LOADS:
        schematics[name] = wired(schematics[name], name)
    path = pathlib.Path(folder) / "schematic_wired.spice"
    path.write_text("".join(schematics[name] for name in SCHEMATICS))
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
