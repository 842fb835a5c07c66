# ------------------------------------------------------------------------------
# netlist.py  transistor paths of a hierarchical SPICE netlist
# ------------------------------------------------------------------------------
"""Lists every kit transistor under a top instance, with its ngspice path.

ngspice names a kit transistor instance xNAME inside subcircuit instance xA
as m.xA.xNAME.msky130_fd_pr__MODEL, and its operating point is read as
@m.xA.xNAME.msky130_fd_pr__MODEL[vds].
"""

import pathlib
import re

from .ngspice import SimulationError

_KIT_FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


def read_subcircuits(paths):
    """Subcircuit name -> list of (instance, nodes and model words).

    As in ngspice, the first definition of a name stands and later ones are
    ignored, so a drawn block's extraction read first hides its schematic."""
    subcircuits = {}
    current = None
    ignored = False
    for path in paths:
        try:
            text = open(path).read()
        except OSError as error:
            raise SimulationError("cannot read netlist %s: %s" % (path, error)) from error
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise SimulationError("%s: .subckt %s inside %s" % (path, words[1], current))
                current = words[1].lower()
                ignored = current in subcircuits
                if not ignored:
                    subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and not ignored and keyword.startswith("x"):
                subcircuits[current].append(words)
    return subcircuits


# ngspice reads $ as a comment only before white space, so $ROOT is kept
_COMMENT = re.compile(r"(?:^|\s)\$(?=\s|$)")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = _COMMENT.split(raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def deck_lines(path, root, seen=None):
    """Logical lines of a deck and of the project files that it includes, up to .control.

    Includes are read from root. The kit's files, named by whole path or from
    $PDK_ROOT, are not read, and a deck's title line is left out."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path)
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for number, line in enumerate(logical_lines(path.read_text())):
        words = line.split()
        if words[0].lower() == ".control":
            break
        if words[0].lower() == ".include":
            name = words[1].strip("\"'")
            if not name.startswith(("/", "$PDK_ROOT")):
                lines += deck_lines(pathlib.Path(root) / name, root, seen)
        elif number > 0 or path.suffix != ".sp":
            lines.append(line)
    return lines


def _model(words):
    """The subcircuit or model name of an X line: the last word without '='."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise SimulationError("instance %s names no subcircuit" % words[0])
    return names[-1].lower()


def instances(subcircuits, top, model):
    """Instance names in subcircuit `top` that call `model`, in netlist order."""
    if top not in subcircuits:
        raise SimulationError("no subcircuit %s in the netlist" % top)
    return [words[0].lower() for words in subcircuits[top] if _model(words) == model.lower()]


def transistors(subcircuits, top, prefix, skip=(), nodes=False):
    """(path, model) of every kit transistor below subcircuit `top`.

    `prefix` is the instance path of top, such as 'xdut'. Subcircuits named in
    `skip` are not entered. With `nodes`, each entry has the transistor's
    drain, gate, source and bulk nets in its own subcircuit as a third item.
    """
    if top not in subcircuits:
        raise SimulationError("no subcircuit %s in the netlist" % top)
    found = []
    for words in subcircuits[top]:
        model = _model(words)
        instance = words[0].lower()
        if _KIT_FET.match(model):
            path = "%s.%s.m%s" % (prefix, instance, model)
            found.append((path, model, [word.lower() for word in words[1:5]]) if nodes
                         else (path, model))
        elif model in skip:
            continue
        elif model in subcircuits:
            found.extend(transistors(subcircuits, model, "%s.%s" % (prefix, instance), skip, nodes))
        elif not model.startswith("sky130_fd_pr__"):
            raise SimulationError("instance %s of %s names unknown subcircuit %s"
                                  % (instance, top, model))
    return found
