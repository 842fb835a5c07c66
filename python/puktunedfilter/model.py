# ------------------------------------------------------------------------------
# model.py  Verilog-A model fitted from block simulations
# ------------------------------------------------------------------------------
"""The model bench, run as python3 -m puktunedfilter model under signoff.

The blocks are simulated on transistors at the corner, the model's card is
fitted to them and written to $SIGNOFF_DIR, and the model then runs the trim
table, the 5 MHz mode at codes 0, 13 and 31, a long HD3 record and a
power-down pulse. The transistors' own untrimmed cutoff at codes 0, 13 and
31 in both modes is simulated in a child process, because libngspice holds
one session a process, and the model is judged against it.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

from . import phase
from .extraction import read_figures
from .filterbench import RESET_CODE, ROOT, VCM, Conditions, FilterBench, response_figures
from .ngspice import Session
from .trim import BITS

VREF = 0.2
CODES = range(1 << BITS)
REFERENCE_CODES = (0, RESET_CODE, (1 << BITS) - 1)

# control-voltage sweeps
SWEEP_START = 0.4
SWEEP_STOP = 1.2
SWEEP_STEP = 5e-3
SMALL_STEP = 1e-3

# The gm curve is fitted a little beyond the three balance points and must
# hold within GM_FIT_LIMIT between them.
GM_FIT_MARGIN = 0.03
GM_FIT_LIMIT = 0.003

# pole and feedthrough from the short-circuit transconductance
POLE_FIT_START = 1e6
POLE_FIT_STOP = 60e6
POLE_FIT_LIMIT = 0.02

# third-order terms from a differential DC sweep to 200 mV, which the peaks in
# the HD3 record (150 mV at the output and on ota1 and ota4) stay inside
SHAPE_SPAN = 0.2
SHAPE_STEP = 5e-3

# node capacitances are read where the filter works, in each mode
NODE_HZ = 10e6
BW5_NODE_HZ = 5e6

TRIM_FIT_LIMIT = 0.002

# Cutoffs are read from 50 points a decade. Interpolated on a log axis, that
# finds the -3 dB point of a second-order section within 0.03% (Q 0.67 to
# 0.75), and each transistor sweep takes about a third of the time that 200
# points take.
CUTOFF_POINTS_PER_DECADE = 50

# The banks at least double C1 and C2. A bank that never switched reads near 1.
BANK_RATIO = 1.5

# The transconductors' output conductance, measured on the cell, and the
# core's own at its nodes may differ by the extraction, never by this factor.
CONDUCTANCE_RATIO = 1.5

BALANCE_TOLERANCE = 1e-5

# a step of the master's held outputs, to part the trimmed resistor from the divider
HOLD_STEP = 0.01

# error amplifier input range and the step of its slope
AMPLIFIER_SPAN = 0.02
AMPLIFIER_TOLERANCE = 1e-8
AMPLIFIER_STEP = 2e-6

# the model's operating point: vctl inside the rails, outputs at vcm
MODEL_CM_TOLERANCE = 0.01

HD3_TONE_HZ = 2e6
HD3_OUTPUT_PEAK = 0.15
HD3_SETTLE_CYCLES = 4
HD3_LEVEL_CYCLES = 8
HD3_RECORD_CYCLES = 64
HD3_POINTS = 512
HD3_HARMONICS = 9
TARGET_HZ = 10e6

# Wake-up: a 10 MHz burst before a power-down pulse and another after the
# release. The model's error amplifier has one pole and no slew limit, so
# after the release vctl rises at 2 pi ea_pole (vdd - vctl), about 1.7 V/ms,
# and takes about 0.5 ms to return (4.6 us on transistors). The second burst
# starts 2 ms after the release, and between the bursts the time step may
# grow to one tone period. The bursts' phases then carry about 0.5 deg of
# integration error each, which cancels in their difference to within about
# 0.01 deg, or 0.01% of the cutoff.
WAKE_AMPLITUDE = 0.1
WAKE_SETTLE_CYCLES = 2
WAKE_FIT_CYCLES = 3
WAKE_ASSERT = 1e-6
WAKE_RELEASE = 2e-6
WAKE_EDGE = 2e-9
WAKE_RECORD = 2e-3
WAKE_POINTS_PER_CYCLE = 50
WAKE_STEP_CYCLES = 1
WAKE_BAND = 0.005
WAKE_OFF_LEVEL = 0.01


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def write_record(path, columns, rows, note):
    with open(path, "w") as handle:
        handle.write("# %s\n" % note)
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join("%.10g" % value for value in row) + "\n")


def read_record(path, columns):
    """{column: array} from a record written by write_record."""
    try:
        data = phase.read_columns(path, columns)
    except phase.RecordError as error:
        raise ModelError(str(error)) from error
    if not np.all(np.isfinite(data)):
        raise ModelError("%s: a value is not a number" % path)
    return {name: data[:, index] for index, name in enumerate(columns)}


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def softplus(z):
    return np.logaddexp(0.0, z)


def transconductance(vctl, scale, threshold, knee, power):
    """gm against vctl, as the model writes it."""
    return scale * (knee * softplus((np.asarray(vctl) - threshold) / knee)) ** power


def fit_transconductance(vctl, gm, low, high):
    """scale, threshold, knee and power of gm(vctl), fitted from low to high."""
    vctl = np.asarray(vctl, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if not low < high:
        raise ModelError("the gm fit window %.3f V to %.3f V is empty" % (low, high))
    window = (vctl >= low - GM_FIT_MARGIN) & (vctl <= high + GM_FIT_MARGIN)
    if np.count_nonzero(window) < 8:
        raise ModelError("fewer than 8 gm points from %.3f V to %.3f V" % (low, high))
    if np.any(np.diff(vctl) <= 0):
        raise ModelError("the control voltage of the gm sweep does not rise")
    if np.any(gm[window] <= 0) or np.any(np.diff(gm[window]) <= 0):
        raise ModelError("gm does not rise with the control voltage from %.3f V to %.3f V"
                         % (low - GM_FIT_MARGIN, high + GM_FIT_MARGIN))
    x, y = vctl[window], gm[window]

    # start from a straight line through the window, crossing zero at its threshold
    slope = (y[-1] - y[0]) / (x[-1] - x[0])
    start = [slope, x[0] - y[0] / slope, 0.04, 1.0]

    def error(parameters):
        return np.log(transconductance(x, *parameters) / y)

    result = least_squares(error, start, bounds=([0, -1, 1e-3, 0.2], [np.inf, 2, 0.5, 3]))
    inside = (vctl >= low) & (vctl <= high)
    worst = np.max(np.abs(transconductance(vctl[inside], *result.x) / gm[inside] - 1))
    if not result.success or worst > GM_FIT_LIMIT:
        raise ModelError("gm(vctl) fits within %.2f%% only, against %.2f%%"
                         % (100 * worst, 100 * GM_FIT_LIMIT))
    return dict(zip(("scale", "threshold", "knee", "power"), result.x))


def fit_pole(frequency, gm):
    """Pole (Hz) and input-to-output feedthrough (F) of a short-circuit gm(f).

    The form is gm0 / (1 + jf/pole) - j 2 pi f feed, with gm0 the real part
    at the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gm = np.asarray(gm, dtype=complex)
    band = (frequency >= POLE_FIT_START * 0.999) & (frequency <= POLE_FIT_STOP * 1.001)
    if np.count_nonzero(band) < 5:
        raise ModelError("the gm sweep holds fewer than 5 points from %g Hz to %g Hz"
                         % (POLE_FIT_START, POLE_FIT_STOP))
    if not np.all(np.isfinite(gm)) or gm[0].real <= 0:
        raise ModelError("the gm sweep is not a positive transconductance")
    f, ratio = frequency[band], gm[band] / gm[0].real
    gm0 = gm[0].real

    def shape(parameters):
        pole, feed = np.exp(parameters[0]), parameters[1] * 1e-12
        return 1 / (1 + 1j * f / pole) - 2j * np.pi * f * feed / gm0

    def error(parameters):
        difference = shape(parameters) - ratio
        return np.concatenate([difference.real, difference.imag])

    result = least_squares(error, [np.log(500e6), 0.1])
    worst = np.max(np.abs(shape(result.x) - ratio))
    if not result.success or worst > POLE_FIT_LIMIT:
        raise ModelError("the pole and feedthrough fit the gm sweep within %.1f%% only, "
                         "against %.1f%%" % (100 * worst, 100 * POLE_FIT_LIMIT))
    return float(np.exp(result.x[0])), float(result.x[1] * 1e-12)


def fit_shape(vin, current, span=SHAPE_SPAN):
    """a3 and a5 of i = g1 vin (1 + a3 vin^2 + a5 vin^4), from a DC sweep."""
    vin = np.asarray(vin, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(vin) <= span * 1.0001
    if np.count_nonzero(inside) < 11 or vin[inside].min() > -0.9 * span or \
            vin[inside].max() < 0.9 * span:
        raise ModelError("the DC sweep does not span +-%g V" % span)
    # even terms take up any asymmetry and are dropped
    basis = np.stack([vin[inside] ** power for power in range(6)], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    g1 = coefficients[1]
    if not g1 > 0:
        raise ModelError("the DC sweep's current does not rise with the input")
    return coefficients[3] / g1, coefficients[5] / g1


def drive_a3(small, drive, vdrive):
    """a3 of the master from its gm at a small step and at its own drive."""
    if not small > 0 or not drive > 0 or not vdrive > 0:
        raise ModelError("the master's two-level gm is not positive")
    return (drive / small - 1.0) / vdrive ** 2


def fit_trim(codes, conductance):
    """Fixed and per-bit conductances of the trimmed resistor from every code."""
    codes = np.asarray(codes, dtype=int)
    conductance = np.asarray(conductance, dtype=float)
    if sorted(codes.tolist()) != list(CODES):
        raise ModelError("the trim record must hold every code from 0 to %d once" % CODES[-1])
    basis = np.column_stack([np.ones(codes.size)] +
                            [(codes >> bit) & 1 for bit in range(BITS)]).astype(float)
    weights, *_ = np.linalg.lstsq(basis, conductance, rcond=None)
    if np.any(weights <= 0):
        raise ModelError("a trim branch fits to a conductance that is not positive")
    worst = np.max(np.abs(basis @ weights / conductance - 1))
    if worst > TRIM_FIT_LIMIT:
        raise ModelError("the trim is not a sum of branch conductances: off by %.2f%%"
                         % (100 * worst))
    return weights[0], list(weights[1:])


def crossing(x, y, level=0.0):
    """x where y first crosses level, either way, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    found = np.nonzero(np.sign(y[:-1]) * np.sign(y[1:]) <= 0)[0]
    found = [index for index in found if y[index] != y[index + 1]]
    if not found:
        raise ModelError("the sweep never reaches %g" % level)
    index = found[0]
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def solve(measure, low, high, target=0.0, tolerance=1e-6, steps=60):
    """x between low and high where measure(x) = target, by regula falsi.

    The Illinois step halves the weight of an end that is kept twice, so a
    function that is flat near one end still converges. tolerance is on x.
    """
    value_low, value_high = measure(low) - target, measure(high) - target
    if value_low * value_high > 0:
        raise ModelError("no solution between %g and %g: %g and %g against %g"
                         % (low, high, value_low + target, value_high + target, target))
    kept = 0
    for _ in range(steps):
        x = low - value_low * (high - low) / (value_high - value_low)
        value = measure(x) - target
        if value == 0 or high - low < tolerance:
            return x
        if value * value_low > 0:
            low, value_low = x, value
            if kept == -1:
                value_high /= 2
            kept = -1
        else:
            high, value_high = x, value
            if kept == 1:
                value_low /= 2
            kept = 1
    raise ModelError("no solution within %g after %d steps" % (tolerance, steps))


def single_pole(frequency, gain):
    """DC gain and -3 dB frequency of an amplifier from its sweep."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if magnitude.size < 5 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the amplifier sweep is too short or not rising")
    corner = crossing(np.log(frequency), magnitude, magnitude[0] / np.sqrt(2))
    return float(magnitude[0]), float(np.exp(corner))


def node_capacitance(admittance, subtract, frequency):
    """Capacitance of a node from its admittance, less a transconductor's own."""
    return float(np.imag(complex(admittance) - complex(subtract)) / (2 * np.pi * frequency))


def conductances_agree(core, transconductors, node, vctl):
    """The core's conductance at a node against its transconductors' go."""
    if not 1 / CONDUCTANCE_RATIO < core / transconductors < CONDUCTANCE_RATIO:
        raise ModelError("%s at vctl %.4f V: the core has %.3g S, its transconductors' go "
                         "%.3g S" % (node, vctl, core, transconductors))


def bank_switched(normal, slow, node, vctl):
    """The 5 MHz mode's node capacitance against the 10 MHz mode's."""
    if not normal > 0 or not slow >= BANK_RATIO * normal:
        raise ModelError("%s at vctl %.4f V: %.3g F in the 5 MHz mode against %.3g F, less "
                         "than %g times" % (node, vctl, slow, normal, BANK_RATIO))


def series_rc(admittance, frequency, node):
    """Resistance and capacitance of a series RC with this admittance."""
    admittance = complex(admittance)
    if not admittance.imag > 0:
        raise ModelError("the bank at %s is not a capacitance: %.4g%+.4gj S"
                         % (node, admittance.real, admittance.imag))
    impedance = 1 / admittance
    if not impedance.real > 0:
        raise ModelError("the bank at %s has a series resistance of %.3g ohm, not positive"
                         % (node, impedance.real))
    return impedance.real, -1 / (2 * np.pi * frequency * impedance.imag)


def cutoff_errors(model, transistors):
    """{code: signed error in %} and the largest magnitude."""
    if sorted(model) != sorted(transistors) or not model:
        raise ModelError("the model and the transistors are compared at different codes")
    errors = {code: 100.0 * (model[code] / transistors[code] - 1.0) for code in model}
    return errors, max(abs(error) for error in errors.values())


def phase_slope(frequency, transfer, at):
    """d(phase)/d(ln f) in degrees at frequency at, from a sweep."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.size < 5 or frequency.size != transfer.size or np.any(np.diff(frequency) <= 0):
        raise ModelError("the sweep is too short or not rising")
    if not np.all(np.isfinite(transfer)) or not frequency[1] <= at <= frequency[-2]:
        raise ModelError("the sweep does not hold %g Hz inside it with finite values" % at)
    phase = np.degrees(np.unwrap(np.angle(transfer)))
    slope = float(np.interp(np.log(at), np.log(frequency), np.gradient(phase, np.log(frequency))))
    if not slope < 0:
        raise ModelError("the phase does not fall with frequency at %g Hz" % at)
    return slope


def cutoff_shift(before, after, slope):
    """Cutoff change in % from the phase (deg) at one frequency before and after.

    The response is taken to keep its shape and move along the frequency axis,
    so a phase change dp at a slope of s deg per unit ln f is a cutoff change
    of -dp/s in ln f.
    """
    if not np.isfinite(before) or not np.isfinite(after) or not slope < 0:
        raise ModelError("cannot convert a phase of %r and %r at a slope of %r"
                         % (before, after, slope))
    change = (after - before + 180.0) % 360.0 - 180.0
    return 100.0 * (np.exp(-change / slope) - 1.0)


def settling_time(time, value, start, hold, band=WAKE_BAND):
    """Time from start until value stays within band (a share) of its last value.

    The value must then stay there for hold seconds to the end of the record.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.size != value.size or np.any(np.diff(time) < 0):
        raise ModelError("the record is too short or its time does not rise")
    if not np.all(np.isfinite(value)) or not time[0] <= start < time[-1]:
        raise ModelError("the record holds a value that is not a number or does not span "
                         "%g s" % start)
    final = value[-1]
    limit = band * abs(final)
    away = np.nonzero((time >= start) & (np.abs(value - final) > limit))[0]
    if away.size == 0:
        return 0.0

    # the band edge is crossed between the last point outside and the next
    index = away[-1]
    edge = final + np.sign(value[index] - final) * limit
    fraction = (value[index] - edge) / (value[index] - value[index + 1])
    settled = time[index] + fraction * (time[index + 1] - time[index])
    if time[-1] - settled < hold:
        raise ModelError("the value settles %.3g s before the end of the record, not %.3g s"
                         % (time[-1] - settled, hold))
    return float(settled - start)


def burst_phase(time, source, output, start, frequency):
    """Output phase (deg) against the source over a burst's fitting cycles."""
    time = np.asarray(time, dtype=float)
    period = 1.0 / frequency
    stop = start + (WAKE_SETTLE_CYCLES + WAKE_FIT_CYCLES) * period
    window = (time >= start + WAKE_SETTLE_CYCLES * period - period / 8) & (time <= stop)
    if time.size == 0 or time[-1] < stop - 1e-6 * period:
        raise ModelError("the record ends before the burst from %g s does" % start)
    try:
        lead, _ = phase.tone_phase(time[window], np.asarray(source)[window],
                                   np.asarray(output)[window], frequency, cycles=WAKE_FIT_CYCLES)
    except phase.RecordError as error:
        raise ModelError("burst from %g s: %s" % (start, error)) from error
    return lead


def coherent_spectrum(time, output, frequency, cycles, points=HD3_POINTS):
    """(harmonic, amplitude) over the last whole cycles, resampled evenly."""
    try:
        return phase.coherent_spectrum(time, output, frequency, cycles, points)
    except phase.RecordError as error:
        raise ModelError(str(error)) from error


def harmonic(spectrum, order):
    orders, amplitude = spectrum
    index = int(np.argmin(np.abs(orders - order)))
    if abs(orders[index] - order) > 1e-9:
        raise ModelError("the spectrum has no bin at harmonic %d" % order)
    return amplitude[index]


# ------------------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------------------

COMMON = """* puktunedfilter model characterisation: {title}
.include {header}
.include {netlist}
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
vsupply vdd     0       dc {vdd}
vground vss     0       dc 0
vcmref  vcm     0       dc {vcm}
ibias   vdd     ibias   dc 10u
vctlset vctl    vss     dc {vctl}
xbias   ibias vctl vbp vbpc vbnc vbcm vbns vbea vss pdb vdd vss bias
"""

# The input is driven and both outputs are held at vcm, each pair moved
# antisymmetrically by one source.
TRANSCONDUCTOR = """
vdrive  inp     vcm     dc 0 ac 0.5
edrive  inn     vcm     inp vcm -1
xdut    inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns cms cms vdd vss {cell}
vsensep outp    holdp   dc 0
vsensen outn    holdn   dc 0
vhold   holdp   vcm     dc 0
ehold   holdn   vcm     holdp vcm -1
"""

MASTER = """
vrefp   refpsrc 0       dc {refp}
rrefp   refpsrc refp    50
vrefn   refnsrc 0       dc {refn}
rrefn   refnsrc refn    50
vt0     t0      0       dc 0
vt1     t1      0       dc 0
vt2     t2      0       dc 0
vt3     t3      0       dc 0
vt4     t4      0       dc 0
xmaster refp refn mp mn vcm vctl vbp vbpc vbnc vbcm vbns t0 t1 t2 t3 t4 vdd vss master
vholdp  mp      vcm     dc 0
vholdn  mn      vcm     dc 0
"""

TRIM = """
vt0     t0      0       dc 0
vt1     t1      0       dc 0
vt2     t2      0       dc 0
vt3     t3      0       dc 0
vt4     t4      0       dc 0
vlowa   lowa    0       dc {refn}
vlowb   lowb    0       dc {vcm}
xlow    lowa lowb t0 t1 t2 t3 t4 vdd vss rtrim
vhigha  higha   0       dc {refp}
vhighb  highb   0       dc {vcm}
xhigh   higha highb t0 t1 t2 t3 t4 vdd vss rtrim
"""

# The error amplifier drives vctl of the bias cell and of the five
# transconductors, whose outputs are held, as in the filter.
AMPLIFIER = """
vdrive  ampp    vcm     dc 0 ac 1
xamp    ampp vcm vctla vbeaa vss vdd vdd vss erramp
xbiasa  ibiasa vctla vbpa vbpca vbnca vbcma vbnsa vbeaa vss pdba vdd vss bias
ibiasa  vdd     ibiasa  dc 10u
cwire   vctla   vss     150f
""" + "".join("""xload{n} vcm vcm load{n}p load{n}n vcm vctla vbpa vbpca vbnca vbcma vbnsa cmsa{n} cmsa{n} vdd vss {cell}
vload{n}p load{n}p vcm dc 0
vload{n}n load{n}n vcm dc 0
""".format(n=n, cell="ota_master" if n == 5 else "ota") for n in range(1, 6))

# every port of the core held, and node 1 brought out to ports of its own
CORE = """
vportip inp     vcm     dc 0 ac 0
vportin inn     vcm     dc 0 ac 0
vport1p n1p     vcm     dc 0 ac 0
vport1n n1n     vcm     dc 0 ac 0
vportop outp    vcm     dc 0 ac 0
vporton outn    vcm     dc 0 ac 0
vbw5    bw5     0       dc 0
xcore   inp inn outp outn vcm vctl vbp vbpc vbnc vbcm vbns vdd vss bw5 n1p n1n core
"""
CORE_PORTS = {"input": ("vportip", "vportin"), "node1": ("vport1p", "vport1n"),
              "output": ("vportop", "vporton")}

# the banks load node 1 and the output alone
BW5_PORTS = ("node1", "output")

POINTS_COLUMNS = ("vctl_v", "go_s", "gm10_real_s", "gm10_imag_s", "gm5_real_s", "gm5_imag_s",
                  "cout_f")
CORE_COLUMNS = ("vctl_v", "input_real_s", "input_imag_s", "node1_real_s", "node1_imag_s",
                "output_real_s", "output_imag_s")
BW5_COLUMNS = ("vctl_v", "node1_real_s", "node1_imag_s", "output_real_s", "output_imag_s")


def core_with_node1(text):
    """The netlist with n1p and n1n added to the ports of subcircuit core."""
    pattern = re.compile(r"^(\.subckt\s+core\s[^\n]*)$", re.IGNORECASE | re.MULTILINE)
    header = pattern.findall(text)
    if len(header) != 1:
        raise ModelError("the netlist holds subcircuit core %d times" % len(header))
    body = text[text.index(header[0]):]
    body = body[:re.search(r"^\.ends", body, re.IGNORECASE | re.MULTILINE).start()]
    for node in ("n1p", "n1n"):
        if not re.search(r"\s%s(\s|$)" % node, body[len(header[0]):], re.IGNORECASE):
            raise ModelError("subcircuit core has no node %s" % node)
    return pattern.sub(lambda match: match.group(1) + " n1p n1n", text)


class Characterisation:
    """The blocks at one corner, each a circuit of its own in one session."""

    def __init__(self, session, conditions):
        self.session = session
        self.conditions = conditions
        self.folder = conditions.folder
        self.values = dict(header=conditions.header, netlist=conditions.netlist, root=ROOT,
                           vdd=conditions.vdd, vcm=VCM, refp=VCM + VREF / 2,
                           refn=VCM - VREF / 2, vctl=0.7)

    def load(self, name, body, netlist=None):
        values = dict(self.values, title=name)
        if netlist:
            values["netlist"] = netlist
        deck = self.folder / ("%s.sp" % name)
        deck.write_text((COMMON + body).format(**values) + ".end\n")
        if self.session.plot():
            self.session.command("remcirc")
        self.session.load(deck)

    def code(self, code):
        for bit in range(BITS):
            self.session.alter("vt%d" % bit, self.conditions.vdd if (code >> bit) & 1 else 0.0)

    def difference(self, plus, minus):
        return self.session.vector("i(%s)" % plus) - self.session.vector("i(%s)" % minus)

    # --------------------------------------------------------------------------
    # Master: balance points, divider
    # --------------------------------------------------------------------------

    def master(self):
        """The control voltage that balances the master at each reference code."""
        self.load("master", MASTER)

        def held(vctl):
            self.session.alter("vctlset", vctl)
            self.session.run("op")
            return (self.session.value("i(vholdp)") - self.session.value("i(vholdn)")).real

        rows = []
        for code in REFERENCE_CODES:
            self.code(code)
            rows.append((code, solve(held, SWEEP_START, SWEEP_STOP, tolerance=BALANCE_TOLERANCE)))
        write_record(self.folder / "balance.csv", ("code", "vctl_v"), rows,
                     "transistors: control voltage where the master's held outputs carry "
                     "no current")

        self.code(RESET_CODE)
        self.session.alter("vctlset", rows[1][1])
        self.session.run("op")
        self.session.command("let drive = v(xmaster.dp) - v(xmaster.dn)")
        self.session.command("let pins = v(refp) - v(refn)")
        drive = self.session.value("drive").real
        pins = self.session.value("pins").real
        current = self.divider_current()
        write_record(self.folder / "divider.csv", ("k", "rdiv_ohm", "vdrive_v"),
                     [(drive / pins, pins / current, drive)],
                     "transistors: master's divider at code %d" % RESET_CODE)

    def divider_current(self):
        """Current through the divider, apart from the trimmed resistor beside it.

        refp feeds the divider and one trimmed resistor, whose other end is held.
        Moving that end by a step changes the resistor's current alone, which
        gives its conductance, and the rest of the pin current is the divider's."""
        readings = []
        for step in (0.0, HOLD_STEP):
            for source in ("vholdp", "vholdn"):
                self.session.alter(source, step)
            self.session.run("op")
            readings.append((-self.session.value("i(vrefp)").real,
                             self.session.value("v(refp)").real - self.session.value("v(mn)").real))
        for source in ("vholdp", "vholdn"):
            self.session.alter(source, 0.0)
        (pin, across), (pin_moved, across_moved) = readings
        if abs(across - across_moved) < HOLD_STEP / 2:
            raise ModelError("the held master output did not move with its source")
        conductance = (pin - pin_moved) / (across - across_moved)
        return pin - conductance * across

    def trim(self):
        self.load("rtrim", TRIM)
        rows = []
        for code in CODES:
            self.code(code)
            self.session.run("op")
            low = self.session.value("i(vlowb)").real / (self.values["refn"] - VCM)
            high = self.session.value("i(vhighb)").real / (self.values["refp"] - VCM)
            rows.append((code, low, high))
        write_record(self.folder / "rtrim.csv", ("code", "low_s", "high_s"), rows,
                     "transistors: trimmed resistor from refn and from refp to vcm")

    # --------------------------------------------------------------------------
    # Transconductors
    # --------------------------------------------------------------------------

    def transconductor(self, cell, points, vdrive=None):
        self.load(cell, TRANSCONDUCTOR.replace("{cell}", cell))
        session = self.session

        # gm against vctl, and for the master at its drive as well
        levels = [SMALL_STEP] + ([vdrive] if vdrive else [])
        columns, sweeps = ["vctl_v"], []
        for level in levels:
            currents = []
            for sign in (1, -1):
                session.alter("vdrive", sign * level / 2)
                session.run("dc vctlset %g %g %g" % (SWEEP_START, SWEEP_STOP, SWEEP_STEP))
                currents.append(self.difference("vsensep", "vsensen").real)
            sweeps.append((currents[0] - currents[1]) / (2 * level))
        session.alter("vdrive", 0.0)
        columns += ["gm_s"] + (["gm_drive_s"] if vdrive else [])
        write_record(self.folder / ("%s_gm.csv" % cell), columns,
                     zip(session.vector("v-sweep").real, *sweeps),
                     "transistors: %s gm at +-%g V%s" % (
                         cell, SMALL_STEP / 2, " and at its drive %.4g V" % vdrive if vdrive else ""))

        # output conductance, short-circuit gm(f) and DC shape at each point
        points_rows, ac_rows, dc_rows = [], [], []
        for vctl in points:
            session.alter("vctlset", vctl)
            currents = []
            for sign in (1, -1):
                session.alter("vhold", sign * SMALL_STEP / 2)
                session.run("op")
                currents.append((session.value("i(vsensep)") - session.value("i(vsensen)")).real)
            session.alter("vhold", 0.0)
            go = -(currents[0] - currents[1]) / (2 * SMALL_STEP)

            session.run("ac lin 1 %g %g" % (NODE_HZ, NODE_HZ))
            gm = complex(self.difference("vsensep", "vsensen")[0])
            session.run("ac lin 1 %g %g" % (BW5_NODE_HZ, BW5_NODE_HZ))
            gm5 = complex(self.difference("vsensep", "vsensen")[0])

            # output admittance, the input held
            session.command("alter vdrive ac = 0")
            session.command("alter vhold ac = 0.5")
            session.run("ac lin 1 %g %g" % (NODE_HZ, NODE_HZ))
            output = -complex(self.difference("vsensep", "vsensen")[0])
            session.command("alter vhold ac = 0")
            session.command("alter vdrive ac = 0.5")
            points_rows.append((vctl, go, gm.real, gm.imag, gm5.real, gm5.imag,
                                output.imag / (2 * np.pi * NODE_HZ)))

            session.run("ac dec 20 %g %g" % (POLE_FIT_START / 10, POLE_FIT_STOP * 10))
            gm = self.difference("vsensep", "vsensen")
            ac_rows += [(vctl, f, g.real, g.imag)
                        for f, g in zip(session.vector("frequency").real, gm)]

            session.run("dc vdrive %g %g %g" % (-SHAPE_SPAN / 2 - SHAPE_STEP,
                                                SHAPE_SPAN / 2 + SHAPE_STEP, SHAPE_STEP / 2))
            dc_rows += [(vctl, 2 * v, i) for v, i in
                        zip(session.vector("v-sweep").real,
                            self.difference("vsensep", "vsensen").real)]
            session.alter("vdrive", 0.0)
        write_record(self.folder / ("%s_points.csv" % cell), POINTS_COLUMNS, points_rows,
                     "transistors: %s output conductance, gm at %g Hz and %g Hz, and output "
                     "capacitance at %g Hz" % (cell, NODE_HZ, BW5_NODE_HZ, NODE_HZ))
        write_record(self.folder / ("%s_ac.csv" % cell),
                     ("vctl_v", "frequency_hz", "real_s", "imag_s"), ac_rows,
                     "transistors: %s short-circuit gm" % cell)
        write_record(self.folder / ("%s_dc.csv" % cell), ("vctl_v", "vin_v", "current_a"),
                     dc_rows, "transistors: %s differential DC sweep" % cell)

    # --------------------------------------------------------------------------
    # Error amplifier and core
    # --------------------------------------------------------------------------

    def amplifier(self, vctl):
        """Input, output and slope at vctl, and the gain's sweep there."""
        self.load("erramp", AMPLIFIER)
        session = self.session

        def out(level):
            session.alter("vdrive", level)
            session.run("op")
            return session.value("v(vctla)").real

        vin = solve(out, -AMPLIFIER_SPAN, AMPLIFIER_SPAN, vctl, tolerance=AMPLIFIER_TOLERANCE)
        gain = (out(vin + AMPLIFIER_STEP) - out(vin - AMPLIFIER_STEP)) / (2 * AMPLIFIER_STEP)
        session.alter("vdrive", vin)
        vout = out(vin)
        session.run("ac dec 20 1 10e6")
        write_record(self.folder / "erramp_ac.csv", ("frequency_hz", "magnitude"),
                     zip(session.vector("frequency").real, np.abs(session.vector("v(vctla)"))),
                     "transistors: error amplifier gain at its operating point")
        write_record(self.folder / "erramp.csv", ("vin_v", "vout_v", "gain"),
                     [(vin, vout, gain)], "transistors: error amplifier operating point")

    def core(self, points):
        """Admittances of the core's ports, the others held, in both modes."""
        try:
            text = pathlib.Path(self.conditions.netlist).read_text()
        except OSError as error:
            raise ModelError("cannot read the netlist: %s" % error) from error
        netlist = self.folder / "cells_node1.spice"
        netlist.write_text(core_with_node1(text))
        self.load("core", CORE, netlist=netlist)
        session = self.session

        def admittance(port, frequency):
            plus, minus = CORE_PORTS[port]
            for other in CORE_PORTS.values():
                for source in other:
                    session.command("alter %s ac = 0" % source)
            session.command("alter %s ac = 0.5" % plus)
            session.command("alter %s ac = -0.5" % minus)
            session.run("ac lin 1 %g %g" % (frequency, frequency))
            # current into the core is the sources' current reversed
            value = -complex(self.difference(plus, minus)[0])
            return [value.real, value.imag]

        rows, bw5_rows = [], []
        for vctl in points:
            session.alter("vctlset", vctl)
            rows.append([vctl] + sum((admittance(port, NODE_HZ) for port in CORE_PORTS), []))
            session.alter("vbw5", self.conditions.vdd)
            bw5_rows.append([vctl] + sum((admittance(port, BW5_NODE_HZ) for port in BW5_PORTS),
                                         []))
            session.alter("vbw5", 0.0)

        # banks off at the same frequency, for the banks' own admittance
        session.alter("vctlset", points[1])
        off_rows = [[points[1]] + sum((admittance(port, BW5_NODE_HZ) for port in BW5_PORTS), [])]
        write_record(self.folder / "core.csv", CORE_COLUMNS, rows,
                     "netlist core (extracted where drawn), 10 MHz mode: admittance at %g Hz "
                     "of each port with the others held" % NODE_HZ)
        write_record(self.folder / "core_bw5.csv", BW5_COLUMNS, bw5_rows,
                     "netlist core (extracted where drawn), 5 MHz mode: admittance at %g Hz "
                     "of node 1 and the output with the others held" % BW5_NODE_HZ)
        write_record(self.folder / "core_bw5_off.csv", BW5_COLUMNS, off_rows,
                     "netlist core (extracted where drawn), 10 MHz mode: admittance at %g Hz "
                     "of node 1 and the output with the others held" % BW5_NODE_HZ)


def characterise(session, conditions):
    blocks = Characterisation(session, conditions)
    folder = conditions.folder
    blocks.master()
    balance = read_record(folder / "balance.csv", ("code", "vctl_v"))
    points = list(balance["vctl_v"])
    if list(balance["code"]) != list(REFERENCE_CODES) or np.any(np.diff(points) <= 0):
        raise ModelError("the master's balance does not rise with the code: %s" % points)
    divider = read_record(folder / "divider.csv", ("k", "rdiv_ohm", "vdrive_v"))
    blocks.trim()
    blocks.transconductor("ota", points)
    blocks.transconductor("ota_master", points, vdrive=float(divider["vdrive_v"][0]))
    blocks.amplifier(points[1])
    blocks.core(points)
    return fit(folder, points)


def fit(folder, points):
    """The model card's parameters from the records in folder."""
    names = ("low", "mid", "high")
    parameters = dict(zip(("vctl_low", "vctl_mid", "vctl_high"), points))

    divider = read_record(folder / "divider.csv", ("k", "rdiv_ohm", "vdrive_v"))
    parameters.update(k=divider["k"][0], rdiv=divider["rdiv_ohm"][0])
    vdrive = divider["vdrive_v"][0]

    trim = read_record(folder / "rtrim.csv", ("code", "low_s", "high_s"))
    fixed, bits = fit_trim(trim["code"], (trim["low_s"] + trim["high_s"]) / 2)
    parameters["trim_fixed"] = fixed
    parameters.update(("trim_bit%d" % bit, weight) for bit, weight in enumerate(bits))

    gm10, gm5 = {}, {}
    for cell, prefix in (("ota", ""), ("ota_master", "m")):
        columns = ("vctl_v", "gm_s") + (("gm_drive_s",) if prefix else ())
        sweep = read_record(folder / ("%s_gm.csv" % cell), columns)
        curve = fit_transconductance(sweep["vctl_v"], sweep["gm_s"], points[0], points[-1])
        parameters.update((prefix + "gm_" + name, value) for name, value in curve.items())

        table = read_record(folder / ("%s_points.csv" % cell), POINTS_COLUMNS)
        ac = read_record(folder / ("%s_ac.csv" % cell),
                         ("vctl_v", "frequency_hz", "real_s", "imag_s"))
        dc = read_record(folder / ("%s_dc.csv" % cell), ("vctl_v", "vin_v", "current_a"))
        for name, vctl in zip(names, points):
            row = _row(table, vctl, cell)
            parameters["%sgo_%s" % (prefix, name)] = table["go_s"][row]
            if prefix:
                parameters["mcout_%s" % name] = table["cout_f"][row]
            else:
                gm10[name] = complex(table["gm10_real_s"][row], table["gm10_imag_s"][row])
                gm5[name] = complex(table["gm5_real_s"][row], table["gm5_imag_s"][row])
            at = np.isclose(ac["vctl_v"], vctl, rtol=0, atol=1e-9)
            pole, feed = fit_pole(ac["frequency_hz"][at],
                                  ac["real_s"][at] + 1j * ac["imag_s"][at])
            parameters["%spole_%s" % (prefix, name)] = pole
            parameters["%sfeed_%s" % (prefix, name)] = feed
            if prefix:
                small = np.interp(vctl, sweep["vctl_v"], sweep["gm_s"])
                drive = np.interp(vctl, sweep["vctl_v"], sweep["gm_drive_s"])
                parameters["ma3_%s" % name] = drive_a3(small, drive, vdrive)
            else:
                at = np.isclose(dc["vctl_v"], vctl, rtol=0, atol=1e-9)
                a3, a5 = fit_shape(dc["vin_v"][at], dc["current_a"][at])
                parameters["a3_%s" % name] = a3
                parameters["a5_%s" % name] = a5

    amplifier = read_record(folder / "erramp.csv", ("vin_v", "vout_v", "gain"))
    sweep = read_record(folder / "erramp_ac.csv", ("frequency_hz", "magnitude"))
    _, pole = single_pole(sweep["frequency_hz"], sweep["magnitude"])
    parameters.update(ea_vin=amplifier["vin_v"][0], ea_vout=amplifier["vout_v"][0],
                      ea_gain=amplifier["gain"][0], ea_pole=pole)

    core = read_record(folder / "core.csv", CORE_COLUMNS)
    slow = read_record(folder / "core_bw5.csv", BW5_COLUMNS)
    off = read_record(folder / "core_bw5_off.csv", BW5_COLUMNS)
    for name, vctl in zip(names, points):
        row = _row(core, vctl, "core")
        node1 = complex(core["node1_real_s"][row], core["node1_imag_s"][row])
        output = complex(core["output_real_s"][row], core["output_imag_s"][row])
        port = complex(core["input_real_s"][row], core["input_imag_s"][row])
        # the damping transconductor ota2 feeds node 1 from node 1
        parameters["c1_%s" % name] = node_capacitance(node1, gm10[name], NODE_HZ)
        parameters["c2_%s" % name] = node_capacitance(output, 0, NODE_HZ)
        parameters["cin_%s" % name] = node_capacitance(port, 0, NODE_HZ)
        for key in ("c1", "c2", "cin"):
            if not parameters["%s_%s" % (key, name)] > 0:
                raise ModelError("%s at vctl %.4f V is not positive" % (key, vctl))

        # Node 1 carries three transconductor outputs and the output one, so
        # their go must account for the core's conductances.
        go = parameters["go_%s" % name]
        conductances_agree((node1 - gm10[name]).real, 3 * go, "node 1", vctl)
        conductances_agree(output.real, go, "the output node", vctl)

        # 5 MHz mode
        row = _row(slow, vctl, "core_bw5")
        node1 = complex(slow["node1_real_s"][row], slow["node1_imag_s"][row])
        output = complex(slow["output_real_s"][row], slow["output_imag_s"][row])
        parameters["c1_bw5_%s" % name] = node_capacitance(node1, gm5[name], BW5_NODE_HZ)
        parameters["c2_bw5_%s" % name] = node_capacitance(output, 0, BW5_NODE_HZ)
        # The banks' switches add a loss that rises with frequency, so these
        # conductances are not held against go.
        for key in ("c1", "c2"):
            bank_switched(parameters["%s_%s" % (key, name)],
                          parameters["%s_bw5_%s" % (key, name)], key, vctl)

    # series resistance of each bank, from the change of admittance with the mode
    row, on = _row(off, points[1], "core_bw5_off"), _row(slow, points[1], "core_bw5")
    for key, port in (("r1_bw5", "node1"), ("r2_bw5", "output")):
        change = complex(slow[port + "_real_s"][on] - off[port + "_real_s"][row],
                         slow[port + "_imag_s"][on] - off[port + "_imag_s"][row])
        parameters[key], _ = series_rc(change, BW5_NODE_HZ, port)
    return parameters


def _row(record, vctl, name):
    rows = np.nonzero(np.isclose(record["vctl_v"], vctl, rtol=0, atol=1e-9))[0]
    if rows.size != 1:
        raise ModelError("the %s record holds vctl %.4f V %d times" % (name, vctl, rows.size))
    return rows[0]


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

CARD_NAME = "filter_model"

# figure names of the 10 MHz and 5 MHz modes
MODE_PREFIXES = ("", "bw5_")

MODEL_DECK = """* puktunedfilter Verilog-A model in the whole-filter fixture
.param vdd = {vdd}
.include {root}/benches/fixture.spice
.include {card}
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
vsupply vdd     0       dc {vdd}
ndut    vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5 {name}
.nodeset v(vctl)={vctl}
.end
"""


def write_card(path, parameters, note):
    lines = ["* %s" % line for line in note.splitlines()]
    lines.append(".model %s puktunedfilter" % CARD_NAME)
    for name in sorted(parameters):
        lines.append("+ %-14s = %.10g" % (name, parameters[name]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def load_osdi(session, environ=None):
    """Load the compiled models that signoff's start-up file names."""
    environ = os.environ if environ is None else environ
    folder = environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise ModelError("SPICE_USERINIT_DIR is unset, so no compiled model can be found")
    try:
        lines = (pathlib.Path(folder) / ".spiceinit").read_text().splitlines()
    except OSError as error:
        raise ModelError("cannot read signoff's start-up file: %s" % error) from error
    models = [line.strip() for line in lines if line.strip().startswith("osdi ")]
    if not models:
        raise ModelError("the configuration loads no compiled model ([spice] osdi)")
    for line in models:
        path = line.split(None, 1)[1].strip("'\"")
        if not os.path.isfile(path):
            raise ModelError("compiled model %s is missing (make model)" % path)
        session.command(line)


class ModelBench(FilterBench):
    """The model in the whole-filter fixture, driven as FilterBench drives the transistors."""

    def __init__(self, session, deck, vdd):
        self.conditions = None
        self.session = session
        if session.plot():
            session.command("remcirc")
        session.load(deck)
        self.vdd = vdd
        self.code = RESET_CODE
        self.bw5 = False
        self.apply(vdd, code=RESET_CODE)

    def check_operating_point(self, vcm):
        self.session.run("op")
        self.session.command("let control = v(vctl)")
        self.session.command("let output_cm = (v(outp) + v(outn))/2")
        control = self.session.value("control").real
        output_cm = self.session.value("output_cm").real
        if not 0 < control < self.vdd or abs(output_cm - vcm) > MODEL_CM_TOLERANCE:
            raise ModelError("the model's operating point is off: vctl %.3f V, output common "
                             "mode %.3f V" % (control, output_cm))
        return control


def cutoff_mhz(bench):
    frequency, transfer = bench.response(points_per_decade=CUTOFF_POINTS_PER_DECADE)
    return response_figures(frequency, transfer)["f3db_mhz"]


def trim_table(bench, codes=CODES):
    cutoff, control = {}, {}
    for code in codes:
        bench.apply(code=code)
        control[code] = bench.check_operating_point(VCM)
        cutoff[code] = cutoff_mhz(bench)
    return cutoff, control


def long_hd3(bench):
    """HD3 of the 2 MHz tone at 150 mV peak output over 64 cycles, and its spectrum."""
    amplitude = HD3_OUTPUT_PEAK
    for cycles in (HD3_LEVEL_CYCLES, HD3_RECORD_CYCLES):
        bench.tone(amplitude, HD3_TONE_HZ)
        time, _, output = bench.transient(HD3_TONE_HZ, HD3_SETTLE_CYCLES, cycles, HD3_POINTS)
        spectrum = coherent_spectrum(time, output, HD3_TONE_HZ, cycles)
        fundamental = harmonic(spectrum, 1)
        amplitude *= HD3_OUTPUT_PEAK / fundamental
    bench.tone(0.0, HD3_TONE_HZ)
    return spectrum, fundamental


def wake_up(bench, frequency=TARGET_HZ):
    """Phases of a burst before a power-down pulse and after the release, and vctl."""
    session = bench.session
    period = 1.0 / frequency
    burst = (WAKE_SETTLE_CYCLES + WAKE_FIT_CYCLES) * period
    second = WAKE_RELEASE + WAKE_RECORD
    half = WAKE_AMPLITUDE / 2

    # The fixture has two tone sources a side. The first burst is on the p
    # side, ended by its partner in antiphase a whole number of cycles later,
    # and the second is on the n side. The model sees the differential input
    # alone, so the side makes no difference.
    bursts = (("vsigp", half, 0.0), ("vsigp2", -half, burst),
              ("vsign", -half, second), ("vsign2", 0.0, 0.0))
    for name, amplitude, delay in bursts:
        session.command("alter @%s[sin] = [ 0 %.9g %.9g %.9g ]"
                        % (name, amplitude, frequency, delay))
    session.command("alter @vpd[pwl] = [ 0 0 %.9g 0 %.9g %.9g %.9g %.9g %.9g 0 ]"
                    % (WAKE_ASSERT, WAKE_ASSERT + WAKE_EDGE, bench.vdd,
                       WAKE_RELEASE, bench.vdd, WAKE_RELEASE + WAKE_EDGE))

    session.run("tran %.6g %.6g 0 %.6g" % (period / WAKE_POINTS_PER_CYCLE, second + burst,
                                           WAKE_STEP_CYCLES * period))
    time = session.vector("time").real
    source = (session.vector("v(sigp)") - session.vector("v(sign)")).real
    output = (session.vector("v(outp)") - session.vector("v(outn)")).real
    control = session.vector("v(vctl)").real

    for name, _, _ in bursts:
        session.command("alter @%s[sin] = [ 0 0 %.9g 0 ]" % (name, frequency))
    session.command("alter @vpd[pwl] = [ 0 0 1 0 ]")

    asleep = (time >= WAKE_RELEASE - 100 * WAKE_EDGE) & (time <= WAKE_RELEASE)
    if not np.any(asleep) or np.max(control[asleep]) > WAKE_OFF_LEVEL * control[0]:
        raise ModelError("vctl stayed above %g%% of its running %.4f V in power-down"
                         % (100 * WAKE_OFF_LEVEL, control[0]))
    settle = settling_time(time, control, WAKE_RELEASE, hold=WAKE_RECORD / 2)
    before = burst_phase(time, source, output, 0.0, frequency)
    after = burst_phase(time, source, output, second, frequency)
    return before, after, settle, zip(time, control)


def transistor_cutoffs(conditions):
    """Untrimmed cutoff on transistors at the reference codes in both modes, from a
    child process."""
    folder = conditions.folder / "transistors"
    folder.mkdir(exist_ok=True)
    environ = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT / "python"))
    child = subprocess.run([sys.executable, "-m", "puktunedfilter", "model_transistors"],
                           cwd=ROOT, env=environ, capture_output=True, text=True)
    (folder / "command.log").write_text(child.stdout + child.stderr)
    if child.returncode != 0:
        raise ModelError("the transistors' cutoff failed: %s"
                         % child.stderr.strip().splitlines()[-1:])
    return mode_cutoffs(read_figures(child.stdout))


def mode_cutoffs(figures):
    """{code: MHz} of each mode from the figures of the transistors' run."""
    modes = []
    for prefix in MODE_PREFIXES:
        cutoff = {}
        for code in REFERENCE_CODES:
            name = "%sf3db_code%02d_mhz" % (prefix, code)
            if name not in figures:
                raise ModelError("the transistors' run printed no %s" % name)
            cutoff[code] = figures[name]
        modes.append(cutoff)
    return modes


def run_transistors():
    conditions = Conditions()
    bench = FilterBench(conditions)
    figures = {}
    for prefix, slow in zip(MODE_PREFIXES, (False, True)):
        bench.mode(slow)
        for code in REFERENCE_CODES:
            bench.apply(conditions.vdd, conditions.temp, code)
            figures["%sf3db_code%02d_mhz" % (prefix, code)] = cutoff_mhz(bench)
    return figures


def run_model():
    conditions = Conditions()
    folder = conditions.folder
    transistors, bw5_transistors = transistor_cutoffs(conditions)

    session = Session(folder / "ngspice.log")
    load_osdi(session)
    parameters = characterise(session, conditions)
    card = folder / "puktunedfilter_model.spice"
    write_card(card, parameters, "Fitted by python/puktunedfilter/model.py at corner %s, "
               "%.3g V, %.3g C, from block simulations at that corner." % (
                   conditions.corner, conditions.vdd, conditions.temp))

    deck = folder / "model.sp"
    deck.write_text(MODEL_DECK.format(vdd=conditions.vdd, root=ROOT, card=card,
                                      name=CARD_NAME, vctl=parameters["vctl_mid"]))
    bench = ModelBench(session, deck, conditions.vdd)

    # trim table
    cutoff, control = trim_table(bench)
    with open(folder / "model_trim_table.csv", "w") as handle:
        handle.write("# model, corner %s, untrimmed: cutoff at every code at %.3g V and %.3g C\n"
                     % (conditions.corner, conditions.vdd, conditions.temp))
        handle.write("code,f3db_mhz,vctl_v\n")
        for code in CODES:
            handle.write("%d,%.6g,%.6g\n" % (code, cutoff[code], control[code]))

    with open(folder / "transistor_cutoff.csv", "w") as handle:
        handle.write("# transistors, netlist core (extracted where drawn), corner %s, untrimmed: "
                     "cutoff at %.3g V and %.3g C\n" % (conditions.corner, conditions.vdd,
                                                        conditions.temp))
        handle.write("code,f3db_mhz\n")
        for code in REFERENCE_CODES:
            handle.write("%d,%.6g\n" % (code, transistors[code]))

    errors, worst = cutoff_errors({code: cutoff[code] for code in REFERENCE_CODES}, transistors)

    # 5 MHz mode at the reference codes
    bench.mode(True)
    bw5_cutoff, _ = trim_table(bench, REFERENCE_CODES)
    bench.mode(False)
    bw5_errors, bw5_worst = cutoff_errors(bw5_cutoff, bw5_transistors)
    write_record(folder / "bw5_cutoff.csv", ("code", "model_mhz", "transistors_mhz"),
                 [(code, bw5_cutoff[code], bw5_transistors[code]) for code in REFERENCE_CODES],
                 "5 MHz mode, corner %s, untrimmed: cutoff of the model and of the transistors "
                 "(netlist core, extracted where drawn) at %.3g V and %.3g C"
                 % (conditions.corner, conditions.vdd, conditions.temp))

    # long HD3 record at the code nearest the target cutoff
    hd3_code = min(CODES, key=lambda code: abs(cutoff[code] - TARGET_HZ / 1e6))
    bench.apply(code=hd3_code)
    spectrum, fundamental = long_hd3(bench)
    third = harmonic(spectrum, 3)
    with open(folder / "model_hd3_spectrum.csv", "w") as handle:
        handle.write("# model, corner %s, code %d (model cutoff %.3f MHz, nearest 10 MHz), "
                     "%g MHz tone at %.1f mV peak differential output, %d cycles\n"
                     % (conditions.corner, hd3_code, cutoff[hd3_code], HD3_TONE_HZ / 1e6,
                        fundamental * 1e3, HD3_RECORD_CYCLES))
        handle.write("frequency_hz,amplitude_v,level_dbc\n")
        orders, amplitude = spectrum
        for order, level in zip(orders, amplitude):
            if order > HD3_HARMONICS + 0.5:
                break
            handle.write("%.6g,%.6g,%.6g\n" % (order * HD3_TONE_HZ, level,
                                               20 * np.log10(max(level, 1e-30) / fundamental)))

    # power-down pulse at the same code
    frequency, transfer = bench.response()
    slope = phase_slope(frequency, transfer, TARGET_HZ)
    before, after, settle, record = wake_up(bench)
    shift = cutoff_shift(before, after, slope)
    write_record(folder / "model_wake.csv", ("time_s", "vctl_v"), record,
                 "model, corner %s, code %d: vctl through a power-down pulse from %g s to "
                 "%g s" % (conditions.corner, hd3_code, WAKE_ASSERT, WAKE_RELEASE))

    figures = {"fc_error_pct": worst, "bw5_fc_error_pct": bw5_worst}
    modes = ((errors, cutoff, transistors), (bw5_errors, bw5_cutoff, bw5_transistors))
    for prefix, (error, model, reference) in zip(MODE_PREFIXES, modes):
        for code in REFERENCE_CODES:
            figures["%sfc_error_code%02d_pct" % (prefix, code)] = error[code]
            figures["%sfc_model_code%02d_mhz" % (prefix, code)] = model[code]
            figures["%sfc_transistors_code%02d_mhz" % (prefix, code)] = reference[code]
    figures.update(("fc_code%02d_mhz" % code, cutoff[code]) for code in CODES)
    figures.update(hd3_dbc=20 * np.log10(third / fundamental), hd3_code=hd3_code,
                   output_peak_mv=fundamental * 1e3)
    figures.update(gm_mid_us=transconductance(parameters["vctl_mid"], parameters["gm_scale"],
                                              parameters["gm_threshold"], parameters["gm_knee"],
                                              parameters["gm_power"]) * 1e6,
                   c1_mid_pf=parameters["c1_mid"] * 1e12, c2_mid_pf=parameters["c2_mid"] * 1e12,
                   bw5_c1_mid_pf=parameters["c1_bw5_mid"] * 1e12,
                   bw5_c2_mid_pf=parameters["c2_bw5_mid"] * 1e12,
                   bw5_r1_ohm=parameters["r1_bw5"], bw5_r2_ohm=parameters["r2_bw5"],
                   k=parameters["k"], ea_gain=parameters["ea_gain"])
    figures.update(wake_shift_pct=abs(shift), wake_shift_signed_pct=shift,
                   wake_phase_before_deg=before, wake_phase_after_deg=after,
                   wake_vctl_us=settle * 1e6)
    return figures
