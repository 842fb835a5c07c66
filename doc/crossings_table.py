#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings_table.py  figures of every block at the crossing corners
# ------------------------------------------------------------------------------
"""Reads the run folders of make crossings and writes OUT, an RST table.

usage: python3 doc/crossings_table.py OUT FOLDER [FOLDER ...]

Each FOLDER is the --out folder of one `signoff sim review/crossings.toml`
run: its spec/values.csv gives the rows, and spec/erramp_cm/*/run.log the
error amplifier's figures. A row that two folders both give at the same
place is taken from the later folder, so a bench run again after a fix is
given after the crossings' own folders. A missing file, a row with no value
or a value that is not a number is an error, never an empty cell.
"""

import csv
import math
import pathlib
import re
import sys

# the locked corner first, then the crossings, in the order of review/crossings.toml
CORNERS = ("ss_cold", "ff_hot_lowvdd", "ss_rclow_cold", "ss_rclow_hot",
           "ff_rchigh_cold", "ff_rchigh_hot")

# (label, rows in one cell, digits); each row's value at the corner itself
SINGLE = (
    ("cutoff_after_trim (9.4 to 10.6 MHz)", ("cutoff_after_trim",), 3),
    ("passband_gain (+-0.5 dB)", ("passband_gain",), 3),
    ("hd3 (at most -36 dBc)", ("hd3",), 1),
    ("tuning_loop_pm (at least 55 deg)", ("tuning_loop_pm",), 1),
    ("cmfb_pm (at least 50 deg)", ("cmfb_pm",), 1),
    ("tuning_startup, from vdd, late references (at most 50 us)",
     ("tuning_startup", "tuning_startup_from_vdd", "tuning_startup_late_references"), 2),
    ("headroom_margin (at least 50 mV)", ("headroom_margin",), 1),
    ("trim_span_down, trim_span_up (at most -25%, at least 25%)",
     ("trim_span_down", "trim_span_up"), 1),
)

DIVIDER = ("divider_spread_cutoff, legs 0.85 and 1.15 (9.4 to 10.6 MHz)",
           "divider_spread_cutoff", ("pdiff=0.85", "pdiff=1.15"), 3)

MISMATCH = ("trim_mismatch_cutoff, three samples, least and most (9.4 to 10.6 MHz)",
            "trim_mismatch_cutoff", 3)

ERRAMP = ("erramp_cm least gain (dB), largest offset (mV)", ("gain_db_min", "offset_mv_max"))

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(RuntimeError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError("%s: %r is not a number" % (where, text)) from None
    if not math.isfinite(value):
        raise RecordError("%s: %r is not finite" % (where, text))
    return value


def read_values(folder):
    """{(row, corner, qualifier): value} of one run, and its erramp figures."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError("cannot read %s: %s" % (path, error)) from error
    values = {}
    for number, record in enumerate(records, start=2):
        where = "%s line %d" % (path, number)
        if not record.get("row") or not record.get("where"):
            raise RecordError("%s: no row or place" % where)
        if record.get("value") in (None, ""):
            raise RecordError("%s: row %s has no value" % (where, record["row"]))
        words = record["where"].split()
        # the qualifiers that tell runs apart: a sample or a divider leg setting
        qualifier = " ".join(word for word in words[1:] if word.startswith("pdiff="))
        if "sample" in words:
            qualifier = "sample " + words[words.index("sample") + 1]
        values[(record["row"], words[0], qualifier)] = _number(record["value"], where)

    erramp = {}
    for log in sorted((folder / "spec" / "erramp_cm").glob("*/run.log")):
        corner = log.parent.name.split("_temp_")[0]
        figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match and match.group(1) in ERRAMP[1]:
                figures[match.group(1)] = _number(match.group(2), str(log))
        missing = [name for name in ERRAMP[1] if name not in figures]
        if missing:
            raise RecordError("%s: no %s" % (log, ", ".join(missing)))
        erramp[corner] = figures
    return values, erramp


def collect(folders):
    values, erramp = {}, {}
    for folder in folders:
        more_values, more_erramp = read_values(pathlib.Path(folder))
        values.update(more_values)
        erramp.update(more_erramp)
    return values, erramp


def _cell(values, rows, corner, digits, qualifier=""):
    found = []
    for row in rows:
        key = (row, corner, qualifier)
        if key not in values:
            raise RecordError("no value of %s %s at %s" % (row, qualifier, corner))
        found.append("%.*f" % (digits, values[key]))
    return ", ".join(found)


def table_rows(values, erramp):
    rows = []
    for label, names, digits in SINGLE:
        rows.append([label] + [_cell(values, names, corner, digits) for corner in CORNERS])

    label, name, legs, digits = DIVIDER
    rows.append([label] + [", ".join(_cell(values, (name,), corner, digits, leg) for leg in legs)
                           for corner in CORNERS])

    label, name, digits = MISMATCH
    cells = []
    for corner in CORNERS:
        samples = [value for (row, where, qualifier), value in values.items()
                   if row == name and where == corner and qualifier.startswith("sample")]
        if not samples:
            raise RecordError("no mismatch samples of %s at %s" % (name, corner))
        cells.append("%.*f to %.*f" % (digits, min(samples), digits, max(samples)))
    rows.append([label] + cells)

    label, names = ERRAMP
    cells = []
    for corner in CORNERS:
        if corner not in erramp:
            raise RecordError("no erramp_cm run at %s" % corner)
        cells.append("%.1f, %.2f" % tuple(erramp[corner][name] for name in names))
    rows.append([label] + cells)
    return rows


def write_table(rows, path):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 24 13 13 13 13 12 12", ""]
    for row in [["Figure (row limit)"] + list(CORNERS)] + rows:
        lines.append("   * - %s" % row[0])
        lines.extend("     - %s" % cell for cell in row[1:])
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) < 3:
        sys.stderr.write(__doc__.split("\n\n")[1] + "\n")
        return 2
    try:
        rows = table_rows(*collect(argv[2:]))
    except RecordError as error:
        sys.stderr.write("crossings_table: %s\n" % error)
        return 1
    write_table(rows, argv[1])
    print("wrote %s (%d figures at %d corners)" % (argv[1], len(rows), len(CORNERS)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
