#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_response.py  datasheet plot of the trimmed response
# ------------------------------------------------------------------------------
"""Writes doc/response.png from the records of the response bench (make plots)."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")


def read_record(path):
    if not path.is_file():
        sys.exit("missing record: %s (run make plots)" % path)
    with open(path) as handle:
        title = handle.readline().lstrip("# ").strip()
    data = np.loadtxt(path, delimiter=",", comments="#")
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 10:
        sys.exit("garbled record: %s" % path)
    return title, data


def main(folder):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        title, data = read_record(folder / corner / "spec" / "response" / corner / "response.csv")
        label = title.split(";", 1)[1].strip()
        magnitude.semilogx(data[:, 0], data[:, 1], label=label)
        phase.semilogx(data[:, 0], data[:, 2])
    magnitude.axhline(-3, color="grey", linewidth=0.5)
    magnitude.axvline(10e6, color="grey", linewidth=0.5)
    phase.axhline(-90, color="grey", linewidth=0.5)
    magnitude.set_ylim(-60, 5)
    magnitude.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8)
    magnitude.set_title("puktunedfilter, extracted core, after trim at 27 C and 1.8 V", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "response.png", dpi=80)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "plots")
