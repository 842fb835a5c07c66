#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch_table.py  trim results of every mismatch sample
# ------------------------------------------------------------------------------
"""Reads the trim bench's sample runs under FOLDER and writes FOLDER/mismatch_table.rst.

usage: python3 doc/mismatch_table.py FOLDER
"""

import pathlib
import re
import sys

import numpy as np

CUTOFF_MHZ = (9.4, 10.6)
NOMINAL_MHZ = 10.0
GAIN_DB = 0.5
MEASUREMENTS = 6

FIGURES = ("f3db_mhz", "gain_db", "q", "code", "measurements")

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
TRIM_FAILURE = re.compile(r"^trim: phase (\S+) deg at code (\d+) is (still below|already above) ")
RUN_FOLDER = re.compile(r"^(\w+?)_temp_.*_sample_(\d+)$")


class RecordError(RuntimeError):
    pass


class Sample:
    def __init__(self, corner, number, figures=None, failure=None):
        self.corner = corner
        self.number = number
        self.figures = figures
        self.failure = failure

    @property
    def searched(self):
        return self.figures is not None

    def meets_cutoff(self):
        return self.searched and CUTOFF_MHZ[0] <= self.figures["f3db_mhz"] <= CUTOFF_MHZ[1]

    def meets_gain(self):
        return self.searched and abs(self.figures["gain_db"]) <= GAIN_DB

    def meets_measurements(self):
        return self.searched and self.figures["measurements"] <= MEASUREMENTS


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def parse_record(text, where):
    """Figures of one trim run, or the search's failure; anything else is an error."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        match = TRIM_FAILURE.match(line)
        if match:
            return None, "code %s, phase %s deg" % (match.group(2), match.group(1))

    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RecordError("%s: %r is not a number" % (where, line)) from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError("%s: no trim figures and no search failure (missing %s)"
                          % (where, ", ".join(missing)))
    if not all(np.isfinite(figures[name]) for name in FIGURES):
        raise RecordError("%s: a figure is not finite" % where)
    return figures, None


def read_samples(folder):
    runs = pathlib.Path(folder) / "spec" / "trim"
    if not runs.is_dir():
        raise RecordError("%s: no trim runs (run make mismatch)" % runs)
    samples = []
    for run in sorted(runs.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if not run.is_dir() or not match:
            continue
        record = run / "command.log"
        if not record.is_file():
            raise RecordError("%s: missing record" % record)
        figures, failure = parse_record(record.read_text(), record)
        samples.append(Sample(match.group(1), int(match.group(2)), figures, failure))
    if not samples:
        raise RecordError("%s: no sample runs" % runs)
    return samples


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def sample_rows(samples):
    rows = []
    for sample in samples:
        if sample.searched:
            figures = sample.figures
            rows.append([sample.corner, str(sample.number), "%.3f" % figures["f3db_mhz"],
                         "%+.3f" % figures["gain_db"], "%.3f" % figures["q"],
                         "%d" % figures["code"], "%d" % figures["measurements"],
                         "yes" if sample.meets_cutoff() and sample.meets_gain()
                         and sample.meets_measurements() else "no"])
        else:
            rows.append([sample.corner, str(sample.number), "none", "none", "none",
                         sample.failure, "none", "no"])
    return rows


def summary_rows(samples):
    rows = []
    for corner in sorted({sample.corner for sample in samples}) + ["all"]:
        chosen = [sample for sample in samples if corner in ("all", sample.corner)]
        searched = [sample.figures for sample in chosen if sample.searched]
        cutoff = np.array([(figures["f3db_mhz"] / NOMINAL_MHZ - 1) * 100 for figures in searched])
        gain = np.array([figures["gain_db"] for figures in searched])
        spread = (lambda values: "%.2f" % np.std(values, ddof=1)) if len(searched) > 1 else \
            (lambda values: "none")
        rows.append([corner, "%d" % len(chosen), "%d" % len(searched),
                     "%+.2f" % cutoff.mean() if searched else "none", spread(cutoff),
                     "%+.3f" % gain.mean() if searched else "none", spread(gain),
                     "%d" % sum(sample.meets_cutoff() for sample in chosen),
                     "%d" % sum(sample.meets_gain() for sample in chosen),
                     "%d" % sum(sample.meets_measurements() for sample in chosen)])
    return rows


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: %s" % " ".join(map(str, widths)),
             ""]
    for row in [header] + rows:
        lines.append("   * - %s" % row[0])
        lines.extend("     - %s" % cell for cell in row[1:])
    return lines


def write_table(samples, path):
    lines = [
        "Every mismatch sample after the production trim is listed below. A sample",
        "whose search ends outside the trim range has no figures.",
        "",
    ]
    lines += list_table(["Corner", "Sample", "f3db (MHz)", "Gain (dB)", "Q", "Code",
                         "Measurements", "Meets all"], sample_rows(samples),
                        [12, 10, 12, 12, 10, 22, 12, 10])
    lines += [
        "",
        "The cutoff error is taken against 10 MHz. Mean and sigma cover the samples",
        "whose search found a code, and the counts give the samples that meet each",
        "row (cutoff %.1f to %.1f MHz, gain within +-%.1f dB, at most %d measurements)."
        % (CUTOFF_MHZ[0], CUTOFF_MHZ[1], GAIN_DB, MEASUREMENTS),
        "",
    ]
    lines += list_table(["Corner", "Samples", "Searched", "Cutoff error mean (%)",
                         "Cutoff error sigma (%)", "Gain mean (dB)", "Gain sigma (dB)",
                         "Meet cutoff", "Meet gain", "Meet measurements"],
                        summary_rows(samples), [8, 8, 8, 10, 10, 10, 10, 9, 9, 9])
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 2:
        sys.stderr.write(__doc__.split("\n\n")[1] + "\n")
        return 2
    folder = pathlib.Path(argv[1])
    try:
        samples = read_samples(folder)
    except RecordError as error:
        sys.stderr.write("mismatch_table: %s\n" % error)
        return 1
    path = folder / "mismatch_table.rst"
    write_table(samples, path)
    print("wrote %s (%d samples)" % (path, len(samples)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
