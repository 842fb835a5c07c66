#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings_table.py  bench figures over the crossing grid
# ------------------------------------------------------------------------------
"""Writes the crossings record from the run folders of make crossings.

Each FOLDER is the --out folder of one `signoff sim` run at one corner,
supply and temperature. Limits, units and the rows' own parameters and
samples are read from CONFIG and the files it includes. Rows held at the
typical corner alone are left out, since their limit does not apply at the
crossings.
"""

import argparse
import csv
import dataclasses
import itertools
import pathlib
import re
import sys
import textwrap
import tomllib

from review_tables import ROOT, RecordError, commit, number, render, run_line

# figures that no row judges, with the direction that is worse
REPORTED = {
    "erramp_cm": (("gain_db_min", "dB", "least", 1), ("offset_mv_max", "mV", "greatest", 2)),
}

# benches that search the trim code before they measure
AFTER_TRIM = ("trim", "divider", "hd3", "headroom")

DIGITS = {"MHz": 3, "dB": 3, "dBc": 1, "deg": 1, "us": 2, "mV": 1, "%": 1, "nA": 1, "": 0}

RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)$")


@dataclasses.dataclass
class Figure:
    name: str
    bench: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    parameters: tuple = ()
    samples: int = 0
    worse: str = ""
    places: int = None

    @property
    def digits(self):
        return DIGITS.get(self.unit, 3) if self.places is None else self.places

    def margin(self, value):
        if self.worse:
            return value if self.worse == "least" else -value
        margins = [value - self.low] if self.low is not None else []
        margins += [self.high - value] if self.high is not None else []
        return min(margins) if margins else 0.0

    def limit(self):
        unit = " " + self.unit if self.unit else ""
        if self.worse:
            return "no row, %s is worse" % self.worse
        if self.low is not None and self.high is not None:
            text = "%g to %g%s" % (self.low, self.high, unit)
        elif self.low is not None:
            text = "at least %g%s" % (self.low, unit)
        elif self.high is not None:
            text = "at most %g%s" % (self.high, unit)
        else:
            text = "no limit"
        return "stretch, " + text if self.stretch else text

    def label(self):
        words = [self.name]
        words += ["%s %s" % (name, " and ".join("%g" % value for value in values))
                  for name, values in self.parameters]
        if self.samples:
            words.append("%d samples, least to most" % self.samples)
        return ", ".join(words)

    def expected(self):
        """Parameter settings that every point must give, each as a sorted tuple."""
        names = [name for name, _ in self.parameters]
        return {tuple(sorted(zip(names, values)))
                for values in itertools.product(*(values for _, values in self.parameters))}


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_config(path):
    """Corners, rows and bench names of a configuration and the files it includes."""
    corners, rows, benches = {}, [], set()

    def visit(path, seen):
        if path in seen:
            raise RecordError("%s includes itself" % path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError("cannot read %s: %s" % (path, error)) from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit((ROOT / include).resolve(), seen | {path})
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        rows.extend(data.get("spec", []))
        benches.update(bench["name"] for bench in data.get("bench", []))

    visit(pathlib.Path(path).resolve(), frozenset())
    return corners, rows, benches


def typical_only(row):
    return row.get("corners") == ["tt"]


def bench_figures(rows, benches, known):
    figures = []
    for bench in benches:
        if bench not in known:
            raise RecordError("bench %s is not in the configuration" % bench)
        chosen = [row for row in rows
                  if row["figure"].split(".")[0] == bench and not typical_only(row)]
        for row in chosen:
            parameters = tuple((name, tuple(float(value) for value in
                                            (values if isinstance(values, list) else [values])))
                               for name, values in sorted(row.get("at", {}).items())
                               if name not in ("vdd", "temp"))
            figures.append(Figure(row["name"], bench, row.get("unit", ""), row.get("min"),
                                  row.get("max"), row.get("stretch", False), parameters,
                                  row.get("samples", 0)))
        for name, unit, worse, places in REPORTED.get(bench, ()):
            figures.append(Figure("%s.%s" % (bench, name), bench, unit, worse=worse,
                                  places=places))
        if not chosen and bench not in REPORTED:
            raise RecordError("bench %s has no row and no reported figure" % bench)
    return figures


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def parse_where(text, where):
    """(corner, vdd, temp) and (parameters, sample) of a values.csv place."""
    words = text.split()
    if not words:
        raise RecordError("%s: no place" % where)
    settings, sample, index = {}, None, 1
    while index < len(words):
        if words[index] == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
            continue
        name, equals, value = words[index].partition("=")
        if not name or not equals:
            raise RecordError("%s: cannot read place %r" % (where, text))
        settings[name] = number(value, where)
        index += 1
    if "vdd" not in settings or "temp" not in settings:
        raise RecordError("%s: place %r has no supply or temperature (run with --at vdd and "
                          "--at temp)" % (where, text))
    point = (words[0], settings.pop("vdd"), settings.pop("temp"))
    return point, (tuple(sorted(settings.items())), sample)


def read_values(path, names, skipped):
    """{(point, row, key): value} of one values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RecordError("cannot read %s: %s" % (path, error)) from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise RecordError("%s: no row, where and value columns" % path)
    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        where = "%s line %d" % (path, line_number)
        if not fields:
            continue
        if len(fields) != len(lines[0]):
            raise RecordError("%s: cannot read %r" % (where, ",".join(fields)))
        row, place, value = fields[:3]
        if row in skipped:
            continue
        if row not in names:
            raise RecordError("%s: row %r is not in the configuration" % (where, row))
        point, key = parse_where(place, where)
        if (point, row, key) in values:
            raise RecordError("%s: a second value of %s at %s" % (where, row, place))
        values[(point, row, key)] = number(value, where)
    return values


def read_reported(folder, bench, figures):
    """Point and {name: value} of a bench whose figures no row judges, from its run log."""
    runs = sorted(path for path in (folder / "spec" / bench).iterdir() if path.is_dir())
    if len(runs) != 1:
        raise RecordError("%s holds %d runs of %s, one expected" % (folder, len(runs), bench))
    match = RUN_FOLDER.match(runs[0].name)
    if not match:
        raise RecordError("%s: cannot read the run's place" % runs[0])
    point = (match["corner"], float(match["vdd"]), float(match["temp"]))
    log = runs[0] / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise RecordError("cannot read %s: %s" % (log, error)) from None
    values = {}
    for line in text.splitlines():
        name = line.split("=")[0].strip()
        if name not in figures:
            continue
        found = re.fullmatch(r"\s*\w+ = (\S+)\s*", line)
        if not found:
            raise RecordError("%s: cannot read %r" % (log, line))
        if name in values:
            raise RecordError("%s: %s given twice" % (log, name))
        values[name] = number(found[1], log)
    missing = [name for name in figures if name not in values]
    if missing:
        raise RecordError("%s: no %s" % (log, ", ".join(missing)))
    return point, values


def read_folder(folder, benches, names, skipped):
    """The point of one run folder and {(figure, key): value} there."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise RecordError("missing run folder %s" % folder)
    for bench in benches:
        if not (folder / "spec" / bench).is_dir():
            raise RecordError("%s holds no run of %s" % (folder, bench))
    found = read_values(folder / "spec" / "values.csv", names, skipped)
    points = {point for point, _, _ in found}
    values = {(row, key): value for (_, row, key), value in found.items()}
    for bench in benches:
        if bench in REPORTED:
            point, figures = read_reported(folder, bench, [entry[0] for entry in REPORTED[bench]])
            points.add(point)
            values.update((("%s.%s" % (bench, name), ((), None)), value)
                          for name, value in figures.items())
    if len(points) != 1:
        raise RecordError("%s holds %s, one corner, supply and temperature expected"
                          % (folder, ", ".join(map(show_point, sorted(points))) or "no point"))
    return points.pop(), values


def collect(config, benches, folders):
    """Corners, figures, {point: {(figure, key): value}} and the rows left out."""
    corners, rows, known = read_config(config)
    figures = bench_figures(rows, benches, known)
    names = {row["name"] for row in rows}
    skipped = {row["name"] for row in rows if typical_only(row)}
    left_out = [row["name"] for row in rows
                if typical_only(row) and row["figure"].split(".")[0] in benches]
    grid = {}
    for folder in folders:
        point, values = read_folder(folder, benches, names, skipped)
        if point in grid:
            raise RecordError("%s repeats %s" % (folder, show_point(point)))
        if point[0] not in corners:
            raise RecordError("%s: corner %s is not in the configuration" % (folder, point[0]))
        grid[point] = values
    if not grid:
        raise RecordError("no run folders")

    order = {name: index for index, name in enumerate(corners)}
    grid = dict(sorted(grid.items(), key=lambda item: (order[item[0][0]],) + item[0][1:]))
    for point, values in grid.items():
        for figure in figures:
            keys = [key for name, key in values if name == figure.name]
            check_keys(figure, keys, point)
    unused = {name for values in grid.values() for name, _ in values} - \
        {figure.name for figure in figures}
    if unused:
        raise RecordError("rows of benches not asked for: %s" % ", ".join(sorted(unused)))
    return corners, figures, grid, left_out


def check_keys(figure, keys, point):
    where = "%s at %s" % (figure.name, show_point(point))
    if not keys:
        raise RecordError("no value of %s" % where)
    settings = {parameters for parameters, _ in keys}
    if settings != figure.expected():
        raise RecordError("%s: settings %s, expected %s" % (
            where, sorted(settings), sorted(figure.expected())))
    for parameters in settings:
        samples = [sample for given, sample in keys if given == parameters]
        if figure.samples and (len(samples) != figure.samples or None in samples):
            raise RecordError("%s: %d of %d samples" % (where, len(samples), figure.samples))
        if not figure.samples and samples != [None]:
            raise RecordError("%s: samples where the row has none" % where)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def show_point(point):
    return "%s, %.2f V, %g C" % point


def show_key(key):
    parameters, sample = key
    words = ["%s %g" % setting for setting in parameters]
    return ", ".join(words + (["sample %d" % sample] if sample is not None else []))


def order_key(item):
    (name, (parameters, sample)), _ = item
    return name, parameters, -1 if sample is None else sample


def worst(figure, grid):
    """(value, point, key) with the least margin; the first of equals in grid order."""
    found = None
    for point, values in grid.items():
        for (name, key), value in sorted(values.items(), key=order_key):
            if name == figure.name and (found is None
                                        or figure.margin(value) < figure.margin(found[0])):
                found = (value, point, key)
    return found


def status(figure, value):
    if figure.worse or (figure.low is None and figure.high is None):
        return "reported"
    state = "met" if figure.margin(value) >= 0 else "missed"
    return "stretch, " + state if figure.stretch else state


def summary(figures, grid):
    lines = []
    for figure in figures:
        value, point, key = worst(figure, grid)
        place = ", ".join([show_point(point)] + ([show_key(key)] if show_key(key) else []))
        shown = ("%.*f %s" % (figure.digits, value, figure.unit)).strip()
        lines.append([figure.name, figure.limit(), shown, place, status(figure, value)])
    return ["Figure", "Limit", "Worst", "Where", "Status"], lines


def cell(figure, values):
    groups = []
    for parameters in sorted(figure.expected()):
        found = [value for (name, (given, _)), value in values.items()
                 if name == figure.name and given == parameters]
        if figure.samples:
            groups.append("%.*f to %.*f" % (figure.digits, min(found), figure.digits, max(found)))
        else:
            groups.append("%.*f" % (figure.digits, found[0]))
    return ", ".join(groups)


def corner_table(figures, grid, corner):
    points = [point for point in grid if point[0] == corner]
    header = ["Figure (limit)"] + ["%.2f V, %g C" % point[1:] for point in points]
    lines = [["%s (%s)" % (figure.label(), figure.limit())]
             + [cell(figure, grid[point]) for point in points] for figure in figures]
    return header, lines


def describe(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    passives = "res and cap %s" % res if res == cap else "res %s and cap %s" % (res, cap)
    return "%s devices with %s" % (corner["process"], passives)


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def paragraph(text):
    return textwrap.fill(text, 78).split("\n") + [""]


def record(corners, figures, grid, left_out, benches, first_line):
    names = list(dict.fromkeys(point[0] for point in grid))
    supplies = sorted({point[1] for point in grid})
    temperatures = sorted({point[2] for point in grid})
    full = len(grid) == len(names) * len(supplies) * len(temperatures)
    pairs = len(names) > 1
    text = "The %s %s ran at %d points, the process and passive %s below%s at %s and at %s." % (
        "benches" if len(benches) > 1 else "bench", listed(benches), len(grid),
        "pairs" if pairs else "pair", " each" if pairs else "",
        listed(["%.2f V" % vdd for vdd in supplies]),
        listed(["%g C" % temp for temp in temperatures]))
    if not full:
        text += " Each pair's table gives the points that it ran."
    text += (" Typical devices and typical passives lie between the process and passive pairs "
             "and are not run.")
    trimmed = [bench for bench in benches if bench in AFTER_TRIM]
    if trimmed:
        text += " Figures of the %s bench%s are after trim." % (
            listed(trimmed), "es" if len(trimmed) > 1 else "")
    if left_out:
        text += " Rows held at the typical corner alone (%s) are left out." % listed(left_out)
    lines = [first_line, ""] + paragraph(text)

    text = "The worst point of each figure is given below against its row's limit."
    if any(figure.worse for figure in figures):
        text += " A figure that no row judges is given at its worse end."
    lines += paragraph(text)
    lines += render(*summary(figures, grid)) + [""]
    for name in names:
        lines += paragraph("Every figure at %s (%s) is given below."
                           % (name, describe(corners[name])))
        lines += render(*corner_table(figures, grid, name)) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--config", required=True, help="the crossings configuration")
    parser.add_argument("--benches", required=True, help="the benches run, spaces between them")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--commit", help="the runs' commit, in place of HEAD")
    parser.add_argument("--out", required=True, help="the record to write")
    parser.add_argument("folders", nargs="+", metavar="FOLDER")
    arguments = parser.parse_args(argv[1:])

    benches = arguments.benches.split()
    try:
        corners, figures, grid, left_out = collect(arguments.config, benches, arguments.folders)
        first_line = run_line("crossings_table.py", arguments.command,
                              arguments.commit or commit())
    except RecordError as error:
        sys.stderr.write("crossings_table: %s\n" % error)
        return 1
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(record(corners, figures, grid, left_out, benches, first_line))

    rows = summary(figures, grid)[1]
    print("wrote %s (%d figures at %d points)" % (out, len(figures), len(grid)))
    for name, limit, value, place, state in rows:
        if state.endswith("missed"):
            print("%s: %s %s at %s (%s)" % (state, name, value, place, limit))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
