#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch_table.py  trim results of every mismatch sample
# ------------------------------------------------------------------------------
"""Writes the mismatch record from the trim bench's sample runs under FOLDER."""

import argparse
import pathlib
import re
import sys

import numpy as np

from review_tables import RecordError, commit, render, run_line

CUTOFF_MHZ = (9.4, 10.6)
NOMINAL_MHZ = 10.0
BW5_CUTOFF_MHZ = (4.7, 5.3)
BW5_NOMINAL_MHZ = 5.0
GAIN_DB = 0.5
MEASUREMENTS = 6

FIGURES = ("f3db_mhz", "gain_db", "q", "code", "measurements")

# the 5 MHz mode, absent from records made before it was built
BW5_FIGURE = "bw5_f3db_mhz"

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
TRIM_FAILURE = re.compile(r"^trim: phase (\S+) deg at code (\d+) is (still below|already above) ")
RUN_FOLDER = re.compile(r"^(\w+?)_temp_.*_sample_(\d+)$")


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

    @property
    def slow(self):
        return self.figures.get(BW5_FIGURE) if self.searched else None

    def meets_bw5_cutoff(self):
        return self.slow is not None and BW5_CUTOFF_MHZ[0] <= self.slow <= BW5_CUTOFF_MHZ[1]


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
        if match.group(1) in figures:
            raise RecordError("%s: %s given twice" % (where, match.group(1)))
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RecordError("%s: %r is not a number" % (where, line)) from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError("%s: no trim figures and no search failure (missing %s)"
                          % (where, ", ".join(missing)))
    if not all(np.isfinite(figures[name]) for name in FIGURES + (BW5_FIGURE,)
               if name in figures):
        raise RecordError("%s: a figure is not finite" % where)
    return figures, None


def read_samples(folder):
    runs = pathlib.Path(folder) / "spec" / "trim"
    if not runs.is_dir():
        raise RecordError("%s: no trim runs (run make mismatch)" % runs)
    samples = []
    for run in runs.iterdir():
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
    return sorted(samples, key=lambda sample: (sample.corner, sample.number))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def sample_rows(samples):
    rows = []
    for sample in samples:
        if sample.searched:
            figures = sample.figures
            slow = "none" if sample.slow is None else "%.3f" % sample.slow
            rows.append([sample.corner, str(sample.number), "%.3f" % figures["f3db_mhz"], slow,
                         "%+.3f" % figures["gain_db"], "%.3f" % figures["q"],
                         "%d" % figures["code"], "%d" % figures["measurements"],
                         "yes" if sample.meets_cutoff() and sample.meets_gain()
                         and sample.meets_measurements() else "no"])
        else:
            rows.append([sample.corner, str(sample.number), "none", "none", "none", "none",
                         sample.failure, "none", "no"])
    return rows


def sigma(values):
    return "%.2f" % np.std(values, ddof=1) if len(values) > 1 else "none"


def summary_rows(samples):
    rows = []
    for corner in sorted({sample.corner for sample in samples}) + ["all"]:
        chosen = [sample for sample in samples if corner in ("all", sample.corner)]
        searched = [sample.figures for sample in chosen if sample.searched]
        cutoff = np.array([figures["f3db_mhz"] for figures in searched])
        error = (cutoff / NOMINAL_MHZ - 1) * 100
        gain = np.array([figures["gain_db"] for figures in searched])
        if searched:
            spread = ["%.3f" % cutoff.min(), "%.3f" % cutoff.max(), "%+.2f" % error.mean(),
                      sigma(error), "%+.3f" % gain.mean(), sigma(gain)]
        else:
            spread = ["none"] * 6
        rows.append([corner, "%d" % len(chosen), "%d" % len(searched)] + spread
                    + ["%d" % sum(sample.meets_cutoff() for sample in chosen),
                       "%d" % sum(sample.meets_gain() for sample in chosen),
                       "%d" % sum(sample.meets_measurements() for sample in chosen)])
    return rows


def bw5_rows(samples):
    """Spread of the 5 MHz cutoff on the code of the 10 MHz search, over the samples that read it."""
    rows = []
    for corner in sorted({sample.corner for sample in samples}) + ["all"]:
        chosen = [sample for sample in samples if corner in ("all", sample.corner)]
        slow = np.array([sample.slow for sample in chosen if sample.slow is not None])
        if slow.size:
            error = (slow / BW5_NOMINAL_MHZ - 1) * 100
            spread = ["%.3f" % slow.min(), "%.3f" % slow.max(), "%+.2f" % error.mean(),
                      sigma(error)]
        else:
            spread = ["none"] * 4
        rows.append([corner, "%d" % len(chosen), "%d" % slow.size] + spread
                    + ["%d" % sum(sample.meets_bw5_cutoff() for sample in chosen)])
    return rows


def record(samples, first_line):
    lines = [
        first_line,
        "",
        "Every mismatch sample after the production trim is listed below. A sample",
        "whose search ends outside the trim range has no figures.",
        "",
    ]
    lines += render(["Corner", "Sample", "f3db (MHz)", "bw5 f3db (MHz)", "Gain (dB)", "Q",
                     "Code", "Measurements", "Meets all"], sample_rows(samples))
    lines += [
        "",
        "The cutoff error is taken against %g MHz. Least, most, mean and sigma cover"
        % NOMINAL_MHZ,
        "the samples whose search found a code, and the counts give the samples that",
        "meet each row (cutoff %.1f to %.1f MHz, gain within +-%.1f dB, at most %d"
        % (CUTOFF_MHZ[0], CUTOFF_MHZ[1], GAIN_DB, MEASUREMENTS),
        "measurements).",
        "",
    ]
    lines += render(["Corner", "Samples", "Searched", "Least f3db (MHz)", "Most f3db (MHz)",
                     "Error mean (%)", "Error sigma (%)", "Gain mean (dB)", "Gain sigma (dB)",
                     "Meet cutoff", "Meet gain", "Meet measurements"], summary_rows(samples))
    lines += [
        "",
        "The 5 MHz mode is read with bw5 high on the code of the same search. Its error",
        "is taken against %g MHz, and the last column counts the samples within %.1f to"
        % (BW5_NOMINAL_MHZ, BW5_CUTOFF_MHZ[0]),
        "%.1f MHz. Meets all, above, covers the 10 MHz rows alone." % BW5_CUTOFF_MHZ[1],
        "",
    ]
    lines += render(["Corner", "Samples", "Read", "Least f3db (MHz)", "Most f3db (MHz)",
                     "Error mean (%)", "Error sigma (%)", "Meet cutoff"], bw5_rows(samples))
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--commit", help="the runs' commit, in place of HEAD")
    parser.add_argument("--out", required=True, help="the record to write")
    parser.add_argument("folder", metavar="FOLDER")
    arguments = parser.parse_args(argv[1:])

    try:
        samples = read_samples(arguments.folder)
        first_line = run_line("mismatch_table.py", arguments.command,
                              arguments.commit or commit())
    except RecordError as error:
        sys.stderr.write("mismatch_table: %s\n" % error)
        return 1
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(record(samples, first_line))
    print("wrote %s (%d samples)" % (out, len(samples)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
