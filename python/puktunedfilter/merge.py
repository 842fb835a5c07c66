# ------------------------------------------------------------------------------
# merge.py  parallel fingers of an extracted netlist as one device
# ------------------------------------------------------------------------------
"""python3 -m puktunedfilter.merge EXTRACTED.spice MERGED.spice

Magic writes every finger of a drawn transistor as a device of its own, so the
drawn master's 75-finger stacks alone give 300 devices, and a transient of the
whole filter runs about twice as long as with its schematic. This writes the
same netlist with the parallel fingers of each transistor joined into one
device, with the schematic's convention of total width and finger count, and
the parallel capacitances between one pair of nets summed. Fingers join only
where model, length, gate, bulk and both diffusion nets are the same; a finger
written drain for source keeps its own junction areas on the right side.
The netlist still matches the schematic, but it does not simulate the same way
at the slow and fast corners: there the kit's models give a device of nf
fingers a slightly different current from the same fingers as separate
devices (at tt the two agree), which moves the settled output common mode.
"""

import collections
import re
import sys

_KIT_FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
_AREAS = ("ad", "as", "pd", "ps")


_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class MergeError(Exception):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix, such as 1.2k or 5.8e-16."""
    match = _NUMBER.match(text)
    if not match:
        raise ValueError(text)
    scale = _SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def _parameters(words, line):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise MergeError("transistor line with a word that is no parameter: %s" % line)
        try:
            values[name.lower()] = spice_number(value)
        except ValueError:
            raise MergeError("transistor line with a parameter that is no number: %s" % line) from None
    for name in ("w", "l"):
        if name not in values:
            raise MergeError("transistor line without %s: %s" % (name, line))
    return values


def _merge_subcircuit(body):
    """Lines of one subcircuit's body, merged; the other lines keep their order."""
    out = []
    fingers = collections.OrderedDict()
    capacitances = collections.OrderedDict()
    for line in body:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and _KIT_FET.match(words[5]):
            name, drain, gate, source, bulk, model = words[:6]
            values = _parameters(words[6:], line)
            if drain > source:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            key = (model, drain, gate, source, bulk, values["l"])
            entry = fingers.setdefault(key, {"name": name, "w": 0.0, "nf": 0.0,
                                              "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            entry["w"] += values["w"]
            entry["nf"] += values.get("nf", 1.0)
            for area in _AREAS:
                entry[area] += values.get(area, 0.0)
            continue
        if words and words[0][0] in "Cc" and len(words) == 4:
            try:
                value = spice_number(words[3])
            except ValueError:
                raise MergeError("capacitor line with no value: %s" % line) from None
            pair = tuple(sorted(words[1:3]))
            if pair[0] != pair[1]:
                capacitances.setdefault(pair, [words[0], 0.0])[1] += value
            continue
        out.append(line)

    devices = []
    for (model, drain, gate, source, bulk, length), entry in fingers.items():
        devices.append("%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=%d"
                       % (entry["name"], drain, gate, source, bulk, model, entry["ad"],
                          entry["pd"], entry["as"], entry["ps"], entry["w"], length,
                          round(entry["nf"])))
    capacitors = ["%s %s %s %.6g" % (name, a, b, value)
                  for (a, b), (name, value) in capacitances.items()]
    return devices + out + capacitors


def merge(text):
    """The netlist with each subcircuit's parallel fingers and capacitances joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    out, body, inside = [], [], False
    for line in lines:
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            if inside:
                raise MergeError("subcircuit inside a subcircuit: %s" % line)
            inside, body = True, []
            out.append(line)
        elif keyword == ".ends":
            if not inside:
                raise MergeError(".ends without .subckt")
            out.extend(_merge_subcircuit(body))
            out.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise MergeError("the netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__.splitlines()[0] + "\n")
        return 2
    try:
        text = open(argv[1]).read()
        merged = merge(text)
    except (OSError, MergeError) as error:
        sys.stderr.write("merge: %s\n" % error)
        return 1
    header = "* parallel fingers joined by puktunedfilter.merge from %s\n" % argv[1]
    with open(argv[2], "w") as handle:
        handle.write(header + merged)
    before = sum(1 for line in text.splitlines() if line[:1] in "Xx")
    after = sum(1 for line in merged.splitlines() if line[:1] in "Xx")
    print("merged %s: %d devices to %d" % (argv[2], before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
