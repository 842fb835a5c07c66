#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_response.py  datasheet plot of the trimmed response
# ------------------------------------------------------------------------------
"""Writes doc/response.png, both cutoff modes, from the response bench's records (make plots)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from records import bench_record, label, plots_folder, read_record, save  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# record, line style and mode
MODES = (("response.csv", "-", "10 MHz"), ("response_bw5.csv", "--", "5 MHz, bw5 high"))


def main(folder):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for index, corner in enumerate(CORNERS):
        colour = "C%d" % index
        for record, style, mode in MODES:
            title, data = read_record(bench_record(folder / corner, "response", corner,
                                                   record), 3)
            magnitude.semilogx(data[:, 0], data[:, 1], style, color=colour,
                               label="%s, %s" % (label(title), mode))
            phase.semilogx(data[:, 0], data[:, 2], style, color=colour)
    magnitude.axhline(-3, color="grey", linewidth=0.5)
    magnitude.axvline(5e6, color="grey", linewidth=0.5)
    magnitude.axvline(10e6, color="grey", linewidth=0.5)
    phase.axhline(-90, color="grey", linewidth=0.5)
    magnitude.set_ylim(-60, 5)
    magnitude.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(figure, magnitude, "puktunedfilter, extracted core, after trim at 27 C and 1.8 V",
         "response.png")


if __name__ == "__main__":
    main(plots_folder(sys.argv))
