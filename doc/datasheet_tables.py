#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_tables.py  datasheet tables from one sign-off run
# ------------------------------------------------------------------------------
"""Writes the datasheet's electrical characteristics, the trim register's
logic and flow figures, and the bench run times.

    python3 doc/datasheet_tables.py RUN_FOLDER OUTPUT_FOLDER "RUN NAME"

RUN_FOLDER is build/signoff/puktunedfilter of one `signoff run`, and the
macro's figures come from its sibling puktunedfilter_macro of the same
`make signoff`. Each
characteristic is the row's figure at that corner, or its range over the
row's supply and temperature points there; mismatch samples are left out.
A run's time is taken from its folder's file times: signoff writes the
command file (*.cmd) as the run starts, and the run's last log or record as
it ends.
"""

import csv
import pathlib
import re
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_hot_lowvdd", "ff_rchigh_hot_lowvdd")

# row, unit, digits, source and trim state, limit, parameter; columns two spaces apart
ROWS = tuple(
    (row, parameter, unit, source, limit, int(digits))
    for row, unit, digits, source, limit, parameter in (
        re.split(r"\s{2,}", line.strip()) for line in """
cutoff_after_trim               MHz    2  ext, after trim             9.4 to 10.6  Cutoff (-3 dB), -20 C to 85 C, 1.62 V to 1.98 V
passband_gain                   dB     3  ext, after trim             -0.5 to 0.5  Passband gain at 100 kHz
hd3                             dBc    1  ext, after trim             at most -36  HD3, 2 MHz, 300 mVpp differential output
output_noise                    uVrms  1  ext, after trim             at most 250  Output noise, 10 kHz to 20 MHz
function                        dB     1  ext, reset code             at least 20  Rejection, 50 MHz against 1 MHz, from power-up
tuning_loop_pm                  deg    1  ext, codes fixed            at least 55  Tuning loop phase margin, codes 0, 13, 31
tuning_startup                  us     2  ext, reset code             at most 50   Tuning start-up, vctl from zero
tuning_startup_from_vdd         us     2  ext, reset code             at most 50   Tuning start-up, vctl from vdd
tuning_startup_late_references  us     2  ext, reset code             at most 50   Tuning start-up, late references
cmfb_pm                         deg    1  sch copy, reset code        at least 50  CMFB phase margin, least of the core's transconductors
power                           mW     2  ext, reset code             at most 3    Power
headroom_margin                 mV     1  ext, after trim             at least 50  Least Vds - Vdsat, vcm 0.95 V and 1.05 V
trim_span_down                  %      1  sch                         at most -25  Reference resistance at code 31 against code 13
trim_span_up                    %      1  sch                         at least 25  Reference resistance at code 0 against code 13
extraction_shift                %      1  ext and sch, before trim    reported     Untrimmed cutoff, extracted blocks against schematic
model_cutoff                    %      2  model and ext, before trim  at most 3    Model cutoff against transistors, codes 0, 13, 31
model_hd3                       dBc    1  model, model's trim         at most -36  Model HD3, 2 MHz, 300 mVpp, 64 cycles or more
model_wake                      %      3  model, model's trim         at most 0.1  Model cutoff after a power-down against before
pd_current                      nA     1  ext, reset code             at most 1000 at tt, 10000  Supply current in power-down
pd_wakeup                       us     2  ext, reset code             at most 10   Wake-up, vctl within 0.5% and output CM within 10 mV of vcm
bw5_cutoff_after_trim           MHz    2  ext, after trim             4.7 to 5.3   5 MHz mode: cutoff (-3 dB), -20 C to 85 C, 1.62 V to 1.98 V
bw5_passband_gain               dB     3  ext, after trim             -0.5 to 0.5  5 MHz mode: passband gain at 100 kHz
bw5_hd3                         dBc    1  ext, after trim             at most -36  5 MHz mode: HD3, 1 MHz, 300 mVpp differential output
bw5_output_noise                uVrms  1  ext, after trim             at most 250  5 MHz mode: output noise, 10 kHz to 20 MHz
bw5_tuning_loop_pm              deg    1  ext, codes fixed            at least 55  5 MHz mode: tuning loop phase margin, codes 0, 13, 31
bw5_cmfb_pm                     deg    1  sch copy, reset code        at least 50  5 MHz mode: CMFB phase margin
bw5_power                       mW     2  ext, reset code             at most 3    5 MHz mode: power
bw5_pd_wakeup                   us     2  ext, reset code             at most 10   5 MHz mode: wake-up, as pd_wakeup
mode_switch                     us     2  ext, reset code             at most 10   Mode change, output CM within 10 mV and at the new cutoff
bw5_model_cutoff                %      2  model and ext, before trim  at most 3    5 MHz mode: model cutoff against transistors, codes 0, 13, 31
""".strip().splitlines()))


# rows judged on the trim bench's mismatch samples: row, unit, digits, limit, parameter
MISMATCH_CORNERS = ("ss_cold", "ff_hot")
MISMATCH_ROWS = (
    ("trim_mismatch_cutoff", "MHz", 2, "9.4 to 10.6", "Cutoff (-3 dB) after trim"),
    ("trim_mismatch_gain", "dB", 3, "-0.5 to 0.5", "Passband gain at 100 kHz"),
    ("bw5_trim_mismatch_cutoff", "MHz", 2, "4.7 to 5.3", "5 MHz mode: cutoff (-3 dB) after trim"),
    ("output_offset", "mV", 2, "at most 10", "Differential output offset, magnitude"),
    ("supply_rejection", "dB", 1, "at least 40", "Supply rejection, vdd to differential output, 1 MHz"),
)

# figures read from each corner's own run log: bench, log, figure, unit, digits, what
IDEAL_FIGURES = (
    ("trim", "command.log", "ideal_half_db", "dB", 2, "Departure from the ideal at fc/2"),
    ("trim", "command.log", "ideal_2fc_db", "dB", 2, "Departure from the ideal at 2 fc"),
    ("trim", "command.log", "ideal_4fc_db", "dB", 2, "Departure from the ideal at 4 fc"),
    ("trim", "command.log", "ideal_10fc_db", "dB", 2, "Departure from the ideal at 10 fc"),
    ("trim", "command.log", "atten_10fc_db", "dB", 1, "Attenuation at 10 fc"),
)
WAKEUP_FIGURES = (
    ("wakeup", "run.log", "settle_us", "us", 2,
     "Wake-up, output common mode within 10 mV of its settled value"),
    ("wakeup", "run.log", "cm_error_mv", "mV", 1, "Settled output common mode against vcm, magnitude"),
    ("function", "run.log", "wakeup_us", "us", 2, "Wake-up in the function bench, vctl within 0.5%"),
)

MODE_FIGURES = (
    ("mode_switch", "run.log", "switch_down_us", "us", 2, "Mode change from 10 MHz to 5 MHz"),
    ("mode_switch", "run.log", "switch_up_us", "us", 2, "Mode change from 5 MHz to 10 MHz"),
    ("mode_switch", "run.log", "cm_peak_down_mv", "mV", 0,
     "Output common-mode step, 10 MHz to 5 MHz, peak against vcm"),
    ("mode_switch", "run.log", "cm_peak_up_mv", "mV", 0,
     "Output common-mode step, 5 MHz to 10 MHz, peak against vcm"),
    ("function", "run.log", "mode_settle_us", "us", 2,
     "Mode change in the function bench, 5 MHz to 10 MHz"),
)

# the flat extracted macro, from the macro's configuration
MACRO_FIGURES = (
    ("extraction", "command.log", "shift_pct", "%", 1,
     "Untrimmed cutoff, flat macro against schematic"),
    ("cm_step", "run.log", "cm_input_overshoot_pct", "%", 1,
     "Output CM overshoot, 20 mV step of vcm and inputs"),
    ("cm_step", "run.log", "cm_input_settle_us", "us", 2, "Its settling to 0.2 mV"),
    ("cm_step", "run.log", "cm_input_ring_pct", "%", 1, "Next extremum against the overshoot"),
    ("cm_step", "run.log", "cm_supply_peak_mv", "mV", 1, "Output CM peak, 20 mV supply step"),
    ("cm_step", "run.log", "cm_supply_overshoot_pct", "%", 1, "Its return past the final value"),
    ("cm_step", "run.log", "cm_supply_settle_us", "us", 2, "Its settling to 0.2 mV"),
)

CODE_LOG = re.compile(r"^code = (\d+)$", re.MULTILINE)
FIGURE_LOG = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# bench, figure, what it is, unit
LOGIC_FIGURES = (
    ("flow", "setup_slack_slow_ns", "Setup slack, slow corner", "ns"),
    ("flow", "hold_slack_slow_ns", "Hold slack, slow corner", "ns"),
    ("flow", "setup_slack_fast_ns", "Setup slack, fast corner", "ns"),
    ("flow", "hold_slack_fast_ns", "Hold slack, fast corner", "ns"),
    ("flow", "drc_violations", "Detailed-route DRC violations", ""),
    ("flow", "abstract_width_um", "Abstract width", "um"),
    ("flow", "abstract_height_um", "Abstract height", "um"),
    ("flow", "antenna_violations", "Antenna violations", ""),
    ("logic", "checks", "Testbench checks", ""),
    ("logic", "failures", "Failed checks", ""),
    ("logic", "reset_unknowns", "Outputs x or z after reset", ""),
)


class TableError(RuntimeError):
    pass


def read_values(path, samples=False):
    """{row: {corner: [value, ...]}} of one run's values.csv, either without
    the mismatch samples or with the samples alone."""
    if not path.is_file():
        raise TableError("missing %s" % path)
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError("%s has no row, where and value columns" % path)
        for record in reader:
            where = record["where"].split()
            if not where or ("sample" in where) != samples:
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError("%s: %s at %s is not a number: %r"
                                 % (path, record["row"], record["where"], record["value"]))
            values.setdefault(record["row"], {}).setdefault(where[0], []).append(value)
    if not values:
        raise TableError("%s holds no figures" % path)
    return values


def trim_codes(folder):
    """{corner: code} from the trim bench's logs at each corner's own supply and temperature."""
    codes = {}
    for corner in CORNERS:
        log = folder / "spec" / "trim" / corner / "command.log"
        if not log.is_file():
            continue
        found = CODE_LOG.findall(log.read_text())
        if len(found) != 1:
            raise TableError("%s gives %d codes" % (log, len(found)))
        codes[corner] = int(found[0])
    return codes


def run_seconds(folder):
    """Seconds from a run folder's command file to its newest file."""
    commands = sorted(folder.glob("*.cmd"))
    if not commands:
        raise TableError("%s has no command file" % folder)
    files = [path for path in folder.rglob("*") if path.is_file()]
    start = min(path.stat().st_mtime for path in commands)
    return max(path.stat().st_mtime for path in files) - start


def bench_times(spec):
    """{bench: [seconds of each run]} under a run's spec folder."""
    if not spec.is_dir():
        raise TableError("missing %s" % spec)
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if runs:
            times[bench.name] = [run_seconds(run) for run in runs]
    if not times:
        raise TableError("%s holds no runs" % spec)
    return times


def logic_figures(folder):
    """Rows of the flow's and the logic bench's figures, from their logs at tt."""
    logs = {}
    lines = []
    for bench, name, what, unit in LOGIC_FIGURES:
        if bench not in logs:
            log = folder / "spec" / bench / "tt" / "command.log"
            if not log.is_file():
                raise TableError("missing %s" % log)
            logs[bench] = dict(FIGURE_LOG.findall(log.read_text()))
        if name not in logs[bench]:
            raise TableError("the %s bench's log gives no %s" % (bench, name))
        lines.append([what, unit, logs[bench][name], bench])
    return ["Figure", "Unit", "Value", "Bench"], lines


def corner_figures(folder, figures):
    """Rows of figures from each corner's own run log; a corner never run gives a dash."""
    header = ["Figure", "Unit"] + list(CORNERS)
    lines = []
    for bench, log_name, name, unit, digits, what in figures:
        cells = []
        for corner in CORNERS:
            log = folder / "spec" / bench / corner / log_name
            if not log.is_file():
                cells.append("--")
                continue
            found = [value for key, value in FIGURE_LOG.findall(log.read_text()) if key == name]
            if len(found) != 1:
                raise TableError("%s gives %s %d times" % (log, name, len(found)))
            try:
                cells.append("%.*f" % (digits, float(found[0])))
            except ValueError:
                raise TableError("%s: %s is not a number: %r" % (log, name, found[0]))
        if all(text == "--" for text in cells):
            raise TableError("no corner's %s log gives %s" % (bench, name))
        lines.append([what, unit] + cells)
    return header, lines


def cell(values, digits):
    if not values:
        return "--"
    low, high = min(values), max(values)
    if round(low, digits) == round(high, digits):
        return "%.*f" % (digits, low)
    return "%.*f to %.*f" % (digits, low, digits, high)


def characteristics(values, codes):
    header = ["Parameter", "Unit"] + list(CORNERS) + ["Source", "Limit"]
    lines = [[name, unit] + [cell(values.get(row, {}).get(corner), digits) for corner in CORNERS]
             + [source, limit] for row, name, unit, source, limit, digits in ROWS]
    lines.append(["Trim code found at 27 C and 1.8 V", ""]
                 + [str(codes[corner]) if corner in codes else "--" for corner in CORNERS]
                 + ["ext, search", "0 to 31"])
    return header, lines


def mismatch(values):
    header = ["Parameter", "Unit"] + list(MISMATCH_CORNERS) + ["Limit"]
    lines = [[name, unit] + [cell(values.get(row, {}).get(corner), digits)
                             for corner in MISMATCH_CORNERS] + [limit]
             for row, unit, digits, limit, name in MISMATCH_ROWS]
    return header, lines


def run_times(times):
    header = ["Bench", "Runs", "Least (s)", "Most (s)", "Sum (s)"]
    lines = [[bench, str(len(seconds)), "%.0f" % min(seconds), "%.0f" % max(seconds),
              "%.0f" % sum(seconds)] for bench, seconds in sorted(times.items())]
    return header, lines


def render(header, lines, run):
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def row(texts):
        return "  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip()

    out = [".. Generated by doc/datasheet_tables.py from %s. Do not edit." % run, "",
           rule, row(header), rule] + [row(texts) for texts in lines] + [rule, ""]
    return "\n".join(out)


def main(argv):
    if len(argv) != 4:
        sys.stderr.write(__doc__)
        return 2
    folder, output, run = pathlib.Path(argv[1]), pathlib.Path(argv[2]), argv[3]
    try:
        tables = {
            "characteristics.rst": characteristics(read_values(folder / "spec" / "values.csv"),
                                                   trim_codes(folder)),
            "mismatch.rst": mismatch(read_values(folder / "spec" / "values.csv", samples=True)),
            "ideal.rst": corner_figures(folder, IDEAL_FIGURES),
            "wakeup.rst": corner_figures(folder, WAKEUP_FIGURES),
            "mode.rst": corner_figures(folder, MODE_FIGURES),
            "bench_times.rst": run_times(bench_times(folder / "spec")),
            "flow.rst": logic_figures(folder),
            "macro.rst": corner_figures(folder.parent / "puktunedfilter_macro", MACRO_FIGURES),
        }
    except TableError as error:
        sys.stderr.write("datasheet tables: %s\n" % error)
        return 1
    output.mkdir(parents=True, exist_ok=True)
    for name, (header, lines) in tables.items():
        (output / name).write_text(render(header, lines, run))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
